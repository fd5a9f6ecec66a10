`timescale 1ns/1ps
// Logic and wake-up timer, wired as at the top level
module cabimon_logic #(
    parameter int K = 25600
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       CMP,
    output logic       PD_N,
    output logic       TRIMM,
    output logic       HALF,
    output logic [5:0] TRIM,
    output logic       EN2,
    output logic       STEP,
    output logic       T1R,
    output logic       T2R,
    output logic       B1C,
    output logic       B2C,
    output logic       CX,
    output logic       MUXV,
    output logic       CMPCK,
    output logic       READY,
    output logic [1:0] RESULT,
    output logic       SLP,
    output logic       SLEEP,
    output logic       RSTL_N
);

    logic       ready_l;
    logic [1:0] result_l;
    logic [5:0] trim_l;

    cabimon_ctrl ctrl (
        .CLK, .RST_N(RSTL_N), .EN, .CMP, .PD_N, .TRIMM, .HALF, .TRIM(trim_l), .EN2, .STEP,
        .T1R, .T2R, .B1C, .B2C, .CX, .MUXV, .CMPCK, .READY(ready_l), .RESULT(result_l), .SLP
    );

    wakeup #(.K(K)) timer (
        .CLK, .EN, .RST_N, .SLP, .READY_L(ready_l), .RES_L(result_l), .TRIM_L(trim_l),
        .SLEEP, .RSTL_N, .READY, .RES(RESULT), .TRIM
    );

endmodule
