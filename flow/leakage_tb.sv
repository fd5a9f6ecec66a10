`timescale 1ns/1ps
// cabimon_ctrl: gate-level run of the active cycle, for leakage and clock power
module leakage_tb;

    // Phase lengths in clocks, as in rtl/cabimon_ctrl.sv
    localparam int WAKE_LEN   = 2785;
    localparam int TRIM_LEN   = 6 * 1835;
    localparam int SETTLE_LEN = 2654;
    localparam int STEP_LEN   = 3277;
    localparam int HOLD_LEN   = 3277;
    localparam int VOLT_LEN   = 655;

    // Phase starts in clocks after PD_N rises; codes in the dump: 1 wake, 2 trim,
    // 3 settle, 4 step, 5 hold, 6 voltage
    localparam int T_TRIM   = WAKE_LEN;
    localparam int T_SETTLE = T_TRIM + TRIM_LEN;
    localparam int T_STEP   = T_SETTLE + SETTLE_LEN;
    localparam int T_HOLD   = T_STEP + STEP_LEN;
    localparam int T_VOLT   = T_HOLD + HOLD_LEN;
    localparam int T_DOWN   = T_VOLT + VOLT_LEN;

    localparam int  STRIDE  = 64;         // clocks between samples
    localparam real HALF_NS = 15258.789;  // ns, 32.768 kHz

    logic       CLK = 1'b0, RST_N = 1'b0, EN = 1'b0, CMP;
    logic       PD_N, TRIMM, HALF_LSB, EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV, CMPCK, READY;
    logic [5:0] TRIM;
    logic [1:0] RESULT;
    logic       SLP;
    integer     phase = 0;
    integer     errors = 0;
    string      vcd;
    bit         activity;

    cabimon_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .CMP(CMP), .PD_N(PD_N), .TRIMM(TRIMM),
        .HALF(HALF_LSB), .TRIM(TRIM), .EN2(EN2), .STEP(STEP), .T1R(T1R), .T2R(T2R),
        .B1C(B1C), .B2C(B2C), .CX(CX), .MUXV(MUXV), .CMPCK(CMPCK), .READY(READY),
        .RESULT(RESULT), .SLP(SLP)
    );

    // Comparator: trial codes above 31 read high, so the search ends at 31
    assign CMP = (TRIM >= 6'd32);

    always #(HALF_NS) CLK = ~CLK;

    // Check an output against the phase that the clock count gives
    task automatic check(input string what, input logic got, input logic want);
        if (got !== want) begin
            $display("leakage_tb: error at %s: %b, expected %b", what, got, want);
            errors = errors + 1;
        end
    endtask

    // Dump a snapshot of every net at a quiet time
    task automatic snapshot;
        #(HALF_NS / 2);
        if (!activity) $dumpon;
        #1;
        if (!activity) $dumpoff;
    endtask

    // +vcd=FILE: a snapshot every STRIDE clocks, for the leakage sum
    // +activity=FILE: every net from the reset's release to SLP, for report_power
    initial begin
        activity = $value$plusargs("activity=%s", vcd);
        if (!activity && !$value$plusargs("vcd=%s", vcd)) vcd = "leakage.vcd";
        $dumpfile(vcd);
        if (!activity) begin
            $dumpvars(1, dut);
            $dumpvars(0, phase);
            $dumpoff;
        end

        // EN, then the reset's release as the wake-up timer gives it: the cycle starts at
        // the third edge
        repeat (4) @(negedge CLK);
        EN = 1'b1;
        repeat (2) @(negedge CLK);
        // Start the activity dump here: OpenSTA's VCD reader takes no $dumpon, and it matches the cells' pins (depth 2), not nets
        if (activity) $dumpvars(2, dut);
        RST_N = 1'b1;
        @(posedge PD_N);

        // The active cycle, clock by clock
        for (int k = 0; k < T_DOWN; k++) begin
            phase = (k < T_TRIM) ? 1 : (k < T_SETTLE) ? 2 : (k < T_STEP) ? 3 :
                    (k < T_HOLD) ? 4 : (k < T_VOLT) ? 5 : 6;
            #1;
            if (k == 0)        begin check("wake", TRIMM, 1'b1); check("wake", PD_N, 1'b1); end
            if (k == T_SETTLE) begin check("settle", TRIMM, 1'b0); check("settle", HALF_LSB, 1'b1); end
            if (k == T_STEP)   check("step", STEP, 1'b1);
            if (k == T_HOLD)   begin check("hold", STEP, 1'b0); check("hold", B1C, 1'b1); end
            if (k == T_VOLT)   check("voltage", MUXV, 1'b1);
            if (k == T_SETTLE && TRIM !== 6'd31) begin
                $display("leakage_tb: error: trim code %0d, expected 31", TRIM);
                errors = errors + 1;
            end

            // Sample CLK high and CLK low
            if (k % STRIDE == STRIDE / 2) begin
                snapshot();
                @(negedge CLK);
                snapshot();
            end
            @(posedge CLK);
        end
        #1;
        check("end", PD_N, 1'b0);
        check("end", SLP, 1'b0);

        // SLP one clock later; the timer then takes VDDL down
        @(posedge CLK);
        #1;
        check("sleep request", SLP, 1'b1);

        if (errors != 0) $fatal(1, "leakage_tb: %0d errors", errors);
        if (activity)
            $display("leakage_tb: done, every net from the reset's release to SLP");
        else
            $display("leakage_tb: done, the active cycle sampled every %0d clocks", STRIDE);
        $finish;
    end

endmodule
