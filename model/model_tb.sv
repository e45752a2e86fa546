`timescale 1ps / 1fs

// the decoder and the model on a code sequence; writes the differential output at the middle of
// each of the model's steps, from power-up to two periods after the last code reaches it
module model_tb;

    parameter real PERIOD = 5000.0;
    parameter int STEPS = 16;
    parameter string CODES = "codes.txt";
    parameter string SAMPLES = "samples.txt";

    logic        ck = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  code = 8'd0;
    logic [30:0] msb;
    logic [6:0]  lsb;
    real         voutp, voutn;
    int          samples_file;
    bit          done = 1'b0;

    dac_decoder decoder (.clk(ck), .rst_n(rst_n), .code(code), .msb(msb), .lsb(lsb));
    bhadac_model model (.ck(ck), .msb(msb), .lsb(lsb), .voutp(voutp), .voutn(voutn));

    // ck rises at half periods and falls on whole ones
    always #(PERIOD / 2) ck = ~ck;

    // code n is applied at falling edge n + 1 and reaches the output at falling edge n + 3
    initial begin : apply
        int codes_file, value, count;
        codes_file = $fopen(CODES, "r");
        if (codes_file == 0)
            $fatal(1, "cannot open %s", CODES);
        #(PERIOD / 5) rst_n = 1'b1;
        #(PERIOD - PERIOD / 5);
        count = 0;
        while ($fscanf(codes_file, "%d", value) == 1) begin
            if (value < 0 || value > 255)
                $fatal(1, "%s: code %0d out of range", CODES, value);
            code = value;
            count++;
            #(PERIOD);
        end
        if (count == 0)
            $fatal(1, "%s holds no code", CODES);
        #(3 * PERIOD) done = 1'b1;
    end

    initial begin : sample
        samples_file = $fopen(SAMPLES, "w");
        if (samples_file == 0)
            $fatal(1, "cannot open %s", SAMPLES);
        #(PERIOD / STEPS / 2);
        while (!done) begin
            $fwrite(samples_file, "%.6e %.9e\n", $realtime * 1e-12, voutp - voutn);
            #(PERIOD / STEPS);
        end
        $fclose(samples_file);
        $finish;
    end

endmodule
