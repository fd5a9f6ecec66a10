`timescale 1ns/1ps
// cabimon_ctrl: cycle sequencer and 6-bit trim SAR of the cabimon cell monitor.
//
// One measurement cycle is 1.5 s = 49152 clocks of 32.768 kHz; cycles run back to back
// while EN is high. Phases (architecture.md, 'The cycle'; design review DR-4..DR-8, DR-11):
//   wake    150 ms  power up, trim mode (Iz x6, VZ = 0.6 V), inputs shorted, TRIM = 32
//   trim  6 x 60 ms SAR on TRIM[5:0], MSB first, half-LSB element on the side that lowers OUT
//   settle  120 ms  Iz back to 5 nA, HALF moved to the side that raises OUT (the residue is
//                   centred), both T nodes at VSS, both C on CELL;
//                   at its end the zero is read (READY, RESULT = 0), then T1 opens, then B1
//   step    100 ms  STEP on, C2 tracks; at its end T2 opens, then STEP off
//   hold    100 ms  B1 back on CELL: T2 - T1 = V1 - V2; READY, RESULT = 1 at its end
//   voltage  20 ms  unity follower, C2 against Cx: T2 = 0.35 VCELL; READY, RESULT = 2
//   sleep   rest    power-down; T nodes held at VSS
// Every output is a flop (no glitches into the level shifters). Opposing switches change
// one clock apart. RST_N low or EN low clears STEP and PD_N without any clock edge; the
// release of either is synchronised to CLK by two flops, and the FSM returns to sleep.
// All outputs are active high with safe level 0 (docs/blocks.md), except T1R and T2R,
// which are 1 in sleep and reset (T nodes held at VSS while the logic is alive).
module cabimon_ctrl (
    input  logic       CLK,     // 32.768 kHz
    input  logic       RST_N,   // power-on reset, active low, asynchronous
    input  logic       EN,      // run cycles back to back while high
    input  logic       CMP,     // comparator: 1 when OUT > VZ
    output logic       PD_N,    // bias, vref, amplifier on
    output logic       TRIMM,   // trim mode: Iz x6
    output logic       HALF,    // half-LSB trim element to TRIMP (raises OUT); 0: to TRIMN
    output logic [5:0] TRIM,    // trim DAC code, offset binary, 32 = mid
    output logic       EN2,     // Gm2 on and its output switch closed
    output logic       STEP,    // 5 uA step sink on CELL
    output logic       T1R,     // T1 reset switch to VSS closed
    output logic       T2R,     // T2 reset switch to VSS closed
    output logic       B1C,     // B1 switch to CELL closed
    output logic       B2C,     // B2 on CELL (0: on VSS)
    output logic       CX,      // Cx top plate on T2 (0: on VSS)
    output logic       MUXV,    // Gm1 INN from OUT (voltage path)
    output logic       CMPCK,   // comparator evaluates
    output logic       READY,   // result on OUT is valid
    output logic [1:0] RESULT   // 0 zero, 1 impedance, 2 voltage
);

    // ---- Phase lengths in clocks (32.768 kHz: 1 ms = 32.768 clocks) ----
    localparam int CYCLE_LEN  = 49152;  // 1.5 s
    localparam int WAKE_LEN   = 4915;   // 150 ms: bias, vref (Iz x6) and X settle from power-down (DR-4)
    localparam int BIT_LEN    = 1966;   // 60 ms per SAR bit: >= 6 tau of the loop (7.6 ms) (DR-4)
    localparam int NBITS      = 6;
    localparam int SETTLE_LEN = 3932;   // 120 ms: >= 6 tau after the last trim step and Iz's return (DR-6)
    localparam int STEP_LEN   = 3277;   // 100 ms step (100.006 ms)
    localparam int HOLD_LEN   = 3277;   // 100 ms: read at >= 8 large-signal tau
    localparam int VOLT_LEN   = 655;    // 20 ms: follower tau about 0.4 ms
    localparam int SLEEP_LEN  = CYCLE_LEN - (WAKE_LEN + NBITS*BIT_LEN + SETTLE_LEN
                                             + STEP_LEN + HOLD_LEN + VOLT_LEN);  // 21300
    localparam int RDY_LEN    = 66;     // READY pulse, 2 ms
    localparam int CK_LEN     = 4;      // CMPCK pulse, 122 us

    // Events, as the phase count at whose closing edge the change happens.
    // Trim bit slot: CMPCK rises ~2 ms before the slot's end, CMP is sampled at the
    // third edge of CMPCK high (91 us of evaluation), CMPCK falls at the next edge.
    localparam int CK_SET    = BIT_LEN - RDY_LEN - 1;   // 1899
    localparam int CK_SAMPLE = CK_SET + CK_LEN - 1;     // 1902
    localparam int CK_CLR    = CK_SET + CK_LEN;         // 1903
    // Read-out at the end of settle, hold and voltage: RESULT one clock before READY
    // rises, READY high RDY_LEN clocks, then the switches move one clock apart.
    localparam int RES_AT    = RDY_LEN + 5;             // counted back from the phase's end
    localparam int RDY_ON    = RDY_LEN + 4;
    localparam int RDY_OFF   = 4;

    // SAR polarity, the one line to flip if the whole-circuit run shows the opposite sign:
    // CMP = 1 (OUT > VZ) means offset plus trial trim is positive, so the code must go
    // down: the bit just tried is cleared when CMP equals CLEAR_ON_CMP, kept otherwise.
    localparam logic CLEAR_ON_CMP = 1'b1;

    typedef enum logic [2:0] {
        S_SLEEP, S_WAKE, S_TRIM, S_SETTLE, S_STEP, S_HOLD, S_VOLT, S_OFF
    } phase_t;

    // ---- Reset and run synchronisers: asynchronous assertion, release on CLK (2 flops) ----
    logic [1:0] rst_sync;
    logic       rst_n_i;    // internal reset, released two clocks after RST_N
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_n_i = rst_sync[1];

    logic       run_clr_n;  // raw: low while RST_N or EN is low
    logic [1:0] run_sync;
    logic       run;        // EN, synchronised; falls at once with EN or RST_N (DR-8)
    assign run_clr_n = RST_N & EN;
    always_ff @(posedge CLK or negedge run_clr_n)
        if (!run_clr_n) run_sync <= 2'b00;
        else            run_sync <= {run_sync[0], 1'b1};
    assign run = run_sync[1];

    // ---- Sequencer ----
    phase_t      phase;
    logic [15:0] cnt;       // clocks since the phase began
    logic [2:0]  bitk;      // SAR bit under trial
    logic        pd_q, step_q;

    always_ff @(posedge CLK or negedge rst_n_i) begin
        if (!rst_n_i) begin
            phase  <= S_SLEEP;
            cnt    <= 16'(SLEEP_LEN - 1);  // parked at the end of sleep: a cycle starts with EN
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
        end else if (!run && phase != S_SLEEP && phase != S_OFF) begin
            // EN fell mid-cycle (DR-8): everything off; T nodes to VSS before B leaves CELL.
            phase  <= S_OFF;
            cnt    <= 16'd0;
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
            cnt <= cnt + 16'd1;
            case (phase)
                S_SLEEP: begin
                    if (cnt >= 16'(SLEEP_LEN - 1)) begin
                        if (run) begin
                            phase  <= S_WAKE;
                            cnt    <= 16'd0;
                            pd_q   <= 1'b1;
                            TRIMM  <= 1'b1;       // trim at mid-range: VZ = 0.6 V (DR-4)
                            HALF   <= 1'b0;       // half-LSB lowers OUT during the search
                            TRIM   <= 6'b100000;  // mid code, also the first trial
                            EN2    <= 1'b1;
                            B1C    <= 1'b1;       // both C track the cell, T nodes at VSS
                            B2C    <= 1'b1;
                        end else begin
                            cnt <= cnt;           // EN low: stay in sleep
                        end
                    end
                end

                S_WAKE: begin
                    if (cnt == 16'(WAKE_LEN - 1)) begin
                        phase <= S_TRIM;
                        cnt   <= 16'd0;
                        bitk  <= 3'(NBITS - 1);
                        TRIM  <= 6'b100000;       // trial of bit 5
                    end
                end

                S_TRIM: begin
                    if (cnt == 16'(CK_SET))    CMPCK <= 1'b1;
                    if (cnt == 16'(CK_SAMPLE) && CMP == CLEAR_ON_CMP) TRIM[bitk] <= 1'b0;
                    if (cnt == 16'(CK_CLR))    CMPCK <= 1'b0;
                    if (cnt == 16'(BIT_LEN - 1)) begin
                        cnt <= 16'd0;
                        if (bitk == 3'd0) begin
                            phase <= S_SETTLE;
                            TRIMM <= 1'b0;        // Iz back to 5 nA: VZ = 0.1 V
                            // Move the half-LSB to TRIMP: the search left OUT within one LSB
                            // below VZ, so the residue lands within +-LSB/2.
                            HALF  <= 1'b1;
                        end else begin
                            bitk            <= bitk - 3'd1;
                            TRIM[bitk - 3'd1] <= 1'b1;  // next trial, decided bits kept
                        end
                    end
                end

                S_SETTLE: begin
                    // Zero read with T1R = T2R = 1 and both C on CELL (DR-6), then C1 samples V1.
                    if (cnt == 16'(SETTLE_LEN - RES_AT))  RESULT <= 2'd0;
                    if (cnt == 16'(SETTLE_LEN - RDY_ON))  READY  <= 1'b1;
                    if (cnt == 16'(SETTLE_LEN - RDY_OFF)) READY  <= 1'b0;
                    if (cnt == 16'(SETTLE_LEN - 3))       T1R    <= 1'b0;  // T1 opens first
                    if (cnt == 16'(SETTLE_LEN - 2))       B1C    <= 1'b0;  // then B1: C1 holds V1
                    if (cnt == 16'(SETTLE_LEN - 1)) begin
                        phase  <= S_STEP;
                        cnt    <= 16'd0;
                        step_q <= 1'b1;                                    // C2 tracks
                    end
                end

                S_STEP: begin
                    if (cnt == 16'(STEP_LEN - 2)) T2R <= 1'b0;             // T2 opens: C2 holds V2
                    if (cnt == 16'(STEP_LEN - 1)) begin
                        phase  <= S_HOLD;
                        cnt    <= 16'd0;
                        step_q <= 1'b0;                                    // one clock after T2R
                        B1C    <= 1'b1;                                    // T2 - T1 = V1 - V2
                    end
                end

                S_HOLD: begin
                    if (cnt == 16'(HOLD_LEN - RES_AT))  RESULT <= 2'd1;
                    if (cnt == 16'(HOLD_LEN - RDY_ON))  READY  <= 1'b1;
                    if (cnt == 16'(HOLD_LEN - RDY_OFF)) READY  <= 1'b0;
                    if (cnt == 16'(HOLD_LEN - 1)) begin
                        phase <= S_VOLT;
                        cnt   <= 16'd0;
                        EN2   <= 1'b0;                                     // Gm1 alone,
                        MUXV  <= 1'b1;                                     // a unity follower
                    end
                end

                S_VOLT: begin
                    // Break-before-make, one clock each (DR-11): T2 to VSS before B2 leaves CELL.
                    if (cnt == 16'd0) T2R <= 1'b1;
                    if (cnt == 16'd1) CX  <= 1'b1;                         // Cx on T2, discharged
                    if (cnt == 16'd2) B2C <= 1'b0;                         // C2 discharged to VSS
                    if (cnt == 16'd3) T2R <= 1'b0;
                    if (cnt == 16'd4) B2C <= 1'b1;                         // T2 = 0.35 VCELL
                    if (cnt == 16'(VOLT_LEN - RES_AT))  RESULT <= 2'd2;
                    if (cnt == 16'(VOLT_LEN - RDY_ON))  READY  <= 1'b1;
                    if (cnt == 16'(VOLT_LEN - RDY_OFF)) READY  <= 1'b0;
                    if (cnt == 16'(VOLT_LEN - 3))       CX     <= 1'b0;    // Cx back to VSS
                    if (cnt == 16'(VOLT_LEN - 2)) begin                    // T nodes to VSS
                        T1R <= 1'b1;
                        T2R <= 1'b1;
                    end
                    if (cnt == 16'(VOLT_LEN - 1)) begin                    // then B off CELL
                        phase <= S_SLEEP;
                        cnt   <= 16'd0;
                        pd_q  <= 1'b0;
                        HALF  <= 1'b0;
                        MUXV  <= 1'b0;
                        B1C   <= 1'b0;
                        B2C   <= 1'b0;
                    end
                end

                S_OFF: begin
                    // Second clock of an abort: B switches leave CELL after the T resets closed.
                    phase <= S_SLEEP;
                    cnt   <= 16'(SLEEP_LEN - 1);
                    B1C   <= 1'b0;
                    B2C   <= 1'b0;
                end

                default: begin
                    phase <= S_OFF;
                    cnt   <= 16'd0;
                end
            endcase
        end
    end

    // DR-8: STEP and PD_N fall with EN or RST_N through run's asynchronous clear, no clock needed.
    assign PD_N = pd_q & run;
    assign STEP = step_q & run;

endmodule
