`timescale 1ns/1ps
// Fail-safe control of cabimon_ctrl
//
// STEP and PD_N must fall as soon as EN or RST_N falls, with the clock running and with
// the clock stopped (held low, held high); the release must wait for two clock edges, and
// the FSM must go back to sleep, closing the T resets one clock before the B switches
// leave CELL.
module tb_dr8;
    `include "check.svh"

    localparam int WAKE_TO_STEP = 20643;  // PD_N rise to STEP rise, clocks
    localparam int VOLT_AT      = 27197;  // PD_N rise to the voltage phase, clocks

    logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b0, CMP = 1'b0;
    logic PD_N, TRIMM, HALF, EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV, CMPCK, READY;
    logic [5:0] TRIM;
    logic [1:0] RESULT;

    cabimon_ctrl dut (.*);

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
        // the abort's first edge is e_abort + 1: T resets close there, B switches move one later
        check((t1r_at <= e_abort || t1r_at == e_abort + 1) && (t2r_at <= e_abort || t2r_at == e_abort + 1) &&
              (b1c_at <= e_abort || b1c_at == e_abort + 2) && (b2c_at <= e_abort || b2c_at == e_abort + 2) &&
              (b1c_at > e_abort || b2c_at > e_abort),
              "tb_dr8.en_low.t_reset_before_b_off",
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
        wait_edges(3);
        @(negedge CLK);
        check(is_sleep() && cx_at == e_abort + 1 && t2r_at == e_abort + 1 && b2c_at == e_abort + 2,
              "tb_dr8.en_low_in_voltage.cx_off_t2_reset_then_b2_off",
              $sformatf("EN fell after edge %0d; CX at %0d, T2R at %0d, B2C at %0d",
                        e_abort, cx_at, t2r_at, b2c_at));
        #(TCK*0.5) EN = 1'b1;
        check_release("tb_dr8.en_after_voltage");

        check(async_rise == 0, "tb_dr8.pd_step_rise_only_on_clock_edges",
              $sformatf("%0d rises between edges", async_rise));
        finish_bench();
    end

    // Watchdog
    initial begin
        #(TCK*500000);
        check(1'b0, "tb_dr8.watchdog", "bench did not finish");
        finish_bench();
    end
endmodule
