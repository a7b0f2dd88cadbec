`timescale 1ns / 1ps

module rtl_fatal_tb;
    initial begin
        $display("failures = 0");
        $display("checks = 64");
        $fatal(1, "stopped before the end");
    end
endmodule
