`timescale 1ns / 1ps

module decoder_tb;

    localparam int CODES = 256;
    localparam int PAIRS = CODES * CODES;
    localparam int LENGTH = PAIRS + 1;
    localparam int LATENCY = 2;
    localparam int REPORTED = 10;

    // ideal cells of the model, as bench/decoder.py writes them into its parameter file
    parameter real UNIT_AMPS = 8e-6;
    parameter real LOAD_OHMS = 100.0;
    localparam real LSB_VOLTS = UNIT_AMPS * LOAD_OHMS;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  code = 8'd0;
    logic [30:0] msb;
    logic [6:0]  lsb;

    bit [7:0] walk [LENGTH];
    bit       covered [PAIRS];
    int       failures = 0;
    real      voutp, voutn;
    bit [7:0] latched;
    bit       latched_valid = 1'b0;

    dac_decoder dut (.clk(clk), .rst_n(rst_n), .code(code), .msb(msb), .lsb(lsb));

    // real-number model, whose settled output must follow the code within half an lsb
    bhadac_model #(.PARAMETERS("ideal_parameters.txt")) model (.ck(clk), .msb(msb), .lsb(lsb),
                                                               .voutp(voutp), .voutn(voutn));

    always #2.5 clk = ~clk;

    // reference thermometers
    function automatic logic [30:0] msb_expected(input logic [7:0] value);
        logic [31:0] ones;
        ones = (32'd1 << value[7:3]) - 32'd1;
        return ones[30:0];
    endfunction

    function automatic logic [6:0] lsb_expected(input logic [7:0] value);
        logic [7:0] ones;
        ones = (8'd1 << value[2:0]) - 8'd1;
        return ones[6:0];
    endfunction

    // eulerian walk over every ordered pair of codes, self-loops included. Each code leaves by
    // its unused successors from 255 down, so its last exit is to code 0, and the walk can only
    // stop at code 0 once every pair has been taken.
    task automatic build_walk();
        int next [CODES];
        int current;
        foreach (next[v]) next[v] = CODES - 1;
        current = 0;
        walk[0] = 8'd0;
        for (int n = 1; n < LENGTH; n++) begin
            if (next[current] < 0)
                break;
            walk[n] = next[current];
            next[current]--;
            current = walk[n];
        end
    endtask

    // a pair the walk misses counts as a failure
    task automatic check_walk();
        int missing;
        for (int n = 1; n < LENGTH; n++)
            covered[{walk[n - 1], walk[n]}] = 1'b1;
        missing = 0;
        foreach (covered[pair])
            if (!covered[pair])
                missing++;
        if (missing > 0) begin
            $display("walk misses %0d of %0d code pairs", missing, PAIRS);
            failures += missing;
        end
    endtask

    // an x or z bit fails too, because the expected value is always known
    task automatic check(input logic [7:0] value);
        if (msb !== msb_expected(value)) begin
            failures++;
            if (failures <= REPORTED)
                $display("%t code %0d: msb %b, expected %b", $time, value, msb, msb_expected(value));
        end
        if (lsb !== lsb_expected(value)) begin
            failures++;
            if (failures <= REPORTED)
                $display("%t code %0d: lsb %b, expected %b", $time, value, lsb, lsb_expected(value));
        end
    endtask

    // the model's latches open at a negedge, and its output has settled by the posedge after
    task automatic check_level(input logic [7:0] value);
        real expected;
        expected = (2.0 * value - 255.0) * LSB_VOLTS;
        if (!(voutp - voutn > expected - 0.5 * LSB_VOLTS && voutp - voutn < expected + 0.5 * LSB_VOLTS)) begin
            failures++;
            if (failures <= REPORTED)
                $display("%t code %0d: model output %g V, expected %g V", $time, value, voutp - voutn, expected);
        end
    endtask

    always @(posedge clk)
        if (latched_valid)
            check_level(latched);

    // one code each negedge; the outputs at a negedge show the code applied two negedges before
    initial begin
        build_walk();
        check_walk();

        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        for (int n = 0; n < LENGTH + LATENCY; n++) begin
            @(negedge clk);
            if (n >= LATENCY)
                check(walk[n - LATENCY]);
            if (n < LENGTH)
                code = walk[n];
            if (n >= LATENCY) begin
                latched = walk[n - LATENCY];
                latched_valid = 1'b1;
            end
        end
        @(posedge clk);
        #1;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
