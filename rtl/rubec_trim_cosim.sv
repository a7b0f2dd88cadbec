// d_cosim wrapper: in = {clr, cmp, win, start, rst_n, clk}, out = {int_hold, done, busy, cmp_clk, int_rst, code[5:0]}

`timescale 1ns / 1ps

module rubec_trim_cosim (
    input  wire [5:0]  in,
    output wire [10:0] out
);

    rubec_trim trim (
        .clk      (in[0]),
        .rst_n    (in[1]),
        .start    (in[2]),
        .win      (in[3]),
        .cmp      (in[4]),
        .clr      (in[5]),
        .code     (out[5:0]),
        .int_rst  (out[6]),
        .cmp_clk  (out[7]),
        .busy     (out[8]),
        .done     (out[9]),
        .int_hold (out[10])
    );

endmodule
