`timescale 1ns/1ps
// tb_model: cabimon_ctrl driving the channel model, cycle by cycle

module tb_model;

    // 32.768 kHz
    localparam real CLK_HALF = 1.0e9 / 32768.0 / 2.0;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       EN = 1'b0;
    logic       CMP;
    logic       PD_N, TRIMM, HALF, EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV, CMPCK, READY;
    logic [5:0] TRIM;
    logic [1:0] RESULT;

    cabimon_ctrl ctrl (
        .CLK, .RST_N, .EN, .CMP, .PD_N, .TRIMM, .HALF, .TRIM, .EN2, .STEP, .T1R, .T2R,
        .B1C, .B2C, .CX, .MUXV, .CMPCK, .READY, .RESULT
    );

    cabimon_model channel (
        .PD_N, .TRIMM, .HALF, .TRIM, .EN2, .STEP, .T1R, .T2R, .B1C, .B2C, .CX, .MUXV,
        .CMPCK, .CMP
    );

    always #(CLK_HALF) CLK = ~CLK;

    // Run settings
    integer cycles = 1;
    real    cell_v = 2.4, cell_r = 5.0e3, cell_c = 1.0e-6, offset_mv = 0.0;
    integer seed = 1, noise = 1;
    string  sweep = "";    // "", "r" or "v": step cell_r or cell_v from cycle to cycle
    real    sweep_from, sweep_to;

    // Per cycle
    real v1, v2, out_zero, out_imp, out_volt;
    integer cycle_no = 0;

    // Sampled cell levels: V1 as T1 opens, V2 as T2 opens in the step phase
    always @(negedge T1R) v1 = channel.vcell;
    always @(negedge T2R) if (STEP) v2 = channel.vcell;

    // Readings: OUT at READY's fall, as the ADC samples it
    always @(negedge READY) begin
        case (RESULT)
            2'd0: out_zero = channel.out_v;
            2'd1: out_imp = channel.out_v;
            2'd2: begin
                out_volt = channel.out_v;
                $display("cycle %0d cell_v %.6f cell_r %.3f cell_c %.3e trim %0d drop_mv %.6f out_zero %.7f out_imp %.7f out_volt %.7f",
                         cycle_no, channel.cell_v, channel.cell_r, channel.cell_c, TRIM,
                         1.0e3 * (v1 - v2), out_zero, out_imp, out_volt);
                cycle_no++;
                if (cycle_no >= cycles) $finish;
                set_cell(cycle_no);
            end
            default: $fatal(1, "tb_model: RESULT %0d", RESULT);
        endcase
    end

    task automatic set_cell(input integer k);
        real value;
        if (sweep == "") return;
        value = (cycles > 1) ? sweep_from + (sweep_to - sweep_from) * k / (cycles - 1) : sweep_from;
        if (sweep == "r") channel.cell_r = value;
        else if (sweep == "v") channel.cell_v = value;
        else $fatal(1, "tb_model: +sweep=%s (want r or v)", sweep);
    endtask

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("cell_v=%f", cell_v));
        void'($value$plusargs("cell_r=%f", cell_r));
        void'($value$plusargs("cell_c=%f", cell_c));
        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise=%d", noise));
        if ($value$plusargs("sweep=%s", sweep)) begin
            if (!$value$plusargs("from=%f", sweep_from) || !$value$plusargs("to=%f", sweep_to))
                $fatal(1, "tb_model: +sweep needs +from= and +to=");
        end
        channel.cell_v = cell_v;
        channel.cell_r = cell_r;
        channel.cell_c = cell_c;
        channel.offset_mv = offset_mv;
        channel.seed = seed;
        channel.noise_on = (noise != 0);
        set_cell(0);

        // Reset, then cycles back to back
        #(100.0e3) RST_N = 1'b1;
        #(100.0e3) EN = 1'b1;
    end

    // Stop a run that never reads out
    initial begin
        #1;
        #(1.0e9 * 1.6 * (cycles + 1));
        $fatal(1, "tb_model: no reading after %0d cycles", cycle_no);
    end

endmodule
