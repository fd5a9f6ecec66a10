`timescale 1ns/1ps
// Reset test of cabimon_ctrl, inside the wake-up timer's model
module reset_unknowns;
    localparam realtime TCK = 1.0e9 / 32768.0;

    logic CLK = 1'bx, RST_N = 1'bx, EN = 1'bx, CMP = 1'bx;
    logic PD_N, TRIMM, HALF, EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV, CMPCK, READY;
    logic [5:0] TRIM;
    logic [1:0] RESULT;
    logic SLP, SLEEP, RSTL_N;

    cabimon_logic dut (.*);

    // Output bits, named
    localparam int NBITS = 24;
    string bit_name [NBITS] = '{"PD_N", "TRIMM", "HALF", "TRIM[5]", "TRIM[4]", "TRIM[3]",
                                "TRIM[2]", "TRIM[1]", "TRIM[0]", "EN2", "STEP", "T1R", "T2R",
                                "B1C", "B2C", "CX", "MUXV", "CMPCK", "READY", "RESULT[1]",
                                "RESULT[0]", "SLP", "SLEEP", "RSTL_N"};
    // The logic's own READY, RESULT and TRIM: the timer's clamps would hide an unknown
    logic [NBITS-1:0] outs;
    assign outs = {PD_N, TRIMM, HALF, dut.ctrl.TRIM, EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV,
                   CMPCK, dut.ctrl.READY, dut.ctrl.RESULT, SLP, SLEEP, RSTL_N};

    // Inputs stay unknown and the clock gives no edge before reset: a clocked X could set a
    // flop by X-optimism and hide its missing reset.

    // Bits seen unknown at any sample
    logic [NBITS-1:0] unknown = '0;

    task automatic sample(input string when);
        for (int i = 0; i < NBITS; i++)
            if (outs[NBITS-1-i] === 1'bx || outs[NBITS-1-i] === 1'bz) begin
                if (!unknown[NBITS-1-i])
                    $display("INFO %s unknown (%b) %s", bit_name[i], outs[NBITS-1-i], when);
                unknown[NBITS-1-i] = 1'b1;
            end
    endtask

    task automatic clocks(input int n);
        repeat (n) begin
            #(TCK/2) CLK = 1'b1;
            #(TCK/2) CLK = 1'b0;
        end
    endtask

    initial begin
        // Assert reset with every other input unknown
        #(3*TCK) RST_N = 1'b0;
        #1 sample("1 ns after RST_N fell, CLK unknown");

        // Clock on in reset, EN and CMP unknown
        clocks(4);
        sample("after 4 clocks in reset, EN and CMP unknown");

        // EN low and high, CMP known, still in reset
        EN = 1'b0; CMP = 1'b0;
        clocks(2);
        sample("in reset with EN low");
        EN = 1'b1;
        clocks(2);
        sample("in reset with EN high");

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end
endmodule
