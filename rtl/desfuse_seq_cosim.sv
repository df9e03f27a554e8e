// desfuse_seq co-simulation wrapper

`timescale 1ns / 1ps

// Split the outputs in two vectors because the shims of d_cosim handle at most
// 32 bits in one port. It joins the ports in declaration order, so the
// instance sees one output list {drive_vec, result_vec}.
module desfuse_seq_cosim #(
    parameter bit MINUS_FIRST = 0
) (
    input  logic [22:0] in_vec,
    output logic [13:0] drive_vec,
    output logic [21:0] result_vec
);

    logic        clk, rst_n, en, bias_ok;
    logic [2:0]  tmag;
    logic [7:0]  colp, coln;
    logic        pwr_on, tp, tn, row_valid, key_valid, key_err;
    logic [7:0]  row_on, row_data, row_mask;
    logic [2:0]  tmag_a, row_addr;
    logic [63:0] key, key_mask;

    // Split the input vector in ngspice node order
    assign {clk, rst_n, en, tmag, bias_ok, colp, coln} = in_vec;

    desfuse_seq #(.MINUS_FIRST(MINUS_FIRST)) seq (
        .CLK(clk), .RST_N(rst_n), .EN(en), .TMAG(tmag), .BIAS_OK(bias_ok),
        .COLP(colp), .COLN(coln),
        .PWR_ON(pwr_on), .ROW_ON(row_on), .TP(tp), .TN(tn), .TMAG_A(tmag_a),
        .ROW_DATA(row_data), .ROW_MASK(row_mask), .ROW_ADDR(row_addr), .ROW_VALID(row_valid),
        .KEY(key), .KEY_MASK(key_mask), .KEY_VALID(key_valid), .KEY_ERR(key_err)
    );

    // Join the outputs in ngspice node order
    assign drive_vec  = {pwr_on, row_on, tp, tn, tmag_a};
    assign result_vec = {row_valid, row_addr, row_data, row_mask, key_valid, key_err};

endmodule
