* cabimon_ctrl_cosim: the logic of cabimon (rtl/cabimon_ctrl.sv) as a SPICE subcircuit, for
* decks that need the real sequencer (trim, cycle). The compiled Icarus model runs inside
* XSPICE d_cosim (simulation="ivlng"); build it first with `make rtl`. The sign-off tool
* replaces $ROOT below with the project root; a hand run substitutes it itself.
*
* Ports: VDDL VSS, the four inputs, then the outputs in the order of the module's ports
* (d_cosim maps bits by port order, a vector's MSB first: TRIM5..TRIM0, RES1 RES0, SLP).
* The deck sets `.param vddd` (the corner's VDDD); thresholds and output levels follow it.
* VDDL and VSS are here for the interface: the digital model draws no current from VDDL
* (its outputs are ideal sources behind 1 kohm), so no VDDL current is measured through it,
* and its outputs keep their levels while VDDL is off. RST_N is the wakeup's RSTL_N, which
* holds the logic in reset for as long as VDDL is off.
* One instance per deck: Icarus runs as one library inside ngspice.
* d_cosim costs a timepoint per clock edge and per output change; keep the saved nodes few.

.subckt cabimon_ctrl VDDL VSS CLK RST_N EN CMP PD_N TRIMM HALF TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 EN2 STEP T1R T2R B1C B2C CX MUXV CMPCK READY RES1 RES0 SLP

* Inputs, measured against VSS. One threshold at vddd/2 (in_low = in_high): a standard
* cell's switching point, and no unknown band, so a slow clock edge can never reach Icarus
* as 0 -> x -> 1, which Verilog counts as two rising edges.
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(CMP VSS)] [d_clk d_rst_n d_en d_cmp] ctrl_in
.model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1e-10 fall_delay=1e-10

* The logic: one module, timescale 1ns/1ps; delay is the clock-to-output of a kit flop.
actl [d_clk d_rst_n d_en d_cmp]
+ [d_pd_n d_trimm d_half d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_en2 d_step
+  d_t1r d_t2r d_b1c d_b2c d_cx d_muxv d_cmpck d_ready d_res1 d_res0 d_slp] ctrl_vvp
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cabimon_ctrl.vvp"]
+ delay=3e-10

* Outputs: 0 .. vddd against VSS, 0.2 ns edges (a kit inverter at 1.2 V with a few fF),
* each through 1 kohm, about a standard cell's output resistance, into its port.
aout [d_pd_n d_trimm d_half d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_en2 d_step
+  d_t1r d_t2r d_b1c d_b2c d_cx d_muxv d_cmpck d_ready d_res1 d_res0 d_slp]
+ [%vd(o_pd_n VSS) %vd(o_trimm VSS) %vd(o_half VSS) %vd(o_trim5 VSS) %vd(o_trim4 VSS)
+  %vd(o_trim3 VSS) %vd(o_trim2 VSS) %vd(o_trim1 VSS) %vd(o_trim0 VSS) %vd(o_en2 VSS)
+  %vd(o_step VSS) %vd(o_t1r VSS) %vd(o_t2r VSS) %vd(o_b1c VSS) %vd(o_b2c VSS) %vd(o_cx VSS)
+  %vd(o_muxv VSS) %vd(o_cmpck VSS) %vd(o_ready VSS) %vd(o_res1 VSS) %vd(o_res0 VSS)
+  %vd(o_slp VSS)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=2e-10 t_fall=2e-10

Rpd_n  o_pd_n  PD_N  1k
Rtrimm o_trimm TRIMM 1k
Rhalf  o_half  HALF  1k
Rtrim5 o_trim5 TRIM5 1k
Rtrim4 o_trim4 TRIM4 1k
Rtrim3 o_trim3 TRIM3 1k
Rtrim2 o_trim2 TRIM2 1k
Rtrim1 o_trim1 TRIM1 1k
Rtrim0 o_trim0 TRIM0 1k
Ren2   o_en2   EN2   1k
Rstep  o_step  STEP  1k
Rt1r   o_t1r   T1R   1k
Rt2r   o_t2r   T2R   1k
Rb1c   o_b1c   B1C   1k
Rb2c   o_b2c   B2C   1k
Rcx    o_cx    CX    1k
Rmuxv  o_muxv  MUXV  1k
Rcmpck o_cmpck CMPCK 1k
Rready o_ready READY 1k
Rres1  o_res1  RES1  1k
Rres0  o_res0  RES0  1k
Rslp   o_slp   SLP   1k
.ends cabimon_ctrl
