`timescale 1ns/1ps
// Test input for run.tcl: a bench that does not compile
module tb_syntax;
    `include "check.svh"
    initial begin
        check(1'b1, "tb_syntax.first")
        finish_bench();
    end
endmodule
