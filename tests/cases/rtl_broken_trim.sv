`timescale 1ns / 1ps

module rubec_trim (
    input  logic clk,
    output logic done
)
    assign done = clk;
endmodule
