`timescale 1ns/1ps
// Test input for run.tcl: one check passes, then the bench stops without its END line
module tb_stops_early;
    `include "check.svh"
    initial begin
        check(1'b1, "tb_stops_early.first");
        $finish;
    end
endmodule
