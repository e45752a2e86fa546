`timescale 1ps / 1fs

// written for tests/test_model.py: drives the model with cell states read from vectors.txt, one
// line of msb and lsb in hex a period, each applied half a period before the latches open
module model_vectors_tb;

    parameter real PERIOD = 5000.0;
    parameter int STEPS = 16;

    logic        ck = 1'b0;
    logic [30:0] msb = '0;
    logic [6:0]  lsb = '0;
    real         voutp, voutn;
    int          samples;

    bhadac_model model (.ck(ck), .msb(msb), .lsb(lsb), .voutp(voutp), .voutn(voutn));

    always #(PERIOD / 2) ck = ~ck;

    initial begin : apply
        int vectors;
        logic [30:0] next_msb;
        logic [6:0] next_lsb;
        vectors = $fopen("vectors.txt", "r");
        samples = $fopen("samples.txt", "w");
        #(PERIOD / 2);
        while ($fscanf(vectors, "%h %h", next_msb, next_lsb) == 2) begin
            msb = next_msb;
            lsb = next_lsb;
            #(PERIOD);
        end
        #(PERIOD);
        $fclose(samples);
        $finish;
    end

    initial begin : sample
        #(PERIOD + PERIOD / STEPS / 2);
        forever begin
            $fwrite(samples, "%.6e %.12e %.12e\n", $realtime * 1e-12, voutp, voutn);
            #(PERIOD / STEPS);
        end
    end

endmodule
