`timescale 1ns/1ps
// Test input for run.tcl: two checks pass and one fails, then the bench ends normally
module tb_one_fail;
    `include "check.svh"
    initial begin
        check(1'b1, "tb_one_fail.first");
        check(1'b0, "tb_one_fail.second", "planted failure");
        check(1'b1, "tb_one_fail.third");
        finish_bench();
    end
endmodule
