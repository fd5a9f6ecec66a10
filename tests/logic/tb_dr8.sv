`timescale 1ns/1ps
// Fail-safe control of cabimon_ctrl
//
// The logic runs inside the wake-up timer's model, as at the top level. STEP and PD_N must
// fall as soon as EN or RST_N falls, with the clock running and with the clock stopped
// (held low, held high), and the timer's reset puts every bit in its sleep state at once.
// The release must start a cycle after two clock edges, with no wait for the sleep count.
// A second instance runs the logic alone, its reset held high, for its own abort: the T
// resets close one clock before the B switches leave CELL, and SLP rises one clock later.
module tb_dr8;
    `include "check.svh"

    localparam int WAKE_TO_STEP = 16449;  // PD_N rise to STEP rise, clocks
    localparam int VOLT_AT      = 23003;  // PD_N rise to the voltage phase, clocks

    logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b0, CMP = 1'b0;
    logic PD_N, TRIMM, HALF, EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV, CMPCK, READY;
    logic [5:0] TRIM;
    logic [1:0] RESULT;
    logic SLP, SLEEP, RSTL_N;

    cabimon_logic dut (.*);

    // Logic alone
    logic RST_A = 1'b0, EN_A = 1'b0;
    logic A_PD_N, A_TRIMM, A_HALF, A_EN2, A_STEP, A_T1R, A_T2R, A_B1C, A_B2C, A_CX, A_MUXV,
          A_CMPCK, A_READY, A_SLP;
    logic [5:0] A_TRIM;
    logic [1:0] A_RESULT;
    cabimon_ctrl alone (
        .CLK, .RST_N(RST_A), .EN(EN_A), .CMP, .PD_N(A_PD_N), .TRIMM(A_TRIMM), .HALF(A_HALF),
        .TRIM(A_TRIM), .EN2(A_EN2), .STEP(A_STEP), .T1R(A_T1R), .T2R(A_T2R), .B1C(A_B1C),
        .B2C(A_B2C), .CX(A_CX), .MUXV(A_MUXV), .CMPCK(A_CMPCK), .READY(A_READY),
        .RESULT(A_RESULT), .SLP(A_SLP)
    );

    // Clock that can be stopped in either level.
    bit clk_run = 1'b1;
    int edge_n = 0;
    always begin
        #(TCK/2) if (clk_run) begin CLK = 1'b1; edge_n++; end
        #(TCK/2) if (clk_run) CLK = 1'b0;
    end

    // Edge at which each output last changed (rising-edge count).
    int pd_rise_at = -1, t1r_at = -1, t2r_at = -1, b1c_at = -1, b2c_at = -1, cx_at = -1;
    always @(posedge PD_N) pd_rise_at = edge_n;
    always @(T1R) t1r_at = edge_n;
    always @(T2R) t2r_at = edge_n;
    always @(B1C) b1c_at = edge_n;
    always @(B2C) b2c_at = edge_n;
    always @(CX)  cx_at  = edge_n;
    int a_pd_rise_at = -1, a_t1r_at = -1, a_t2r_at = -1, a_b1c_at = -1, a_b2c_at = -1,
        a_cx_at = -1, a_slp_at = -1, a_slp_unsafe = 0;
    always @(posedge A_PD_N) a_pd_rise_at = edge_n;
    always @(A_T1R) a_t1r_at = edge_n;
    always @(A_T2R) a_t2r_at = edge_n;
    always @(A_B1C) a_b1c_at = edge_n;
    always @(A_B2C) a_b2c_at = edge_n;
    always @(A_CX)  a_cx_at  = edge_n;
    always @(posedge A_SLP) begin
        a_slp_at = edge_n;
        if (!a_is_sleep()) a_slp_unsafe++;
    end

    // A rise of PD_N or STEP between clock edges would be an unsynchronised release.
    int async_rise = 0;
    realtime last_pos = 0;
    always @(posedge PD_N) if (CLK !== 1'b1 || $realtime - last_pos > 1.0) async_rise++;
    always @(posedge STEP) if (CLK !== 1'b1 || $realtime - last_pos > 1.0) async_rise++;
    always @(posedge CLK) last_pos = $realtime;

    function automatic bit is_sleep();
        return !PD_N && !STEP && T1R && T2R && !B1C && !B2C && !CX && !MUXV && !EN2 &&
               !TRIMM && !HALF && !CMPCK && !READY;
    endfunction

    function automatic bit a_is_sleep();
        return !A_PD_N && !A_STEP && A_T1R && A_T2R && !A_B1C && !A_B2C && !A_CX && !A_MUXV &&
               !A_EN2 && !A_TRIMM && !A_HALF && !A_CMPCK && !A_READY;
    endfunction

    function automatic bit known();
        logic [20:0] v;
        v = {PD_N, TRIMM, HALF, TRIM, EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV, CMPCK, READY, RESULT};
        return (^v) !== 1'bx;
    endfunction

    task automatic wait_edges(input int n);
        int e0 = edge_n;
        wait (edge_n >= e0 + n);
    endtask

    // Stop the clock in the given level, a quarter period after that level began.
    task automatic stop_clock(input logic level);
        do @(CLK); while (CLK !== level);
        #(TCK/4);
        clk_run = 1'b0;
    endtask

    task automatic start_clock();
        clk_run = 1'b1;
    endtask

    // EN or RST_N rises between edges; the cycle must start at the third rising edge.
    task automatic check_release(input string name);
        int e0;
        e0 = edge_n;
        wait_edges(5);
        check(pd_rise_at == e0 + 3, {name, ".release_after_two_flops"},
              $sformatf("PD_N rose at edge %0d, expected %0d", pd_rise_at - e0, 3));
    endtask

    int e_step, e_abort;
    initial begin
        // ---- reset, EN high: outputs known and asleep in reset ----
        EN = 1'b1;
        #(TCK*2.3);
        check(known() && is_sleep() && TRIM == 6'd0 && RESULT == 2'd0, "tb_dr8.reset_state",
              "outputs unknown or not asleep in reset");
        #(TCK*0.4) RST_N = 1'b1;
        check_release("tb_dr8.rst");

        // ---- A: EN falls during the step, clock running ----
        wait (STEP === 1'b1);
        e_step = edge_n;
        #(TCK*100.3);                      // mid-period
        EN = 1'b0;
        e_abort = edge_n;
        #1;
        check(!STEP && !PD_N, "tb_dr8.en_low_clock_running.step_pd_off_at_once",
              $sformatf("STEP %b PD_N %b 1 ns after EN fell", STEP, PD_N));
        wait_edges(3);
        @(negedge CLK);
        check(is_sleep(), "tb_dr8.en_low_clock_running.sleep_after_3_clocks", "not asleep");
        // the timer's reset moves every bit at once, between the clock edges
        check(t1r_at <= e_abort && t2r_at <= e_abort && b1c_at <= e_abort && b2c_at == e_abort &&
              is_sleep() && !SLP && SLEEP && !RSTL_N,
              "tb_dr8.en_low.reset_at_once",
              $sformatf("EN fell after edge %0d; T1R at %0d, B1C at %0d, T2R at %0d, B2C at %0d",
                        e_abort, t1r_at, b1c_at, t2r_at, b2c_at));
        #(TCK*300);                        // 9 ms with EN low: nothing starts
        check(is_sleep(), "tb_dr8.en_low_stays_asleep", "woke with EN low");
        #(TCK*0.3) EN = 1'b1;
        check_release("tb_dr8.en");

        // ---- B: EN falls during the step, clock stopped low ----
        wait (STEP === 1'b1);
        #(TCK*50);
        stop_clock(1'b0);
        #(TCK*30);                         // 1 ms without a clock edge
        EN = 1'b0;
        #1;
        check(!STEP && !PD_N, "tb_dr8.en_low_clock_stopped_low.step_pd_off_without_edge",
              $sformatf("STEP %b PD_N %b", STEP, PD_N));
        #(TCK*30);
        check(!STEP && !PD_N, "tb_dr8.en_low_clock_stopped_low.stays_off", "");
        EN = 1'b1;                         // EN back while the clock is still stopped
        #(TCK*30);
        check(!STEP && !PD_N, "tb_dr8.en_back_clock_stopped.no_release_without_clock",
              $sformatf("STEP %b PD_N %b", STEP, PD_N));
        start_clock();
        check_release("tb_dr8.en_clock_restart");

        // ---- C: RST_N falls during the step, clock stopped high ----
        wait (STEP === 1'b1);
        #(TCK*50);
        stop_clock(1'b1);
        #(TCK*30);
        RST_N = 1'b0;
        #1;
        check(!STEP && !PD_N, "tb_dr8.rst_low_clock_stopped_high.step_pd_off_without_edge",
              $sformatf("STEP %b PD_N %b", STEP, PD_N));
        check(known() && is_sleep(), "tb_dr8.rst_low_clock_stopped_high.asleep_without_edge",
              {$sformatf("PD_N %b STEP %b T1R %b T2R %b B1C %b B2C %b CX %b MUXV %b EN2 %b TRIMM %b HALF %b CMPCK %b READY %b",
                        PD_N, STEP, T1R, T2R, B1C, B2C, CX, MUXV, EN2, TRIMM, HALF, CMPCK, READY) , $sformatf(" TRIM %b RESULT %b known %b", TRIM, RESULT, known())});
        #(TCK*30);
        RST_N = 1'b1;
        #(TCK*30);
        check(!STEP && !PD_N, "tb_dr8.rst_back_clock_stopped.no_release_without_clock", "");
        start_clock();
        check_release("tb_dr8.rst_clock_restart");

        // ---- D: RST_N falls during the step, clock running ----
        wait (STEP === 1'b1);
        #(TCK*20.6);
        RST_N = 1'b0;
        #1;
        check(!STEP && !PD_N && is_sleep(), "tb_dr8.rst_low_clock_running.off_at_once", "");
        #(TCK*3.1) RST_N = 1'b1;
        check_release("tb_dr8.rst_again");

        // ---- E: EN falls in the voltage phase (T2 floating at 0.35 VCELL, CX and B2C on) ----
        wait (PD_N === 1'b1);
        wait (edge_n >= pd_rise_at + VOLT_AT + 6);   // after the sequence's last step
        @(negedge CLK);
        check(CX && B2C && !T2R && MUXV && !EN2, "tb_dr8.voltage_phase_reached",
              "not in the voltage phase");
        EN = 1'b0;
        e_abort = edge_n;
        #1;
        check(!PD_N && !STEP, "tb_dr8.en_low_in_voltage.pd_off_at_once", "");
        check(is_sleep() && cx_at == e_abort && t2r_at == e_abort && b2c_at == e_abort,
              "tb_dr8.en_low_in_voltage.asleep_at_once",
              $sformatf("EN fell after edge %0d; CX at %0d, T2R at %0d, B2C at %0d",
                        e_abort, cx_at, t2r_at, b2c_at));
        #(TCK*0.5) EN = 1'b1;
        check_release("tb_dr8.en_after_voltage");

        check(async_rise == 0, "tb_dr8.pd_step_rise_only_on_clock_edges",
              $sformatf("%0d rises between edges", async_rise));

        // ---- F: the logic alone, EN falls during the step ----
        #(TCK*0.3) RST_A = 1'b1;
        EN_A = 1'b1;
        wait (A_STEP === 1'b1);
        #(TCK*100.3);
        EN_A = 1'b0;
        e_abort = edge_n;
        #1;
        check(!A_STEP && !A_PD_N, "tb_dr8.alone.en_low.step_pd_off_at_once", "");
        wait_edges(4);
        @(negedge CLK);
        // in the step T1R and B1C are open, T2R and B2C closed
        check((a_t1r_at <= e_abort || a_t1r_at == e_abort + 1) &&
              (a_t2r_at <= e_abort || a_t2r_at == e_abort + 1) &&
              (a_b1c_at <= e_abort || a_b1c_at == e_abort + 2) &&
              (a_b2c_at <= e_abort || a_b2c_at == e_abort + 2) &&
              (a_b1c_at > e_abort || a_b2c_at > e_abort), "tb_dr8.alone.en_low.t_reset_before_b_off",
              $sformatf("EN fell after edge %0d; T1R at %0d, B1C at %0d, T2R at %0d, B2C at %0d",
                        e_abort, a_t1r_at, a_b1c_at, a_t2r_at, a_b2c_at));
        check(A_SLP && a_slp_at == e_abort + 3 && a_slp_unsafe == 0,
              "tb_dr8.alone.en_low.slp_one_clock_after_b_off",
              $sformatf("SLP %b at edge %0d, expected %0d; %0d rises with a bit awake", A_SLP,
                        a_slp_at - e_abort, 3, a_slp_unsafe));

        // EN back with the reset still high: the logic waits for the timer's reset
        EN_A = 1'b1;
        #(TCK*300);
        check(A_SLP && a_is_sleep(), "tb_dr8.alone.en_back.holds_slp_until_reset", "");

        // ---- G: the logic alone, EN falls in the voltage phase ----
        RST_A = 1'b0;
        #1;
        check(!A_SLP && a_is_sleep(), "tb_dr8.alone.reset_clears_slp", "");
        #(TCK*2.2) RST_A = 1'b1;
        wait (A_PD_N === 1'b1);
        wait (edge_n >= a_pd_rise_at + VOLT_AT + 6);
        @(negedge CLK);
        check(A_CX && A_B2C && !A_T2R && A_MUXV && !A_EN2 && !A_SLP,
              "tb_dr8.alone.voltage_phase_reached", "not in the voltage phase");
        EN_A = 1'b0;
        e_abort = edge_n;
        wait_edges(4);
        @(negedge CLK);
        check(a_is_sleep() && a_cx_at == e_abort + 1 && a_t2r_at == e_abort + 1 &&
              a_b2c_at == e_abort + 2 && a_slp_at == e_abort + 3 && a_slp_unsafe == 0,
              "tb_dr8.alone.en_low_in_voltage.cx_off_t2_reset_then_b2_off_then_slp",
              $sformatf("EN fell after edge %0d; CX at %0d, T2R at %0d, B2C at %0d, SLP at %0d",
                        e_abort, a_cx_at, a_t2r_at, a_b2c_at, a_slp_at));
        finish_bench();
    end

    // Watchdog
    initial begin
        #(TCK*600000);
        check(1'b0, "tb_dr8.watchdog", "bench did not finish");
        finish_bench();
    end
endmodule
