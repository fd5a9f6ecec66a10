`timescale 1ns/1ps
// Test input for the reset test: cabimon_ctrl's ports, READY not reset, RESULT[0] undriven
// Written by hand for tests/scripts/logic_run.test. The reset test must count 2 unknown bits.
module cabimon_ctrl (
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
    output wire  [1:0] RESULT,
    output logic       SLP
);
    // Reset outputs
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {PD_N, TRIMM, HALF, TRIM, EN2, STEP, B1C, B2C, CX, MUXV, CMPCK, SLP} <= '0;
        else        PD_N <= EN;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {T1R, T2R} <= 2'b11;
        else        {T1R, T2R} <= {T1R, T2R};

    // Slip under test: READY has no reset
    always_ff @(posedge CLK) READY <= READY & CMP;

    // Slip under test: RESULT[0] has no driver
    assign RESULT[1] = 1'b0;
endmodule
