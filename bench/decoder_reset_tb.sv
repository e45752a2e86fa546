`timescale 1ns / 1ps

module decoder_reset_tb;

    localparam int RESET_PERIODS = 4;
    localparam int CODES = 8;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  code = 'x;
    logic [30:0] msb;
    logic [6:0]  lsb;

    logic [7:0] codes [CODES] = '{8'd255, 8'd0, 8'd170, 8'd85, 8'd7, 8'd8, 8'd248, 8'd1};
    logic [7:0] history [2] = '{8'd0, 8'd0};
    int         unknown_outputs = 0;
    int         failures = 0;

    dac_decoder dut (.clk(clk), .rst_n(rst_n), .code(code), .msb(msb), .lsb(lsb));

    always #2.5 clk = ~clk;

    // each output bit: unknown, or known and not the thermometer of the code
    task automatic check(input logic [7:0] value);
        logic [31:0] msb_ones;
        logic [7:0]  lsb_ones;
        logic [37:0] outputs;
        logic [37:0] expected;
        msb_ones = (32'd1 << value[7:3]) - 32'd1;
        lsb_ones = (8'd1 << value[2:0]) - 8'd1;
        outputs = {msb, lsb};
        expected = {msb_ones[30:0], lsb_ones[6:0]};
        for (int bit_index = 0; bit_index < 38; bit_index++) begin
            if ($isunknown(outputs[bit_index]))
                unknown_outputs++;
            else if (outputs[bit_index] != expected[bit_index])
                failures++;
        end
        if ($isunknown(outputs) || outputs !== expected)
            $display("%t rst_n %b code %b: msb %b lsb %b", $time, rst_n, code, msb, lsb);
    endtask

    // from one negedge to the next, checked at the negedge and just after the posedge. The
    // effective code is the one the input register holds after the posedge, 0 in reset.
    task automatic period(input logic reset_level, input logic [7:0] next_code, input logic [7:0] effective);
        @(negedge clk);
        check(history[1]);
        rst_n = reset_level;
        code = next_code;
        history[1] = history[0];
        history[0] = effective;
        @(posedge clk);
        #1 check(history[1]);
    endtask

    initial begin
        // registers and code unknown
        repeat (2) @(negedge clk);

        // asynchronous clear, checked before any edge
        rst_n = 1'b0;
        #1 check(8'd0);
        @(posedge clk);
        #1 check(8'd0);
        for (int n = 0; n < RESET_PERIODS; n++)
            period(1'b0, 'x, 8'd0);

        // code becomes known at the release, so an input register without reset shows
        foreach (codes[n])
            period(1'b1, codes[n], codes[n]);
        repeat (2)
            period(1'b1, codes[CODES - 1], codes[CODES - 1]);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
