`timescale 1ns/1ps
// Cycle sequencer and trim SAR
module cabimon_ctrl (
    input  logic       CLK,     // 32.768 kHz
    input  logic       RST_N,   // reset, active low, asynchronous: low while VDDL is off
    input  logic       EN,      // run cycles back to back while high
    input  logic       CMP,     // comparator: 1 when OUT > VZ
    output logic       PD_N,    // bias, vref, amplifier on
    output logic       TRIMM,   // trim mode: Iz x6
    output logic       HALF,    // half-LSB trim element to TRIMP (raises OUT); 0: to TRIMN
    output logic [5:0] TRIM,    // trim DAC code, offset binary, 32 = mid
    output logic       EN2,     // Gm2 on and its output switch closed
    output logic       STEP,    // 5 uA step sink on CELL
    output logic       T1R,     // T1 reset switch closed (T1 to VR)
    output logic       T2R,     // T2 reset switch closed (to VR; to VSS while CX)
    output logic       B1C,     // B1 switch to CELL closed
    output logic       B2C,     // B2 on CELL (0: on VSS)
    output logic       CX,      // Cx top plate on T2 (0: on VR)
    output logic       MUXV,    // Gm1 INN from OUT (voltage path)
    output logic       CMPCK,   // comparator evaluates
    output logic       READY,   // result on OUT is valid
    output logic [1:0] RESULT,  // 0 zero, 1 impedance, 2 voltage
    output logic       SLP      // every bit in its sleep state: VDDL may go down
);

    // ---- Phase lengths in clocks ----
    // Wake, each trim bit and settle are 1.5 times their settling to 0.05 mV at ss_0C_2v9
    // (bench settle), counted to where each is read.
    localparam int WAKE_LEN   = 2785;   // 85 ms: bias, vref (Iz x6) and X settle
    localparam int BIT_LEN    = 1835;   // 56 ms: 54 ms to CMPCK, about 7 loop tau
    localparam int NBITS      = 6;
    localparam int SETTLE_LEN = 2654;   // 81 ms: Iz's return and the last trial, to READY
    localparam int STEP_LEN   = 3277;   // 100 ms
    localparam int HOLD_LEN   = 3277;   // 100 ms: >= 8 large-signal tau before the read
    localparam int VOLT_LEN   = 655;    // 20 ms: follower tau about 0.4 ms
    localparam int RDY_LEN    = 66;     // READY pulse, 2 ms
    localparam int CK_LEN     = 4;      // CMPCK pulse, 122 us

    // Phase counter, as wide as the longest phase needs
    function automatic int larger(input int a, input int b);
        return a > b ? a : b;
    endfunction
    localparam int LONGEST = larger(larger(larger(WAKE_LEN, BIT_LEN), larger(SETTLE_LEN, STEP_LEN)),
                                    larger(HOLD_LEN, VOLT_LEN));
    localparam int CNT_W   = $clog2(LONGEST);  // 12 bits for 3277
    typedef logic [CNT_W-1:0] count_t;

    // ---- Events, as the count at whose closing edge they happen ----
    // CMP is sampled at the third edge of CMPCK high, which gives the comparator 91 us to
    // evaluate, and CMPCK falls one edge later.
    localparam int CK_SET    = BIT_LEN - RDY_LEN - 1;   // 1768
    localparam int CK_SAMPLE = CK_SET + CK_LEN - 1;     // 1771
    localparam int CK_CLR    = CK_SET + CK_LEN;         // 1772
    // Read-outs, counted back from the phase's end
    localparam int RES_AT    = RDY_LEN + 5;             // RESULT one clock ahead of READY
    localparam int RDY_ON    = RDY_LEN + 4;
    localparam int RDY_OFF   = 4;

    // SAR polarity
    // CMP = 1 (OUT > VZ) means that the offset plus the trial is positive, so the bit just
    // tried is cleared when CMP equals CLEAR_ON_CMP and kept otherwise.
    localparam logic CLEAR_ON_CMP = 1'b1;

    // S_SLEEP waits for run after reset; S_DOWN holds every bit safe and raises SLP.
    typedef enum logic [3:0] {
        S_SLEEP, S_WAKE, S_TRIM, S_SETTLE, S_STEP, S_HOLD, S_VOLT, S_OFF, S_DOWN
    } phase_t;

    // ---- Reset and run synchronisers ----
    // Both assert asynchronously and release after two clock edges.
    logic [1:0] rst_sync;
    logic       rst_n_i;    // internal reset, released two clocks after RST_N
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_n_i = rst_sync[1];

    logic       run_clr_n;  // raw: low while RST_N or EN is low
    logic [1:0] run_sync;
    logic       run;        // EN, synchronised; falls at once with EN or RST_N
    assign run_clr_n = RST_N & EN;
    always_ff @(posedge CLK or negedge run_clr_n)
        if (!run_clr_n) run_sync <= 2'b00;
        else            run_sync <= {run_sync[0], 1'b1};
    assign run = run_sync[1];

    // ---- Sequencer ----
    phase_t      phase;
    count_t      cnt;       // clocks since the phase began
    logic [2:0]  bitk;      // SAR bit under trial
    logic        pd_q, step_q;

    // T1R and T2R are 1 in reset and sleep, unlike every other output, so the T nodes sit at
    // their reset level whenever the logic is alive.
    always_ff @(posedge CLK or negedge rst_n_i) begin
        if (!rst_n_i) begin
            phase  <= S_SLEEP;
            cnt    <= count_t'(0);
            bitk   <= 3'(NBITS - 1);
            pd_q   <= 1'b0;
            step_q <= 1'b0;
            TRIMM  <= 1'b0;
            HALF   <= 1'b0;
            TRIM   <= 6'd0;
            EN2    <= 1'b0;
            T1R    <= 1'b1;
            T2R    <= 1'b1;
            B1C    <= 1'b0;
            B2C    <= 1'b0;
            CX     <= 1'b0;
            MUXV   <= 1'b0;
            CMPCK  <= 1'b0;
            READY  <= 1'b0;
            RESULT <= 2'd0;
            SLP    <= 1'b0;
        end else if (!run && phase != S_SLEEP && phase != S_OFF && phase != S_DOWN) begin
            // Abort: everything off, T resets closed before B leaves CELL
            phase  <= S_OFF;
            cnt    <= count_t'(0);
            pd_q   <= 1'b0;
            step_q <= 1'b0;
            TRIMM  <= 1'b0;
            HALF   <= 1'b0;
            EN2    <= 1'b0;
            MUXV   <= 1'b0;
            CX     <= 1'b0;
            CMPCK  <= 1'b0;
            READY  <= 1'b0;
            T1R    <= 1'b1;
            T2R    <= 1'b1;
        end else begin
            cnt <= cnt + count_t'(1);
            case (phase)
                S_SLEEP: begin
                    cnt <= count_t'(0);
                    if (run) begin
                        phase  <= S_WAKE;
                        pd_q   <= 1'b1;
                        TRIMM  <= 1'b1;           // trim at mid-range: VZ = 0.6 V
                        HALF   <= 1'b0;           // half-LSB lowers OUT during the search
                        TRIM   <= 6'b100000;      // mid code, also the first trial
                        EN2    <= 1'b1;
                        B1C    <= 1'b1;           // both C track the cell, T nodes reset
                        B2C    <= 1'b1;
                    end
                end

                S_WAKE: begin
                    if (cnt == count_t'(WAKE_LEN - 1)) begin
                        phase <= S_TRIM;
                        cnt   <= count_t'(0);
                        bitk  <= 3'(NBITS - 1);
                        TRIM  <= 6'b100000;       // trial of bit 5
                    end
                end

                S_TRIM: begin
                    if (cnt == count_t'(CK_SET))    CMPCK <= 1'b1;
                    if (cnt == count_t'(CK_SAMPLE) && CMP == CLEAR_ON_CMP) TRIM[bitk] <= 1'b0;
                    if (cnt == count_t'(CK_CLR))    CMPCK <= 1'b0;
                    if (cnt == count_t'(BIT_LEN - 1)) begin
                        cnt <= count_t'(0);
                        if (bitk == 3'd0) begin
                            phase <= S_SETTLE;
                            TRIMM <= 1'b0;        // Iz back to 5 nA: VZ = 0.1 V
                            // Move the half-LSB to TRIMP. The search left OUT within one LSB
                            // below VZ, so the residue lands within +-LSB/2.
                            HALF  <= 1'b1;
                        end else begin
                            bitk            <= bitk - 3'd1;
                            TRIM[bitk - 3'd1] <= 1'b1;  // next trial, decided bits kept
                        end
                    end
                end

                S_SETTLE: begin
                    // Zero read, then C1 samples V1
                    if (cnt == count_t'(SETTLE_LEN - RES_AT))  RESULT <= 2'd0;
                    if (cnt == count_t'(SETTLE_LEN - RDY_ON))  READY  <= 1'b1;
                    if (cnt == count_t'(SETTLE_LEN - RDY_OFF)) READY  <= 1'b0;
                    if (cnt == count_t'(SETTLE_LEN - 3))       T1R    <= 1'b0;  // T1 opens first
                    if (cnt == count_t'(SETTLE_LEN - 2))       B1C    <= 1'b0;  // then B1: C1 holds V1
                    if (cnt == count_t'(SETTLE_LEN - 1)) begin
                        phase  <= S_STEP;
                        cnt    <= count_t'(0);
                        step_q <= 1'b1;                                    // C2 tracks
                    end
                end

                S_STEP: begin
                    if (cnt == count_t'(STEP_LEN - 2)) T2R <= 1'b0;        // T2 opens: C2 holds V2
                    if (cnt == count_t'(STEP_LEN - 1)) begin
                        phase  <= S_HOLD;
                        cnt    <= count_t'(0);
                        step_q <= 1'b0;                                    // one clock after T2R
                        B1C    <= 1'b1;                                    // T2 - T1 = V1 - V2
                    end
                end

                S_HOLD: begin
                    if (cnt == count_t'(HOLD_LEN - RES_AT))  RESULT <= 2'd1;
                    if (cnt == count_t'(HOLD_LEN - RDY_ON))  READY  <= 1'b1;
                    if (cnt == count_t'(HOLD_LEN - RDY_OFF)) READY  <= 1'b0;
                    if (cnt == count_t'(HOLD_LEN - 1)) begin
                        phase <= S_VOLT;
                        cnt   <= count_t'(0);
                        EN2   <= 1'b0;                                     // Gm1 alone,
                        MUXV  <= 1'b1;                                     // a unity follower
                    end
                end

                S_VOLT: begin
                    // Break-before-make, one clock a step: T2 to VSS before B2 leaves CELL
                    if (cnt == count_t'(0)) T2R <= 1'b1;
                    if (cnt == count_t'(1)) CX  <= 1'b1;                   // Cx on T2, discharged
                    if (cnt == count_t'(2)) B2C <= 1'b0;                   // C2 discharged to VSS
                    if (cnt == count_t'(3)) T2R <= 1'b0;
                    if (cnt == count_t'(4)) B2C <= 1'b1;                   // T2 = 0.35 VCELL
                    if (cnt == count_t'(VOLT_LEN - RES_AT))  RESULT <= 2'd2;
                    if (cnt == count_t'(VOLT_LEN - RDY_ON))  READY  <= 1'b1;
                    if (cnt == count_t'(VOLT_LEN - RDY_OFF)) READY  <= 1'b0;
                    if (cnt == count_t'(VOLT_LEN - 3))       CX     <= 1'b0;    // Cx back to VR
                    if (cnt == count_t'(VOLT_LEN - 2)) begin               // close the T resets
                        T1R <= 1'b1;
                        T2R <= 1'b1;
                    end
                    if (cnt == count_t'(VOLT_LEN - 1)) begin               // then take B off CELL
                        phase <= S_DOWN;
                        cnt   <= count_t'(0);
                        pd_q  <= 1'b0;
                        HALF  <= 1'b0;
                        MUXV  <= 1'b0;
                        B1C   <= 1'b0;
                        B2C   <= 1'b0;
                    end
                end

                S_OFF: begin
                    // Second clock of an abort: B switches off CELL
                    phase <= S_DOWN;
                    cnt   <= count_t'(0);
                    B1C   <= 1'b0;
                    B2C   <= 1'b0;
                end

                S_DOWN: begin
                    // Ask for sleep one clock after the last bit moved, and wait for reset
                    cnt <= count_t'(0);
                    SLP <= 1'b1;
                end

                default: begin
                    phase <= S_OFF;
                    cnt   <= count_t'(0);
                end
            endcase
        end
    end

    // ---- Fail-safe outputs ----
    // STEP and PD_N fall with EN or RST_N through run's asynchronous clear, so they need no
    // clock. Every other output is a flop, so nothing glitches into the level shifters.
    assign PD_N = pd_q & run;
    assign STEP = step_q & run;

endmodule
