`timescale 1ns / 1ps

module dac_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [30:0] msb,
    output logic [6:0]  lsb
);

    logic [7:0]  code_q;
    logic [2:0]  row;
    logic [1:0]  column;
    logic [2:0]  fine;
    logic [7:0]  row_above;
    logic [3:0]  column_above;
    logic [6:0]  lsb_next;
    logic [30:0] msb_next;

    assign row    = code_q[7:5];
    assign column = code_q[4:3];
    assign fine   = code_q[2:0];

    // input register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code_q <= 8'd0;
        else
            code_q <= code;
    end

    // row and column thermometer stage; the last row and column are never passed
    genvar r, c, j, k;
    generate
        for (r = 0; r < 7; r++) begin : g_row
            assign row_above[r] = (row > r);
        end
        for (c = 0; c < 3; c++) begin : g_column
            assign column_above[c] = (column > c);
        end
        for (j = 0; j < 7; j++) begin : g_fine
            assign lsb_next[j] = (fine > j);
        end
    endgenerate
    assign row_above[7]    = 1'b0;
    assign column_above[3] = 1'b0;

    // matrix: cell k sits in row k / 4 and column k % 4; it is on when its row is
    // passed, or when the row below it is passed and its column is too
    generate
        for (k = 0; k < 31; k++) begin : g_cell
            if (k < 4) begin : g_first
                assign msb_next[k] = row_above[0] | column_above[k % 4];
            end else begin : g_rest
                assign msb_next[k] = row_above[k / 4] | (row_above[k / 4 - 1] & column_above[k % 4]);
            end
        end
    endgenerate

    // output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            msb <= '0;
            lsb <= '0;
        end else begin
            msb <= msb_next;
            lsb <= lsb_next;
        end
    end

endmodule
