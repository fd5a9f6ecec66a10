`timescale 1ns/1ps
// tb_cycle: whole measurement cycles of cabimon_ctrl at the real 32.768 kHz clock.
// A stand-in comparator answers CMP = (TRIM > hidden) from 2 us after CMPCK rises until
// CMPCK falls, and the opposite at every other time, so a sample taken outside CMPCK
// gives a wrong code. Eight cycles with hidden codes 0, 31, 32, 63, 1, 62, 17, 45, then
// two with a garbled comparator (CMP stuck at 1, stuck at 0) that must give codes 0 and
// 63, which the convergence check must reject.
// The logic runs inside the wake-up timer's model, as at the top level: the timer counts
// the sleep part of each cycle and holds the logic in reset while asleep.
// Every output is sampled at the falling clock edge, so a change is counted at the rising
// edge before it; "edge" below is the rising-edge count since the start.
module tb_cycle;
    `include "check.svh"

    localparam int CYCLE      = 49152;
    localparam int CYCLE_TOL  = 491;     // 1 %
    localparam int ACTIVE     = 23658;   // wake + 6 trim bits + settle + step + hold + voltage
    localparam int RELEASE    = 3;       // RSTL_N's release to PD_N: two synchroniser flops
    localparam int TO_SLP     = RELEASE + ACTIVE + 1;  // RSTL_N's release to SLP
    localparam int STEP_AT    = 16449;   // wake + 6 trim bits + settle, after PD_N rises
    localparam int STEP_LEN   = 3277;    // 100 ms
    localparam int RDY_LEN    = 66;      // 2 ms
    localparam int TAU6       = 1495;    // 6 x 7.6 ms loop tau, in clocks
    localparam int NCYC       = 10;

    logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b0;
    logic CMP;
    logic PD_N, TRIMM, HALF, EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV, CMPCK, READY;
    logic [5:0] TRIM;
    logic [1:0] RESULT;
    logic SLP, SLEEP, RSTL_N;

    cabimon_logic dut (.*);

    // ---- clock and edge count ----
    int edge_n = 0;
    always begin
        #(TCK/2) CLK = 1'b1; edge_n++;
        #(TCK/2) CLK = 1'b0;
    end

    // ---- stand-in comparator ----
    typedef enum {GOOD, STUCK1, STUCK0} cmp_mode_t;
    cmp_mode_t mode = GOOD;
    int  hidden = 0;
    bit  dec_valid = 0;
    bit  dec = 0;
    always @(posedge CMPCK) begin
        dec_valid = 0;
        #2000 dec = (TRIM > 6'(hidden));
        if (CMPCK) dec_valid = 1;
    end
    always @(negedge CMPCK) dec_valid = 0;
    assign CMP = (mode == STUCK1) ? 1'b1 :
                 (mode == STUCK0) ? 1'b0 :
                 (dec_valid ? dec : !(TRIM > 6'(hidden)));

    // ---- plan of the run ----
    int hidden_of [NCYC] = '{0, 31, 32, 63, 1, 62, 17, 45, 20, 20};
    cmp_mode_t mode_of [NCYC] = '{GOOD, GOOD, GOOD, GOOD, GOOD, GOOD, GOOD, GOOD, STUCK1, STUCK0};

    // ---- monitor state ----
    typedef struct packed {
        logic pd, trimm, half; logic [5:0] trim; logic en2, step, t1r, t2r, b1c, b2c, cx, muxv,
        cmpck, ready; logic [1:0] result;
    } outs_t;
    outs_t cur, prev;
    int cyc = -1;                 // cycle index, counted at PD_N rising
    int pd_rise_edge = 0, last_pd_rise = -1;
    int step_rise_edge = 0, cmpck_rise_edge = 0, ready_rise_edge = 0;
    int last_trim_edge = 0, trimm_fall_edge = 0;
    int n_cmpck = 0, n_ready = 0;
    int res_seen [3];
    int pair_bad = 0, pair_bad_first = -1;
    string pair_bad_what = "";
    int ready_bad = 0, cmpck_bad = 0, step_len_bad = 0, pd_len_bad = 0;
    int read_bad [3];
    int sleep_bad = 0, period_bad = 0, order_bad = 0, dr6_bad = 0, cnt_bad = 0;
    int n_periods = 0, period_min = 1 << 30, period_max = 0;
    int sleep_clear_edge = -1, rstl_rise_edge = -1, pd_fall_edge = -1;
    int n_slp = 0, slp_unsafe = 0, slp_late = 0, to_slp_bad = 0, first_to_slp = -1;
    int first_start = -1;
    int sar_ok = 0, sar_bad = 0;
    string sar_msg = "";
    bit   garbled_rejected [2];
    int   garbled_code [2];
    int   min_zero_wait = 1 << 30;

    function automatic bit conv_ok(int code, int h);
        return (code - h <= 1) && (h - code <= 1);
    endfunction

    task automatic pair(input bit ca, input bit cb, input string what);
        if (ca && cb) begin
            pair_bad++;
            if (pair_bad_first < 0) begin pair_bad_first = edge_n; pair_bad_what = what; end
        end
    endtask

    initial begin
        prev = '0;
        foreach (res_seen[i]) res_seen[i] = 0;
        foreach (read_bad[i]) read_bad[i] = 0;
    end

    always @(negedge CLK) if (RST_N) begin
        cur = '{PD_N, TRIMM, HALF, TRIM, EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV, CMPCK, READY, RESULT};

        // opposing switch pairs never move on the same edge
        pair(cur.b2c != prev.b2c, cur.t2r  != prev.t2r, "B2C/T2R");
        pair(cur.cx  != prev.cx,  cur.b2c  != prev.b2c, "CX/B2C");
        pair(cur.t1r != prev.t1r, cur.b1c  != prev.b1c, "T1R/B1C");
        pair(cur.t2r != prev.t2r, cur.step != prev.step, "T2R/STEP");

        // cycle start
        if (cur.pd && !prev.pd) begin
            if (first_start < 0) first_start = edge_n - rstl_rise_edge;
            last_pd_rise = edge_n;
            pd_rise_edge = edge_n;
            cyc++;
            n_cmpck = 0; n_ready = 0;
            foreach (res_seen[i]) res_seen[i] = -1;
        end
        if (!cur.pd && prev.pd) begin
            if (edge_n - pd_rise_edge != ACTIVE) pd_len_bad++;
            pd_fall_edge = edge_n;
        end
        if (cur.trim != prev.trim) last_trim_edge = edge_n;
        if (!cur.trimm && prev.trimm) trimm_fall_edge = edge_n;

        // comparator clock: 6 pulses of 4 clocks, in trim mode with the inputs shorted
        if (cur.cmpck && !prev.cmpck) begin
            cmpck_rise_edge = edge_n;
            n_cmpck++;
        end
        if (cur.cmpck && !(cur.trimm && !cur.half && cur.t1r && cur.t2r && cur.pd && cur.en2)) cmpck_bad++;
        if (!cur.cmpck && prev.cmpck && edge_n - cmpck_rise_edge != 4) cmpck_bad++;

        // step: 100 ms, at its planned place
        if (cur.step && !prev.step) begin
            step_rise_edge = edge_n;
            if (edge_n - pd_rise_edge != STEP_AT) step_len_bad++;
        end
        if (!cur.step && prev.step && (edge_n - step_rise_edge > STEP_LEN + 1 ||
                                       edge_n - step_rise_edge < STEP_LEN - 1)) step_len_bad++;

        // read-outs
        if (cur.ready && !prev.ready) begin
            ready_rise_edge = edge_n;
            if (cur.result != prev.result) ready_bad++;   // RESULT set one clock ahead
            if (n_ready > 2 || cur.result != 2'(n_ready)) order_bad++;
            else res_seen[n_ready] = edge_n;
            n_ready++;
            if (cur.result == 2'd0) begin
                // Zero read >= 6 tau after the last trim step and Iz's return
                if (edge_n - last_trim_edge < TAU6 || edge_n - trimm_fall_edge < TAU6) dr6_bad++;
                if (edge_n - last_trim_edge < min_zero_wait) min_zero_wait = edge_n - last_trim_edge;
                if (n_cmpck != 6) cnt_bad++;
                // SAR result
                if (cyc < 8) begin
                    if (conv_ok(int'(cur.trim), hidden)) sar_ok++;
                    else begin
                        sar_bad++;
                        sar_msg = {sar_msg, $sformatf(" hidden %0d gave %0d;", hidden, cur.trim)};
                    end
                    $display("INFO cycle %0d: hidden code %0d, trim code %0d", cyc, hidden, cur.trim);
                end else begin
                    garbled_code[cyc - 8]     = cur.trim;
                    garbled_rejected[cyc - 8] = !conv_ok(int'(cur.trim), hidden);
                    $display("INFO cycle %0d: comparator %s, hidden code %0d, trim code %0d",
                             cyc, mode.name(), hidden, cur.trim);
                end
            end
        end
        if (cur.ready) begin
            if (cur.result != prev.result) ready_bad++;
            case (cur.result)
                2'd0: if (!(cur.t1r && cur.t2r && cur.b1c && cur.b2c && !cur.step && cur.pd &&
                             !cur.trimm && cur.half && cur.en2 && !cur.muxv && !cur.cx)) read_bad[0]++;
                2'd1: if (!(!cur.t1r && !cur.t2r && cur.b1c && cur.b2c && !cur.step && cur.pd &&
                             cur.en2 && !cur.muxv && !cur.cx)) read_bad[1]++;
                2'd2: if (!(!cur.t2r && cur.b2c && cur.cx && cur.muxv && !cur.en2 && cur.pd &&
                             !cur.step)) read_bad[2]++;
                default: read_bad[0]++;
            endcase
        end
        if (!cur.ready && prev.ready && edge_n - ready_rise_edge != RDY_LEN) ready_bad++;

        // sleep: 3 clocks after PD_N fell, and then all through
        if (!cur.pd && pd_rise_edge > 0 && edge_n - pd_rise_edge > ACTIVE + 2 &&
            !(cur.t1r && cur.t2r && !cur.b1c && !cur.b2c && !cur.cx && !cur.muxv && !cur.en2 &&
              !cur.step && !cur.trimm && !cur.half && !cur.cmpck && !cur.ready)) sleep_bad++;

        prev = cur;
    end

    // ---- sleep period and SLP ----
    // A cycle runs from one clear of SLEEP to the next.
    always @(negedge SLEEP) if (RST_N && EN) begin
        if (sleep_clear_edge >= 0) begin
            n_periods++;
            if (edge_n - sleep_clear_edge > CYCLE + CYCLE_TOL ||
                edge_n - sleep_clear_edge < CYCLE - CYCLE_TOL) period_bad++;
            if (edge_n - sleep_clear_edge < period_min) period_min = edge_n - sleep_clear_edge;
            if (edge_n - sleep_clear_edge > period_max) period_max = edge_n - sleep_clear_edge;
        end
        sleep_clear_edge = edge_n;
    end
    always @(posedge RSTL_N) rstl_rise_edge = edge_n;

    // SLP only with every bit of the logic in its sleep state, one clock after PD_N fell
    always @(posedge SLP) begin
        n_slp++;
        if (!(dut.ctrl.T1R && dut.ctrl.T2R && !dut.ctrl.B1C && !dut.ctrl.B2C && !dut.ctrl.CX &&
              !dut.ctrl.MUXV && !dut.ctrl.EN2 && !dut.ctrl.STEP && !dut.ctrl.PD_N &&
              !dut.ctrl.TRIMM && !dut.ctrl.HALF && !dut.ctrl.CMPCK && !dut.ctrl.READY))
            slp_unsafe++;
        if (edge_n != pd_fall_edge + 1) slp_late++;
        if (edge_n - rstl_rise_edge != TO_SLP) to_slp_bad++;
        if (first_to_slp < 0) first_to_slp = edge_n - rstl_rise_edge;
    end

    // ---- stimulus ----
    initial begin
        hidden = hidden_of[0];
        mode   = mode_of[0];
        EN = 1'b1;
        #(3.3*TCK) RST_N = 1'b1;
        for (int c = 0; c < NCYC; c++) begin
            // change the stand-in in the middle of the sleep before cycle c
            hidden = hidden_of[c];
            mode   = mode_of[c];
            wait (cyc == c);
            #(30000.0*TCK);
        end
        #(30000.0*TCK);
        finish_checks();
        finish_bench();
    end

    task automatic finish_checks();
        check(cyc == NCYC, "tb_cycle.cycles_run",
              $sformatf("%0d cycles seen, %0d planned", cyc, NCYC));
        check(first_start == RELEASE, "tb_cycle.first_cycle_at_release",
              $sformatf("PD_N rose %0d clocks after RSTL_N, expected %0d", first_start, RELEASE));
        check(period_bad == 0 && n_periods == NCYC, "tb_cycle.period_49152_clocks_1pct",
              $sformatf("%0d periods, %0d outside %0d +- %0d clocks (%0d to %0d)", n_periods,
                        period_bad, CYCLE, CYCLE_TOL, period_min, period_max));
        check(n_slp == NCYC && slp_unsafe == 0 && slp_late == 0, "tb_cycle.slp_after_every_bit_asleep",
              $sformatf("%0d SLP rises, %0d with a bit awake, %0d not one clock after PD_N fell",
                        n_slp, slp_unsafe, slp_late));
        check(to_slp_bad == 0, "tb_cycle.release_to_slp_23662_clocks",
              $sformatf("%0d bad, first %0d", to_slp_bad, first_to_slp));
        check(pd_len_bad == 0, "tb_cycle.active_23658_clocks", $sformatf("%0d bad", pd_len_bad));
        check(sar_bad == 0 && sar_ok == 8, "tb_cycle.sar_converges_0_31_32_63_1_62_17_45",
              $sformatf("%0d ok, %0d bad:%s", sar_ok, sar_bad, sar_msg));
        check(garbled_code[0] == 0 && garbled_rejected[0], "tb_cycle.stuck1_gives_0_and_is_rejected",
              $sformatf("code %0d", garbled_code[0]));
        check(garbled_code[1] == 63 && garbled_rejected[1], "tb_cycle.stuck0_gives_63_and_is_rejected",
              $sformatf("code %0d", garbled_code[1]));
        check(cnt_bad == 0 && cmpck_bad == 0, "tb_cycle.cmpck_6_pulses_in_trim_mode",
              $sformatf("count %0d, shape %0d", cnt_bad, cmpck_bad));
        check(pair_bad == 0, "tb_cycle.opposing_pairs_one_clock_apart",
              $sformatf("%0d, first %s at edge %0d", pair_bad, pair_bad_what, pair_bad_first));
        check(order_bad == 0 && ready_bad == 0, "tb_cycle.ready_results_0_1_2_of_2ms",
              $sformatf("order %0d, pulse %0d", order_bad, ready_bad));
        check(step_len_bad == 0, "tb_cycle.step_100ms", $sformatf("%0d bad", step_len_bad));
        check(read_bad[0] == 0, "tb_cycle.zero_read_with_T1R_T2R_at_VSS", $sformatf("%0d", read_bad[0]));
        check(read_bad[1] == 0, "tb_cycle.impedance_read_in_hold", $sformatf("%0d", read_bad[1]));
        check(read_bad[2] == 0, "tb_cycle.voltage_read_state", $sformatf("%0d", read_bad[2]));
        check(dr6_bad == 0, "tb_cycle.zero_read_6tau_after_trim",
              $sformatf("%0d, shortest wait %0d clocks", dr6_bad, min_zero_wait));
        check(sleep_bad == 0, "tb_cycle.sleep_state", $sformatf("%0d", sleep_bad));
        $display("INFO zero read %0d clocks (%.1f ms) after the last trim step",
                 min_zero_wait, min_zero_wait * TCK * 1e-6);
        $display("INFO RSTL_N's release to SLP %0d clocks; cycle %0d to %0d clocks (K = %0d)",
                 first_to_slp, period_min, period_max, dut.K);
    endtask
endmodule
