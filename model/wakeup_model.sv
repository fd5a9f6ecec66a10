`timescale 1ns/1ps
// Wake-up timer, behavioural
module wakeup #(
    parameter int      K      = 25600,   // sleep clocks, SLP to the end of sleep
    parameter realtime T_GOOD = 5000.0   // ns, header closed to VDDL good
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic       RST_N,
    input  logic       SLP,      // from the logic
    input  logic       READY_L,  // from the logic
    input  logic [1:0] RES_L,
    input  logic [5:0] TRIM_L,
    output logic       SLEEP,    // header open, counter clocked
    output logic       RSTL_N,   // the logic's reset
    output logic       READY,    // clamped to 0 while SLEEP
    output logic [1:0] RES,
    output logic [5:0] TRIM
);

    // Run
    logic run;
    assign run = EN & RST_N;

    // Sleep latch and counter
    logic sl;
    int   count;
    logic count_end;
    always_latch
        if (!run || count_end)  sl = 1'b0;
        else if (SLP && RSTL_N) sl = 1'b1;

    always_ff @(posedge CLK or negedge sl)
        if (!sl) count <= 0;
        else     count <= count + 1;
    assign count_end = (count >= K);

    assign SLEEP = sl | !run;

    // Switched rail: good T_GOOD after SLEEP clears, gone with SLEEP
    logic vddl_good;
    assign #(T_GOOD, 0) vddl_good = !SLEEP;
    assign RSTL_N = !SLEEP & vddl_good;

    // Clamps
    assign READY = READY_L & !SLEEP;
    assign RES   = RES_L & {2{!SLEEP}};
    assign TRIM  = TRIM_L & {6{!SLEEP}};

endmodule
