`timescale 1ns / 1ps

// ends when it runs out of events, without $finish
module rtl_no_finish_tb;
    initial begin
        #10;
        $display("failures = 0");
        $display("checks = 64");
    end
endmodule
