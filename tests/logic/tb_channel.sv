`timescale 1ns/1ps
// Logic around the channel model
module tb_channel;
    `include "check.svh"

    // ---- Limits of the readings ----
    localparam real VZ         = 0.1;     // V, zero of OUT
    localparam real RESIDUE_MV = 0.5;     // zero read against VZ, at the input: LSB/2, comparator, VZ
    localparam real GAIN_MIN   = 19.0;
    localparam real GAIN_MAX   = 21.0;
    localparam real ISTEP      = 5.0e-6;  // A, nominal step
    localparam real SCALE      = 0.35;
    // Voltage reading: twice the worst scale error printed by the vpath bench (0.50 %)
    localparam real SCALE_ERR_PCT = 1.0;
    localparam int  CYCLE      = 49152;   // clocks
    localparam int  CYCLE_TOL  = 491;     // 1 %

    logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b0;
    logic CMP;
    logic PD_N, TRIMM, HALF, EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV, CMPCK, READY;
    logic [5:0] TRIM;
    logic [1:0] RESULT;
    logic SLP, SLEEP, RSTL_N;

    cabimon_logic ctrl (.*);
    cabimon_model channel (.*);

    // ---- Clock that can be stopped in either level ----
    bit clk_run = 1'b1;
    int edge_n = 0;
    always begin
        #(TCK/2) if (clk_run) begin CLK = 1'b1; edge_n++; end
        #(TCK/2) if (clk_run) CLK = 1'b0;
    end

    task automatic stop_clock(input logic level);
        do @(CLK); while (CLK !== level);
        #(TCK/4);
        clk_run = 1'b0;
    endtask

    // ---- Cases: offset, cell resistance, cell voltage ----
    localparam int NCASE = 10;
    string case_name [NCASE] = '{"offset_m16", "offset_m8", "offset_m2", "offset_0", "offset_p4",
                                 "offset_p10", "offset_p16", "after_en_abort",
                                 "after_rst_abort", "after_clock_stop"};
    real case_offset_mv [NCASE] = '{-16.0, -8.3, -2.1, 0.0, 3.7, 9.6, 16.0, 0.4, -6.0, 6.0};
    real case_cell_r [NCASE]    = '{1.0e3, 4.7e3, 10.0e3, 5.0e3, 1.0e3, 4.7e3, 10.0e3, 5.0e3,
                                    2.0e3, 7.5e3};
    real case_cell_v [NCASE]    = '{2.8, 2.4, 2.0, 2.4, 2.0, 2.8, 2.4, 2.4, 2.6, 2.2};
    localparam int NSWEEP = 7;   // the offset sweep, in rising offset

    task automatic set_case(input int k);
        channel.offset_mv = case_offset_mv[k];
        channel.cell_r    = case_cell_r[k];
        channel.cell_v    = case_cell_v[k];
    endtask

    // ---- Monitor of the present cycle ----
    int  n_cycles = 0;        // PD_N rises
    int  n_done = 0;          // voltage reads taken
    int  pd_rise_edge = -1;
    int  period_bad = 0;
    bit  back_to_back = 1'b0; // the previous cycle ended normally
    int  n_cmpck, n_reads, order_bad;
    real out_zero, out_imp, out_volt;
    int  code;

    always @(posedge PD_N) begin
        if (back_to_back && (edge_n - pd_rise_edge > CYCLE + CYCLE_TOL ||
                             edge_n - pd_rise_edge < CYCLE - CYCLE_TOL)) period_bad++;
        pd_rise_edge = edge_n;
        n_cycles++;
        n_cmpck = 0;
        n_reads = 0;
        order_bad = 0;
    end
    always @(negedge PD_N) back_to_back = (n_reads == 3);
    always @(posedge CMPCK) n_cmpck++;

    // Read OUT at READY's fall, as the ADC samples it
    always @(negedge READY) begin
        if (RESULT != 2'(n_reads)) order_bad++;
        case (RESULT)
            2'd0: begin out_zero = channel.out_v; code = TRIM; end
            2'd1: out_imp = channel.out_v;
            2'd2: out_volt = channel.out_v;
            default: order_bad++;
        endcase
        n_reads++;
        if (RESULT == 2'd2) n_done++;
    end

    // ---- Readings of one cycle ----
    int codes [NSWEEP];

    task automatic judge(input int k);
        string tag;
        real residue_mv, gain, scale_err;
        tag = {"tb_channel.", case_name[k]};
        residue_mv = 1.0e3 * (out_zero - VZ) / 20.0;
        gain = (out_imp - out_zero) / (ISTEP * case_cell_r[k]);
        scale_err = 100.0 * (out_volt / (SCALE * case_cell_v[k]) - 1.0);
        $display("INFO %s: trim code %0d, zero %.4f V (residue %.3f mV), gain %.3f, voltage %.4f V (%.2f %%)",
                 case_name[k], code, out_zero, residue_mv, gain, out_volt, scale_err);
        if (k < NSWEEP) codes[k] = code;

        check(n_reads == 3 && order_bad == 0 && n_cmpck == 6, {tag, ".cycle_reads_0_1_2_after_6_trials"},
              $sformatf("%0d reads, %0d out of order, %0d comparator clocks", n_reads, order_bad, n_cmpck));
        check(code > 0 && code < 63 && (residue_mv < 0 ? -residue_mv : residue_mv) <= RESIDUE_MV,
              {tag, ".trim_converges"},
              $sformatf("offset %.1f mV: code %0d, residue %.3f mV", case_offset_mv[k], code, residue_mv));
        check(gain >= GAIN_MIN && gain <= GAIN_MAX, {tag, ".gain_19_to_21"},
              $sformatf("%.3f at %.0f ohm", gain, case_cell_r[k]));
        check((scale_err < 0 ? -scale_err : scale_err) <= SCALE_ERR_PCT, {tag, ".voltage_0p35_vcell"},
              $sformatf("%.4f V at %.2f V: %.2f %%", out_volt, case_cell_v[k], scale_err));
    endtask

    task automatic wait_cycle(input int k);
        int target;
        target = n_done + 1;
        wait (n_done == target);
        judge(k);
    endtask

    // Outputs as one word, for a stopped clock
    function automatic logic [20:0] outs();
        return {PD_N, TRIMM, HALF, TRIM, EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV, CMPCK, READY, RESULT};
    endfunction

    function automatic bit asleep();
        return !PD_N && !STEP && T1R && T2R && !B1C && !B2C && !CX && !MUXV && !EN2 && !TRIMM &&
               !CMPCK && !READY;
    endfunction

    // ---- Stimulus ----
    logic [20:0] held;
    int e0;
    initial begin
        channel.seed = 11;
        set_case(0);
        EN = 1'b1;
        #(3.3*TCK) RST_N = 1'b1;

        // Offset sweep, cycles back to back
        for (int k = 0; k < NSWEEP; k++) begin
            wait_cycle(k);
            wait (!PD_N);
            if (k + 1 < NSWEEP) set_case(k + 1);
        end
        check(period_bad == 0, "tb_channel.cycles_of_49152_clocks_1pct", $sformatf("%0d bad", period_bad));
        check(codes[0] > codes[NSWEEP/2] && codes[NSWEEP/2] > codes[NSWEEP-1],
              "tb_channel.code_falls_as_offset_rises",
              $sformatf("codes %0d, %0d, %0d at %.1f, %.1f, %.1f mV", codes[0], codes[NSWEEP/2],
                        codes[NSWEEP-1], case_offset_mv[0], case_offset_mv[NSWEEP/2],
                        case_offset_mv[NSWEEP-1]));

        // EN falls in the step, clock stopped low
        wait (STEP === 1'b1);
        #(50.0e6);
        stop_clock(1'b0);
        #(1.0e6);
        EN = 1'b0;
        #1;
        check(!STEP && !PD_N && channel.out_v == 0.0, "tb_channel.en_low_no_clock.step_pd_off_at_once",
              $sformatf("STEP %b PD_N %b OUT %.3f V", STEP, PD_N, channel.out_v));
        set_case(7);
        #(1.0e6) EN = 1'b1;
        #(10.0e6);
        check(!PD_N && !STEP, "tb_channel.en_back_no_clock.stays_off", $sformatf("PD_N %b", PD_N));
        clk_run = 1'b1;
        wait_cycle(7);

        // RST_N falls in the hold, clock stopped high
        wait (STEP === 1'b1);
        wait (STEP === 1'b0);
        #(30.0e6);
        stop_clock(1'b1);
        #(1.0e6);
        RST_N = 1'b0;
        #1;
        check(!STEP && !PD_N && asleep() && channel.out_v == 0.0, "tb_channel.rst_low_no_clock.asleep_at_once",
              $sformatf("STEP %b PD_N %b outputs %b", STEP, PD_N, outs()));
        set_case(8);
        #(1.0e6) RST_N = 1'b1;
        #(10.0e6);
        check(!PD_N && !STEP, "tb_channel.rst_back_no_clock.stays_off", $sformatf("PD_N %b", PD_N));
        clk_run = 1'b1;
        wait_cycle(8);

        // Clock stopped 20 ms in the step, then resumed
        wait (!PD_N);
        set_case(9);
        wait (STEP === 1'b1);
        #(40.0e6);
        stop_clock(1'b0);
        held = outs();
        e0 = edge_n;
        #(20.0e6);
        check(outs() === held && STEP && PD_N && edge_n == e0, "tb_channel.clock_stopped.outputs_hold",
              $sformatf("outputs %b, were %b", outs(), held));
        clk_run = 1'b1;
        wait_cycle(9);

        finish_bench();
    end

    // Watchdog
    initial begin
        #(40.0e9);
        check(1'b0, "tb_channel.watchdog", $sformatf("%0d cycles read out", n_done));
        finish_bench();
    end
endmodule
