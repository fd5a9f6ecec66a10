`timescale 1ns/1ps
// tb_model: cabimon_ctrl and its wake-up timer driving the channel model, cycle by cycle

module tb_model;

    // 32.768 kHz
    localparam real CLK_HALF = 1.0e9 / 32768.0 / 2.0;
    localparam int MAX_CYCLES = 100000;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       EN = 1'b0;
    logic       CMP;
    logic       PD_N, TRIMM, HALF, EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV, CMPCK, READY;
    logic [5:0] TRIM;
    logic [1:0] RESULT;
    logic       SLP, SLEEP, RSTL_N;

    cabimon_logic ctrl (
        .CLK, .RST_N, .EN, .CMP, .PD_N, .TRIMM, .HALF, .TRIM, .EN2, .STEP, .T1R, .T2R,
        .B1C, .B2C, .CX, .MUXV, .CMPCK, .READY, .RESULT, .SLP, .SLEEP, .RSTL_N
    );

    cabimon_model channel (
        .PD_N, .TRIMM, .HALF, .TRIM, .EN2, .STEP, .T1R, .T2R, .B1C, .B2C, .CX, .MUXV,
        .CMPCK, .CMP
    );

    always #(CLK_HALF) CLK = ~CLK;

    // Cycle settings: one line a cycle, 'cell_v cell_r cell_c offset_mv'
    real    set_v [MAX_CYCLES], set_r [MAX_CYCLES], set_c [MAX_CYCLES], set_offset [MAX_CYCLES];
    integer cycles = 0;
    integer seed = 1, noise = 1;

    // Per cycle
    real v1, v2, residue_mv, out_zero, out_imp;
    integer cycle_no = 0;

    task automatic read_cycles(input string file);
        int fd, count, line_no;
        string line, extra;
        real v, r, c, offset;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "tb_model: cannot open %s", file);
        line_no = 0;
        while ($fgets(line, fd)) begin
            line_no++;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            extra = "";
            count = $sscanf(line, "%f %f %f %f %s", v, r, c, offset, extra);
            if (count != 4 || cycles >= MAX_CYCLES)
                $fatal(1, "tb_model: %s:%0d: want 'cell_v cell_r cell_c offset_mv': %s", file, line_no, line);
            set_v[cycles] = v;
            set_r[cycles] = r;
            set_c[cycles] = c;
            set_offset[cycles] = offset;
            cycles++;
        end
        $fclose(fd);
        if (cycles == 0) $fatal(1, "tb_model: %s holds no cycle", file);
    endtask

    task automatic set_cycle(input integer k);
        channel.cell_v = set_v[k];
        channel.cell_r = set_r[k];
        channel.cell_c = set_c[k];
        channel.offset_mv = set_offset[k];
    endtask

    // Sampled cell levels: V1 as T1 opens, V2 as T2 opens in the step phase
    always @(negedge T1R) v1 = channel.vcell;
    always @(negedge T2R) if (STEP) v2 = channel.vcell;

    // Readings: OUT at READY's fall, as the ADC samples it
    always @(negedge READY) begin
        case (RESULT)
            2'd0: begin
                out_zero = channel.out_v;
                residue_mv = channel.residue_mv();
            end
            2'd1: out_imp = channel.out_v;
            2'd2: begin
                $display("cycle %0d cell_v %.6f cell_r %.3f cell_c %.4e offset_mv %.5f trim %0d drop_mv %.6f residue_mv %.6f out_zero %.7f out_imp %.7f out_volt %.7f",
                         cycle_no, channel.cell_v, channel.cell_r, channel.cell_c, channel.offset_mv,
                         TRIM, 1.0e3 * (v1 - v2), residue_mv, out_zero, out_imp, channel.out_v);
                cycle_no++;
                if (cycle_no >= cycles) $finish;
                set_cycle(cycle_no);
            end
            default: $fatal(1, "tb_model: RESULT %0d", RESULT);
        endcase
    end

    initial begin
        string file;
        if (!$value$plusargs("cycles_file=%s", file)) $fatal(1, "tb_model: no +cycles_file=FILE");
        read_cycles(file);
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise=%d", noise));
        channel.seed = seed;
        channel.noise_on = (noise != 0);
        set_cycle(0);

        // Reset, then cycles back to back
        #(100.0e3) RST_N = 1'b1;
        #(100.0e3) EN = 1'b1;
    end

    // Stop a run that stops reading out
    initial begin
        #1;
        #(1.0e9 * 1.6 * (cycles + 1));
        $fatal(1, "tb_model: %0d readings of %0d", cycle_no, cycles);
    end

endmodule
