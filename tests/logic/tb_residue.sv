`timescale 1ns/1ps
// tb_residue: offset left after the trim, with a stand-in amplifier and DAC.
// The stand-in sums the amplifier's offset and the DAC's differential current, in DAC
// units Iu referred to the input: OUT - VZ ~ off + (2 TRIM - 63) + (HALF ? +0.5 : -0.5),
// as cells/trimdac.spice steers them (HALF = 1 puts the half unit into TRIMP, which
// raises OUT). The comparator answers OUT > VZ while CMPCK is high. One LSB is 2 Iu, so
// the residue at the zero's reading must lie within +-1 Iu (+-LSB/2) for every offset
// inside the range. Offsets step across +-61 Iu at odd fractions of a unit.
module tb_residue;
    `include "check.svh"

    logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b0;
    logic CMP;
    logic PD_N, TRIMM, HALF, EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV, CMPCK, READY;
    logic [5:0] TRIM;
    logic [1:0] RESULT;
    logic SLP, SLEEP, RSTL_N;

    cabimon_logic dut (.*);

    always begin
        #(TCK/2) CLK = 1'b1;
        #(TCK/2) CLK = 1'b0;
    end

    // ---- stand-in amplifier, DAC and comparator ----
    real off_iu = 0.0;
    function automatic real residue_iu();
        return off_iu + (2.0 * real'(TRIM) - 63.0) + (HALF ? 0.5 : -0.5);
    endfunction
    always @(CMPCK or TRIM or HALF or off_iu) CMP = CMPCK ? (residue_iu() > 0.0) : 1'bx;

    // ---- offsets to try ----
    localparam int NOFF = 9;
    real offs [NOFF] = '{-61.3, -40.7, -17.9, -3.3, -0.3, 0.7, 12.1, 33.9, 60.6};

    int n_in = 0, n_bad = 0, n_read = 0;
    real worst = 0.0;
    string msg = "";
    int k = 0;

    // Take the residue when the zero is read (READY with RESULT = zero).
    always @(posedge READY) if (RESULT == 2'd0) begin
        real r;
        r = residue_iu();
        n_read++;
        $display("INFO offset %0.1f Iu: trim code %0d, HALF %b, residue %0.2f Iu", off_iu, TRIM,
                 HALF, r);
        if (r > 1.0 || r < -1.0) begin
            n_bad++;
            msg = {msg, $sformatf(" offset %0.1f: residue %0.2f;", off_iu, r)};
        end
        if ((r < 0 ? -r : r) > (worst < 0 ? -worst : worst)) worst = r;
    end

    initial begin
        EN = 1'b1;
        #(3.3*TCK) RST_N = 1'b1;
        for (k = 0; k < NOFF; k++) begin
            off_iu = offs[k];
            @(posedge READY);              // the zero of this cycle
            wait (!PD_N);                  // end of the cycle's active part
            #(10.0*TCK);
        end
        check(n_read == NOFF, "tb_residue.zero_read_every_cycle",
              $sformatf("%0d of %0d", n_read, NOFF));
        check(n_bad == 0, "tb_residue.residue_within_half_lsb",
              $sformatf("%0d outside +-1 Iu:%s", n_bad, msg));
        $display("INFO worst residue %0.2f Iu (+-1 Iu is +-LSB/2)", worst);
        finish_bench();
    end
endmodule
