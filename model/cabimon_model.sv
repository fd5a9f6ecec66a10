`timescale 1ns/1ps
// cabimon_model: real-number model of the analog channel

module cabimon_model (
    input  logic       PD_N,
    input  logic       TRIMM,
    input  logic       HALF,
    input  logic [5:0] TRIM,
    input  logic       EN2,
    input  logic       STEP,
    input  logic       T1R,
    input  logic       T2R,
    input  logic       B1C,
    input  logic       B2C,
    input  logic       CX,
    input  logic       MUXV,
    input  logic       CMPCK,
    output logic       CMP
);

    // Integration step, forward Euler: the loop's fastest time constant (voltage path, about
    // 0.4 ms) is 8 steps. 10 us steps gave the same readings to 7 digits at 5 times the run time.
    localparam real DT_MAX = 50.0e3;  // ns
    localparam real K_BOLTZMANN = 1.380649e-23;

    // Cell, set by a bench
    real cell_v = 2.4;    // source, V
    real cell_r = 5.0e3;  // series, ohm
    real cell_c = 1.0e-6; // across CELL, F

    // Bench knobs
    real    offset_mv = 0.0;  // added input offset of Gm1
    integer seed = 1;         // kT/C noise
    bit     noise_on = 1'b1;  // 0: no kT/C

    // Analog state, volts
    real vcell, b1, b2, t1, t2, x_v, out_v, fb_v, vz_v, vzt_v;
    real i1, i2;              // OTA output currents into X, A
    real t_last;              // ns

    // ---- Parameters ----
    localparam int NPAR = 26;
    string par_name [NPAR] = '{
        "gm1_ns", "gm2_ns", "isat1_na", "isat2_na", "gm1_offset_mv", "gm2_offset_mv",
        "cx_pf", "a_sf", "sf_v0_v", "x_max_v", "div_ratio",
        "k_sh", "floor_uv", "c_sh_pf", "c_volt_pf", "vr_v",
        "vz_v", "vzt_mv", "vz_trim_v", "vzt_trim_mv",
        "dac_lsb_mv", "dac_half_lsb", "dac_mid_mv",
        "cmp_offset_mv", "istep_ua", "temp_c"};
    real par [NPAR];
    bit  par_seen [NPAR];

    real gm1, gm2, isat1, isat2, off1, off2, cx, a_sf, sf_v0, x_max, div_ratio;
    real k_sh, floor_v, c_sh, c_t, c_volt, vr, vz_norm, vzt_norm, vz_trim, vzt_trim;
    real dac_lsb, dac_half, dac_mid, cmp_offset, istep, temp_k;

    function automatic bit is_number(input string s);
        int i = 0;
        int digits = 0;
        if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
        while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
        if (i < s.len() && s[i] == ".") begin
            i++;
            while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
            i++;
            digits = 0;
            if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
            while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == s.len();
    endfunction

    function automatic string strip_comment(input string s);
        for (int i = 0; i < s.len(); i++)
            if (s[i] == "#") return s.substr(0, i - 1);
        return s;
    endfunction

    task automatic read_params;
        string file, line, name, value, extra;
        int fd, count, found, line_no;
        real number;
        if (!$value$plusargs("model_params=%s", file))
            $fatal(1, "cabimon_model: no +model_params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "cabimon_model: cannot open %s", file);
        line_no = 0;
        while ($fgets(line, fd)) begin
            line_no++;
            line = strip_comment(line);
            name = "";
            value = "";
            extra = "";
            count = $sscanf(line, "%s %s %s", name, value, extra);
            if (count <= 0) continue;
            if (count != 2 || !is_number(value))
                $fatal(1, "cabimon_model: %s:%0d: garbled line (want 'name value'): %s", file, line_no, line);
            found = -1;
            for (int k = 0; k < NPAR; k++)
                if (par_name[k] == name) found = k;
            if (found < 0) $fatal(1, "cabimon_model: %s:%0d: unknown parameter %s", file, line_no, name);
            if (par_seen[found]) $fatal(1, "cabimon_model: %s:%0d: %s given twice", file, line_no, name);
            void'($sscanf(value, "%f", number));
            par[found] = number;
            par_seen[found] = 1'b1;
        end
        $fclose(fd);
        for (int k = 0; k < NPAR; k++)
            if (!par_seen[k]) $fatal(1, "cabimon_model: %s: parameter %s missing", file, par_name[k]);
    endtask

    function automatic real p(input string name);
        for (int k = 0; k < NPAR; k++)
            if (par_name[k] == name) return par[k];
        $fatal(1, "cabimon_model: no parameter %s", name);
        return 0.0;
    endfunction

    // ---- Noise: kT/C of a sample on C ----
    function automatic real ktc(input real c);
        real unit;
        if (!noise_on) return 0.0;
        unit = $dist_normal(seed, 0, 1000000) / 1.0e6;
        return unit * $sqrt(K_BOLTZMANN * temp_k / c);
    endfunction

    // ---- Trim DAC, referred to Gm1's input (V) ----
    function real trim_v();
        return 1.0e-3 * (dac_lsb * ($itor(TRIM) - 32.0 + dac_half * HALF) + dac_mid);
    endfunction

    // ---- Offset left at Gm1's input with the present code, mV ----
    function real residue_mv();
        return off1 + offset_mv + 1.0e3 * trim_v() - off2 * gm2 / gm1;
    endfunction

    // ---- One step of h ns with the present switches ----
    bit   started = 1'b0;
    logic q_pd, q_trimm, q_en2, q_step, q_b1c, q_b2c, q_muxv, q_t1r, q_t2r, q_cx;

    task integrate(input real h_ns);
        real h, iload, vinf, tau, vd1, vd2, b1_new, b2_new, inn1, k_now;
        h = h_ns * 1.0e-9;

        // Cell: source, series R, C; the step sinks istep
        iload = (q_step && q_pd) ? istep : 0.0;
        vinf = cell_v - cell_r * iload;
        tau = cell_r * cell_c;
        if (tau > 0.0) vcell = vinf + (vcell - vinf) * $exp(-h / tau);
        else vcell = vinf;

        // Bottom plates; a floating top plate follows by k
        b1_new = q_b1c ? vcell : b1;
        b2_new = q_b2c ? vcell : 0.0;
        if (q_t1r) t1 = vr;
        else t1 = t1 + k_sh * (b1_new - b1);
        k_now = q_cx ? c_sh / (c_sh + c_t + c_volt) : k_sh;
        if (q_t2r) t2 = q_cx ? 0.0 : vr;
        else t2 = t2 + k_now * (b2_new - b2);
        b1 = b1_new;
        b2 = b2_new;

        // Reference string
        vz_v = q_trimm ? vz_trim : vz_norm;
        vzt_v = q_trimm ? vzt_trim : vzt_norm;

        // Loop: C_X dX/dt = Gm1 (T2 - INN1) - Gm2 (FB - VZT)
        if (!q_pd) begin
            x_v = 0.0;
            i1 = 0.0;
            i2 = 0.0;
        end else begin
            inn1 = q_muxv ? out_v : t1;
            vd1 = t2 - inn1 + 1.0e-3 * (off1 + offset_mv) + trim_v();
            vd2 = fb_v - vzt_v + 1.0e-3 * off2;
            i1 = isat1 * $tanh(gm1 * vd1 / isat1);
            i2 = q_en2 ? isat2 * $tanh(gm2 * vd2 / isat2) : 0.0;
            x_v = x_v + h * (i1 - i2) / cx;
            if (x_v < 0.0) x_v = 0.0;
            if (x_v > x_max) x_v = x_max;
        end

        // Follower and divider
        out_v = a_sf * (x_v - sf_v0);
        if (out_v < 0.0 || !q_pd) out_v = 0.0;
        fb_v = div_ratio * out_v;
    endtask

    task advance();
        real span, h;

        // Start the cell at its source, as a bench set it before the first step
        if (!started) begin
            vcell = cell_v;
            started = ($realtime > 0.0);
        end

        span = $realtime - t_last;
        while (span > 0.0) begin
            // Take a powered-down span in one step: the cell's update is exact
            h = (span > DT_MAX && q_pd) ? DT_MAX : span;
            integrate(h);
            span = span - h;
        end
        t_last = $realtime;
    endtask

    // ---- Set-up ----
    initial begin
        read_params();
        gm1 = 1.0e-9 * p("gm1_ns");
        gm2 = 1.0e-9 * p("gm2_ns");
        isat1 = 1.0e-9 * p("isat1_na");
        isat2 = 1.0e-9 * p("isat2_na");
        off1 = p("gm1_offset_mv");
        off2 = p("gm2_offset_mv");
        cx = 1.0e-12 * p("cx_pf");
        a_sf = p("a_sf");
        sf_v0 = p("sf_v0_v");
        x_max = p("x_max_v");
        div_ratio = p("div_ratio");
        k_sh = p("k_sh");
        floor_v = 1.0e-6 * p("floor_uv");
        c_sh = 1.0e-12 * p("c_sh_pf");
        c_t = c_sh * (1.0 / k_sh - 1.0);
        c_volt = 1.0e-12 * p("c_volt_pf");
        vr = p("vr_v");
        vz_norm = p("vz_v");
        vzt_norm = 1.0e-3 * p("vzt_mv");
        vz_trim = p("vz_trim_v");
        vzt_trim = 1.0e-3 * p("vzt_trim_mv");
        dac_lsb = p("dac_lsb_mv");
        dac_half = p("dac_half_lsb");
        dac_mid = p("dac_mid_mv");
        cmp_offset = 1.0e-3 * p("cmp_offset_mv");
        istep = 1.0e-6 * p("istep_ua");
        temp_k = p("temp_c") + 273.15;
        if (gm1 <= 0.0 || gm2 <= 0.0 || isat1 <= 0.0 || isat2 <= 0.0 || cx <= 0.0 || a_sf <= 0.0
            || div_ratio <= 0.0 || k_sh <= 0.0 || k_sh > 1.0 || c_sh <= 0.0)
            $fatal(1, "cabimon_model: a parameter that must be positive is not");

        // Start powered down, cell settled
        t_last = 0.0;
        vcell = cell_v;
        b1 = 0.0;
        b2 = 0.0;
        t1 = vr;
        t2 = vr;
        x_v = 0.0;
        out_v = 0.0;
        fb_v = 0.0;
        CMP = 1'b0;
        {q_pd, q_trimm, q_en2, q_step, q_b1c, q_b2c, q_muxv, q_t1r, q_t2r, q_cx} = '0;
        q_t1r = 1'b1;
        q_t2r = 1'b1;
    end

    // ---- Time base ----
    always #(DT_MAX) if (q_pd) advance();

    // ---- Switch events: integrate up to the edge with the old switches, then apply ----
    always @(PD_N or TRIMM or HALF or TRIM or EN2 or STEP or T1R or T2R or B1C or B2C or CX or MUXV) begin
        advance();

        // kT/C: a top plate that opens samples the noise of its node
        if (q_t1r && T1R !== 1'b1) t1 = t1 + ktc(c_sh + c_t);
        if (q_t2r && T2R !== 1'b1) t2 = t2 + ktc(CX === 1'b1 ? c_sh + c_t + c_volt : c_sh + c_t);

        // The resets' pedestals and leakage: T2 - T1 at zero drop, taken where T2 opens
        if (q_t2r && T2R !== 1'b1 && CX !== 1'b1) t2 = t2 + floor_v;

        // Cx onto a floating T2: charge shared with Cx at VR
        if (!q_cx && CX === 1'b1 && T2R !== 1'b1)
            t2 = ((c_sh + c_t) * t2 + c_volt * vr) / (c_sh + c_t + c_volt);

        q_pd = (PD_N === 1'b1);
        q_trimm = (TRIMM === 1'b1);
        q_en2 = (EN2 === 1'b1);
        q_step = (STEP === 1'b1);
        q_b1c = (B1C === 1'b1);
        q_b2c = (B2C === 1'b1);
        q_muxv = (MUXV === 1'b1);
        q_t1r = (T1R !== 1'b0);
        q_t2r = (T2R !== 1'b0);
        q_cx = (CX === 1'b1);

        // Apply the new state at once (zero-length step)
        integrate(0.0);
    end

    // ---- Comparator: decides on CMPCK's rise, resets low with it ----
    always @(posedge CMPCK) begin
        advance();
        CMP <= (out_v - vz_v - cmp_offset > 0.0);
    end
    always @(negedge CMPCK) CMP <= 1'b0;

endmodule
