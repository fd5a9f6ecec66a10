v {xschem version=3.4.7 file_version=1.2
* cabimon top level
}
G {}
K {}
V {}
S {}
E {}
T {cabimon: battery state-of-charge monitor, top level} -2060 -520 0 0 0.8 0.8 {}
T {logic (VDDL, switched rail)} -1900 -120 0 0 0.5 0.5 {}
T {always-on wake-up (VDDD)} -1900 620 0 0 0.5 0.5 {}
T {level shifters to VDD (the logic's reset level while VGOOD is low)} -1420 -300 0 0 0.5 0.5 {}
T {control bus, VDDL level} -1590 1840 0 0 0.35 0.35 {}
T {bias and reset level} -140 -500 0 0 0.5 0.5 {}
T {sample and hold, step} -320 -100 0 0 0.5 0.5 {}
T {Gm-C amplifier, divider, comparator} 700 -120 0 0 0.5 0.5 {}
T {zero reference, trim DAC} 60 260 0 0 0.5 0.5 {}
C {iopin.sym} -2060 -300 2 0 {name=p0 lab=VDD}
C {iopin.sym} -2060 -260 2 0 {name=p1 lab=VSS}
C {iopin.sym} -2060 -220 2 0 {name=p2 lab=VDDD}
C {iopin.sym} -200 60 2 0 {name=p3 lab=CELL}
C {iopin.sym} -140 -380 2 0 {name=p4 lab=IBIAS}
C {ipin.sym} -2060 20 0 0 {name=p5 lab=CLK}
C {ipin.sym} -2060 40 0 0 {name=p6 lab=RST_N}
C {ipin.sym} -2060 60 0 0 {name=p7 lab=EN}
C {opin.sym} 1200 20 0 0 {name=p8 lab=OUT}
C {opin.sym} -920 1500 0 0 {name=p9 lab=IREF_EN}
C {opin.sym} -1700 380 0 0 {name=p10 lab=READY}
C {opin.sym} -1700 400 0 0 {name=p11 lab=RES1}
C {opin.sym} -1700 420 0 0 {name=p12 lab=RES0}
C {opin.sym} -1700 520 0 0 {name=p13 lab=TRIM5}
C {opin.sym} -1700 540 0 0 {name=p14 lab=TRIM4}
C {opin.sym} -1700 560 0 0 {name=p15 lab=TRIM3}
C {opin.sym} -1700 580 0 0 {name=p16 lab=TRIM2}
C {opin.sym} -1700 600 0 0 {name=p17 lab=TRIM1}
C {opin.sym} -1700 620 0 0 {name=p18 lab=TRIM0}
C {cabimon_ctrl.sym} -1900 0 0 0 {name=xctrl}
N -2060 20 -1920 20 {lab=CLK}
C {lab_pin.sym} -1920 40 0 0 {name=l_ctrl_rstl_n lab=RSTL_N}
N -2060 60 -1920 60 {lab=EN}
N -1920 80 -1980 80 {lab=l_cmp}
C {lab_pin.sym} -1980 80 0 0 {name=l_ctrl_cmp lab=l_cmp}
C {lab_pin.sym} -1840 -20 1 0 {name=l_ctrl_vddl lab=VDDL}
C {lab_pin.sym} -1840 480 3 0 {name=l_ctrl_vss lab=VSS}
C {lab_pin.sym} -1760 440 2 0 {name=l_ctrl_slp lab=SLP}
N -1760 380 -1700 380 {lab=READY}
N -1760 400 -1700 400 {lab=RES1}
N -1760 420 -1700 420 {lab=RES0}
C {bias.sym} 0 -400 0 0 {name=xbias}
N -140 -380 -20 -380 {lab=IBIAS}
C {lab_pin.sym} -20 -360 0 0 {name=l_bias_pdn lab=pdn}
C {lab_pin.sym} 140 -380 2 0 {name=l_bias_vbn lab=VBN}
C {lab_pin.sym} 140 -360 2 0 {name=l_bias_vbnc lab=VBNC}
C {lab_pin.sym} 140 -340 2 0 {name=l_bias_vbp lab=VBP}
C {lab_pin.sym} 140 -320 2 0 {name=l_bias_vbpc lab=VBPC}
C {lab_pin.sym} 60 -420 1 0 {name=l_bias_vdd lab=VDD}
C {lab_pin.sym} 60 -280 3 0 {name=l_bias_vss lab=VSS}
C {vref.sym} 300 300 0 0 {name=xvref}
C {lab_pin.sym} 280 320 0 0 {name=l_vref_pdn lab=pdn}
C {lab_pin.sym} 280 340 0 0 {name=l_vref_trimm lab=trimm}
C {lab_pin.sym} 440 320 2 0 {name=l_vref_vz lab=VZ}
C {lab_pin.sym} 440 340 2 0 {name=l_vref_vzt lab=VZT}
C {lab_pin.sym} 280 360 0 0 {name=l_vref_vbn lab=VBN}
C {lab_pin.sym} 280 380 0 0 {name=l_vref_vbnc lab=VBNC}
C {lab_pin.sym} 280 400 0 0 {name=l_vref_vbp lab=VBP}
C {lab_pin.sym} 280 420 0 0 {name=l_vref_vbpc lab=VBPC}
C {lab_pin.sym} 360 280 1 0 {name=l_vref_vdd lab=VDD}
C {lab_pin.sym} 360 460 3 0 {name=l_vref_vss lab=VSS}
C {stepgen.sym} -300 120 0 0 {name=xstep}
N -160 140 -100 140 {lab=CELL}
N -100 140 -100 60 {lab=CELL}
N -200 60 -100 60 {lab=CELL}
N -100 60 80 60 {lab=CELL}
C {lab_pin.sym} -320 140 0 0 {name=l_step_step lab=step}
C {lab_pin.sym} -320 160 0 0 {name=l_step_pdn lab=pdn}
C {lab_pin.sym} -320 180 0 0 {name=l_step_vbn lab=VBN}
C {lab_pin.sym} -320 200 0 0 {name=l_step_vbnc lab=VBNC}
C {lab_pin.sym} -240 100 1 0 {name=l_step_vdd lab=VDD}
C {lab_pin.sym} -240 240 3 0 {name=l_step_vss lab=VSS}
C {vrst.sym} 300 -400 0 0 {name=xvr}
C {lab_pin.sym} 280 -380 0 0 {name=l_vr_vbn lab=VBN}
C {lab_pin.sym} 280 -360 0 0 {name=l_vr_vbnc lab=VBNC}
C {lab_pin.sym} 440 -380 2 0 {name=l_vr_vr lab=VR}
C {lab_pin.sym} 360 -420 1 0 {name=l_vr_vdd lab=VDD}
C {lab_pin.sym} 360 -320 3 0 {name=l_vr_vss lab=VSS}
C {sh.sym} 100 40 0 0 {name=xsh}
C {lab_pin.sym} 80 80 0 0 {name=l_sh_t1r lab=t1r}
C {lab_pin.sym} 80 100 0 0 {name=l_sh_t2r lab=t2r}
C {lab_pin.sym} 80 120 0 0 {name=l_sh_b1c lab=b1c}
C {lab_pin.sym} 80 140 0 0 {name=l_sh_b2c lab=b2c}
C {lab_pin.sym} 80 160 0 0 {name=l_sh_cx lab=cx}
C {lab_pin.sym} 80 180 0 0 {name=l_sh_vr lab=VR}
C {lab_pin.sym} 160 20 1 0 {name=l_sh_vdd lab=VDD}
C {lab_pin.sym} 160 220 3 0 {name=l_sh_vss lab=VSS}
N 240 60 300 60 {lab=T1}
N 300 60 300 -100 {lab=T1}
N 300 -100 300 -180 {lab=T1}
N 300 -180 380 -180 {lab=T1}
N 240 80 320 80 {lab=T2}
N 320 80 320 20 {lab=T2}
N 320 20 680 20 {lab=T2}
C {mux.sym} 400 -200 0 0 {name=xmux}
C {lab_pin.sym} 380 -160 0 0 {name=l_mux_out lab=OUT}
C {lab_pin.sym} 380 -140 0 0 {name=l_mux_muxv lab=muxv}
C {lab_pin.sym} 380 -120 0 0 {name=l_mux_vr lab=VR}
C {lab_pin.sym} 460 -220 1 0 {name=l_mux_vdd lab=VDD}
C {lab_pin.sym} 460 -80 3 0 {name=l_mux_vss lab=VSS}
N 540 -180 620 -180 {lab=INN1}
N 620 -180 620 40 {lab=INN1}
N 620 40 680 40 {lab=INN1}
C {gmc_core.sym} 700 0 0 0 {name=xgm}
C {lab_pin.sym} 680 60 0 0 {name=l_gm_vzt lab=VZT}
C {lab_pin.sym} 680 80 0 0 {name=l_gm_fb lab=FB}
C {lab_pin.sym} 680 140 0 0 {name=l_gm_en2 lab=en2}
C {lab_pin.sym} 680 160 0 0 {name=l_gm_pdn lab=pdn}
C {lab_pin.sym} 680 180 0 0 {name=l_gm_vbn lab=VBN}
C {lab_pin.sym} 680 200 0 0 {name=l_gm_vbnc lab=VBNC}
C {lab_pin.sym} 680 220 0 0 {name=l_gm_vbp lab=VBP}
C {lab_pin.sym} 680 240 0 0 {name=l_gm_vbpc lab=VBPC}
C {lab_pin.sym} 760 -20 1 0 {name=l_gm_vdd lab=VDD}
C {lab_pin.sym} 760 280 3 0 {name=l_gm_vss lab=VSS}
N 840 20 880 20 {lab=OUT}
N 880 20 900 20 {lab=OUT}
N 900 20 1200 20 {lab=OUT}
N 900 20 900 120 {lab=OUT}
N 900 120 940 120 {lab=OUT}
N 880 20 880 320 {lab=OUT}
N 880 320 980 320 {lab=OUT}
C {divider.sym} 960 100 0 0 {name=xdiv}
C {lab_pin.sym} 1100 120 2 0 {name=l_div_fb lab=FB}
C {lab_pin.sym} 1020 160 3 0 {name=l_div_vss lab=VSS}
C {trimdac.sym} 400 560 0 0 {name=xdac}
C {lab_pin.sym} 380 580 0 0 {name=l_dac_tr5 lab=tr5}
C {lab_pin.sym} 380 600 0 0 {name=l_dac_tr4 lab=tr4}
C {lab_pin.sym} 380 620 0 0 {name=l_dac_tr3 lab=tr3}
C {lab_pin.sym} 380 640 0 0 {name=l_dac_tr2 lab=tr2}
C {lab_pin.sym} 380 660 0 0 {name=l_dac_tr1 lab=tr1}
C {lab_pin.sym} 380 680 0 0 {name=l_dac_tr0 lab=tr0}
C {lab_pin.sym} 380 700 0 0 {name=l_dac_half lab=half}
C {lab_pin.sym} 380 720 0 0 {name=l_dac_pdn lab=pdn}
C {lab_pin.sym} 380 740 0 0 {name=l_dac_vbn lab=VBN}
C {lab_pin.sym} 380 760 0 0 {name=l_dac_vbnc lab=VBNC}
C {lab_pin.sym} 380 780 0 0 {name=l_dac_vbp lab=VBP}
C {lab_pin.sym} 380 800 0 0 {name=l_dac_vbpc lab=VBPC}
C {lab_pin.sym} 460 540 1 0 {name=l_dac_vdd lab=VDD}
C {lab_pin.sym} 460 840 3 0 {name=l_dac_vss lab=VSS}
N 540 580 580 580 {lab=TRIMP}
N 580 580 580 100 {lab=TRIMP}
N 580 100 680 100 {lab=TRIMP}
N 540 600 600 600 {lab=TRIMN}
N 600 600 600 120 {lab=TRIMN}
N 600 120 680 120 {lab=TRIMN}
C {comparator.sym} 1000 300 0 0 {name=xcmp}
C {lab_pin.sym} 980 340 0 0 {name=l_cmp_vz lab=VZ}
C {lab_pin.sym} 980 360 0 0 {name=l_cmp_ck lab=cmpck}
C {lab_pin.sym} 1140 320 2 0 {name=l_cmp_q lab=l_cmp}
C {lab_pin.sym} 1060 280 1 0 {name=l_cmp_vdd lab=VDD}
C {lab_pin.sym} 1080 280 1 0 {name=l_cmp_vddl lab=VDDL}
C {lab_pin.sym} 1060 400 3 0 {name=l_cmp_vss lab=VSS}
C {vgood.sym} -1400 -200 0 0 {name=xvg}
C {lab_pin.sym} -1260 -180 2 0 {name=l_vg_vgood lab=VGOOD}
C {lab_pin.sym} -1340 -220 1 0 {name=l_vg_vdd lab=VDD}
C {lab_pin.sym} -1320 -220 1 0 {name=l_vg_vddl lab=VDDL}
C {lab_pin.sym} -1340 -140 3 0 {name=l_vg_vss lab=VSS}
C {lab_wire.sym} 300 -100 0 0 {name=l_t1 lab=T1}
C {lab_wire.sym} 320 20 0 0 {name=l_t2 lab=T2}
C {lab_wire.sym} 620 -180 0 0 {name=l_inn1 lab=INN1}
C {lab_wire.sym} 580 580 0 0 {name=l_trimp lab=TRIMP}
C {lab_wire.sym} 600 600 0 0 {name=l_trimn lab=TRIMN}
N -1760 20 -1680 20 {lab=l_pdn}
N -1680 20 -1610 20 {lab=l_pdn}
C {lab_wire.sym} -1680 20 0 0 {name=lw_1 lab=l_pdn}
C {bus_connect_nolab.sym} -1600 30 0 1 {name=rl_1}
N -1760 40 -1680 40 {lab=l_trimm}
N -1680 40 -1610 40 {lab=l_trimm}
C {lab_wire.sym} -1680 40 0 0 {name=lw_2 lab=l_trimm}
C {bus_connect_nolab.sym} -1600 50 0 1 {name=rl_2}
N -1760 60 -1680 60 {lab=l_half}
N -1680 60 -1610 60 {lab=l_half}
C {lab_wire.sym} -1680 60 0 0 {name=lw_3 lab=l_half}
C {bus_connect_nolab.sym} -1600 70 0 1 {name=rl_3}
N -1760 80 -1680 80 {lab=TRIM5}
N -1680 80 -1610 80 {lab=TRIM5}
C {lab_wire.sym} -1680 80 0 0 {name=lw_4 lab=TRIM5}
C {bus_connect_nolab.sym} -1600 90 0 1 {name=rl_4}
N -1760 100 -1680 100 {lab=TRIM4}
N -1680 100 -1610 100 {lab=TRIM4}
C {lab_wire.sym} -1680 100 0 0 {name=lw_5 lab=TRIM4}
C {bus_connect_nolab.sym} -1600 110 0 1 {name=rl_5}
N -1760 120 -1680 120 {lab=TRIM3}
N -1680 120 -1610 120 {lab=TRIM3}
C {lab_wire.sym} -1680 120 0 0 {name=lw_6 lab=TRIM3}
C {bus_connect_nolab.sym} -1600 130 0 1 {name=rl_6}
N -1760 140 -1680 140 {lab=TRIM2}
N -1680 140 -1610 140 {lab=TRIM2}
C {lab_wire.sym} -1680 140 0 0 {name=lw_7 lab=TRIM2}
C {bus_connect_nolab.sym} -1600 150 0 1 {name=rl_7}
N -1760 160 -1680 160 {lab=TRIM1}
N -1680 160 -1610 160 {lab=TRIM1}
C {lab_wire.sym} -1680 160 0 0 {name=lw_8 lab=TRIM1}
C {bus_connect_nolab.sym} -1600 170 0 1 {name=rl_8}
N -1760 180 -1680 180 {lab=TRIM0}
N -1680 180 -1610 180 {lab=TRIM0}
C {lab_wire.sym} -1680 180 0 0 {name=lw_9 lab=TRIM0}
C {bus_connect_nolab.sym} -1600 190 0 1 {name=rl_9}
N -1760 200 -1680 200 {lab=l_en2}
N -1680 200 -1610 200 {lab=l_en2}
C {lab_wire.sym} -1680 200 0 0 {name=lw_10 lab=l_en2}
C {bus_connect_nolab.sym} -1600 210 0 1 {name=rl_10}
N -1760 220 -1680 220 {lab=l_step}
N -1680 220 -1610 220 {lab=l_step}
C {lab_wire.sym} -1680 220 0 0 {name=lw_11 lab=l_step}
C {bus_connect_nolab.sym} -1600 230 0 1 {name=rl_11}
N -1760 240 -1680 240 {lab=l_t1r}
N -1680 240 -1610 240 {lab=l_t1r}
C {lab_wire.sym} -1680 240 0 0 {name=lw_12 lab=l_t1r}
C {bus_connect_nolab.sym} -1600 250 0 1 {name=rl_12}
N -1760 260 -1680 260 {lab=l_t2r}
N -1680 260 -1610 260 {lab=l_t2r}
C {lab_wire.sym} -1680 260 0 0 {name=lw_13 lab=l_t2r}
C {bus_connect_nolab.sym} -1600 270 0 1 {name=rl_13}
N -1760 280 -1680 280 {lab=l_b1c}
N -1680 280 -1610 280 {lab=l_b1c}
C {lab_wire.sym} -1680 280 0 0 {name=lw_14 lab=l_b1c}
C {bus_connect_nolab.sym} -1600 290 0 1 {name=rl_14}
N -1760 300 -1680 300 {lab=l_b2c}
N -1680 300 -1610 300 {lab=l_b2c}
C {lab_wire.sym} -1680 300 0 0 {name=lw_15 lab=l_b2c}
C {bus_connect_nolab.sym} -1600 310 0 1 {name=rl_15}
N -1760 320 -1680 320 {lab=l_cx}
N -1680 320 -1610 320 {lab=l_cx}
C {lab_wire.sym} -1680 320 0 0 {name=lw_16 lab=l_cx}
C {bus_connect_nolab.sym} -1600 330 0 1 {name=rl_16}
N -1760 340 -1680 340 {lab=l_muxv}
N -1680 340 -1610 340 {lab=l_muxv}
C {lab_wire.sym} -1680 340 0 0 {name=lw_17 lab=l_muxv}
C {bus_connect_nolab.sym} -1600 350 0 1 {name=rl_17}
N -1760 360 -1680 360 {lab=l_cmpck}
N -1680 360 -1610 360 {lab=l_cmpck}
C {lab_wire.sym} -1680 360 0 0 {name=lw_18 lab=l_cmpck}
C {bus_connect_nolab.sym} -1600 370 0 1 {name=rl_18}
N -1600 0 -1600 1820 {bus=true lab=l_pdn,l_trimm,l_half,TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0,l_en2,l_step,l_t1r,l_t2r,l_b1c,l_b2c,l_cx,l_muxv,l_cmpck}
N -1600 1820 -1120 1820 {bus=true lab=l_pdn,l_trimm,l_half,TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0,l_en2,l_step,l_t1r,l_t2r,l_b1c,l_b2c,l_cx,l_muxv,l_cmpck}
N -1120 1820 -1120 0 {bus=true lab=l_pdn,l_trimm,l_half,TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0,l_en2,l_step,l_t1r,l_t2r,l_b1c,l_b2c,l_cx,l_muxv,l_cmpck}
C {lab_wire.sym} -1360 1820 0 0 {name=l_bus lab=l_pdn,l_trimm,l_half,TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0,l_en2,l_step,l_t1r,l_t2r,l_b1c,l_b2c,l_cx,l_muxv,l_cmpck}
C {lvlshift.sym} -1400 40 0 0 {name=xls_pdn}
C {bus_connect.sym} -1600 70 0 0 {name=rs_pdn lab=l_pdn}
N -1590 60 -1420 60 {lab=l_pdn}
C {lab_pin.sym} -1260 60 2 0 {name=l_ls_pdn_out lab=pdn}
C {lab_pin.sym} -1340 20 1 0 {name=l_ls_pdn_vdd lab=VDD}
C {lab_pin.sym} -1320 20 1 0 {name=l_ls_pdn_vddl lab=VDDL}
C {lab_pin.sym} -1340 100 3 0 {name=l_ls_pdn_vss lab=VSS}
C {lab_pin.sym} -1320 100 3 0 {name=l_ls_pdn_vgood lab=VGOOD}
C {lvlshift.sym} -1400 220 0 0 {name=xls_trimm}
C {bus_connect.sym} -1600 250 0 0 {name=rs_trimm lab=l_trimm}
N -1590 240 -1420 240 {lab=l_trimm}
C {lab_pin.sym} -1260 240 2 0 {name=l_ls_trimm_out lab=trimm}
C {lab_pin.sym} -1340 200 1 0 {name=l_ls_trimm_vdd lab=VDD}
C {lab_pin.sym} -1320 200 1 0 {name=l_ls_trimm_vddl lab=VDDL}
C {lab_pin.sym} -1340 280 3 0 {name=l_ls_trimm_vss lab=VSS}
C {lab_pin.sym} -1320 280 3 0 {name=l_ls_trimm_vgood lab=VGOOD}
C {lvlshift.sym} -1400 400 0 0 {name=xls_half}
C {bus_connect.sym} -1600 430 0 0 {name=rs_half lab=l_half}
N -1590 420 -1420 420 {lab=l_half}
C {lab_pin.sym} -1260 420 2 0 {name=l_ls_half_out lab=half}
C {lab_pin.sym} -1340 380 1 0 {name=l_ls_half_vdd lab=VDD}
C {lab_pin.sym} -1320 380 1 0 {name=l_ls_half_vddl lab=VDDL}
C {lab_pin.sym} -1340 460 3 0 {name=l_ls_half_vss lab=VSS}
C {lab_pin.sym} -1320 460 3 0 {name=l_ls_half_vgood lab=VGOOD}
C {lvlshift.sym} -1400 580 0 0 {name=xls_tr5}
C {bus_connect.sym} -1600 610 0 0 {name=rs_tr5 lab=TRIM5}
N -1590 600 -1420 600 {lab=TRIM5}
C {lab_pin.sym} -1260 600 2 0 {name=l_ls_tr5_out lab=tr5}
C {lab_pin.sym} -1340 560 1 0 {name=l_ls_tr5_vdd lab=VDD}
C {lab_pin.sym} -1320 560 1 0 {name=l_ls_tr5_vddl lab=VDDL}
C {lab_pin.sym} -1340 640 3 0 {name=l_ls_tr5_vss lab=VSS}
C {lab_pin.sym} -1320 640 3 0 {name=l_ls_tr5_vgood lab=VGOOD}
C {lvlshift.sym} -1400 760 0 0 {name=xls_tr4}
C {bus_connect.sym} -1600 790 0 0 {name=rs_tr4 lab=TRIM4}
N -1590 780 -1420 780 {lab=TRIM4}
C {lab_pin.sym} -1260 780 2 0 {name=l_ls_tr4_out lab=tr4}
C {lab_pin.sym} -1340 740 1 0 {name=l_ls_tr4_vdd lab=VDD}
C {lab_pin.sym} -1320 740 1 0 {name=l_ls_tr4_vddl lab=VDDL}
C {lab_pin.sym} -1340 820 3 0 {name=l_ls_tr4_vss lab=VSS}
C {lab_pin.sym} -1320 820 3 0 {name=l_ls_tr4_vgood lab=VGOOD}
C {lvlshift.sym} -1400 940 0 0 {name=xls_tr3}
C {bus_connect.sym} -1600 970 0 0 {name=rs_tr3 lab=TRIM3}
N -1590 960 -1420 960 {lab=TRIM3}
C {lab_pin.sym} -1260 960 2 0 {name=l_ls_tr3_out lab=tr3}
C {lab_pin.sym} -1340 920 1 0 {name=l_ls_tr3_vdd lab=VDD}
C {lab_pin.sym} -1320 920 1 0 {name=l_ls_tr3_vddl lab=VDDL}
C {lab_pin.sym} -1340 1000 3 0 {name=l_ls_tr3_vss lab=VSS}
C {lab_pin.sym} -1320 1000 3 0 {name=l_ls_tr3_vgood lab=VGOOD}
C {lvlshift.sym} -1400 1120 0 0 {name=xls_tr2}
C {bus_connect.sym} -1600 1150 0 0 {name=rs_tr2 lab=TRIM2}
N -1590 1140 -1420 1140 {lab=TRIM2}
C {lab_pin.sym} -1260 1140 2 0 {name=l_ls_tr2_out lab=tr2}
C {lab_pin.sym} -1340 1100 1 0 {name=l_ls_tr2_vdd lab=VDD}
C {lab_pin.sym} -1320 1100 1 0 {name=l_ls_tr2_vddl lab=VDDL}
C {lab_pin.sym} -1340 1180 3 0 {name=l_ls_tr2_vss lab=VSS}
C {lab_pin.sym} -1320 1180 3 0 {name=l_ls_tr2_vgood lab=VGOOD}
C {lvlshift.sym} -1400 1300 0 0 {name=xls_tr1}
C {bus_connect.sym} -1600 1330 0 0 {name=rs_tr1 lab=TRIM1}
N -1590 1320 -1420 1320 {lab=TRIM1}
C {lab_pin.sym} -1260 1320 2 0 {name=l_ls_tr1_out lab=tr1}
C {lab_pin.sym} -1340 1280 1 0 {name=l_ls_tr1_vdd lab=VDD}
C {lab_pin.sym} -1320 1280 1 0 {name=l_ls_tr1_vddl lab=VDDL}
C {lab_pin.sym} -1340 1360 3 0 {name=l_ls_tr1_vss lab=VSS}
C {lab_pin.sym} -1320 1360 3 0 {name=l_ls_tr1_vgood lab=VGOOD}
C {lvlshift.sym} -1400 1480 0 0 {name=xls_tr0}
C {bus_connect.sym} -1600 1510 0 0 {name=rs_tr0 lab=TRIM0}
N -1590 1500 -1420 1500 {lab=TRIM0}
C {lab_pin.sym} -1260 1500 2 0 {name=l_ls_tr0_out lab=tr0}
C {lab_pin.sym} -1340 1460 1 0 {name=l_ls_tr0_vdd lab=VDD}
C {lab_pin.sym} -1320 1460 1 0 {name=l_ls_tr0_vddl lab=VDDL}
C {lab_pin.sym} -1340 1540 3 0 {name=l_ls_tr0_vss lab=VSS}
C {lab_pin.sym} -1320 1540 3 0 {name=l_ls_tr0_vgood lab=VGOOD}
C {lvlshift.sym} -1400 1660 0 0 {name=xls_en2}
C {bus_connect.sym} -1600 1690 0 0 {name=rs_en2 lab=l_en2}
N -1590 1680 -1420 1680 {lab=l_en2}
C {lab_pin.sym} -1260 1680 2 0 {name=l_ls_en2_out lab=en2}
C {lab_pin.sym} -1340 1640 1 0 {name=l_ls_en2_vdd lab=VDD}
C {lab_pin.sym} -1320 1640 1 0 {name=l_ls_en2_vddl lab=VDDL}
C {lab_pin.sym} -1340 1720 3 0 {name=l_ls_en2_vss lab=VSS}
C {lab_pin.sym} -1320 1720 3 0 {name=l_ls_en2_vgood lab=VGOOD}
C {lvlshift.sym} -1060 40 0 0 {name=xls_step}
C {bus_connect.sym} -1120 70 0 0 {name=rs_step lab=l_step}
N -1110 60 -1080 60 {lab=l_step}
C {lab_pin.sym} -920 60 2 0 {name=l_ls_step_out lab=step}
C {lab_pin.sym} -1000 20 1 0 {name=l_ls_step_vdd lab=VDD}
C {lab_pin.sym} -980 20 1 0 {name=l_ls_step_vddl lab=VDDL}
C {lab_pin.sym} -1000 100 3 0 {name=l_ls_step_vss lab=VSS}
C {lab_pin.sym} -980 100 3 0 {name=l_ls_step_vgood lab=VGOOD}
C {lvlshift1.sym} -1060 220 0 0 {name=xls_t1r}
C {bus_connect.sym} -1120 250 0 0 {name=rs_t1r lab=l_t1r}
N -1110 240 -1080 240 {lab=l_t1r}
C {lab_pin.sym} -920 240 2 0 {name=l_ls_t1r_out lab=t1r}
C {lab_pin.sym} -1000 200 1 0 {name=l_ls_t1r_vdd lab=VDD}
C {lab_pin.sym} -980 200 1 0 {name=l_ls_t1r_vddl lab=VDDL}
C {lab_pin.sym} -1000 280 3 0 {name=l_ls_t1r_vss lab=VSS}
C {lab_pin.sym} -980 280 3 0 {name=l_ls_t1r_vgood lab=VGOOD}
C {lvlshift1.sym} -1060 400 0 0 {name=xls_t2r}
C {bus_connect.sym} -1120 430 0 0 {name=rs_t2r lab=l_t2r}
N -1110 420 -1080 420 {lab=l_t2r}
C {lab_pin.sym} -920 420 2 0 {name=l_ls_t2r_out lab=t2r}
C {lab_pin.sym} -1000 380 1 0 {name=l_ls_t2r_vdd lab=VDD}
C {lab_pin.sym} -980 380 1 0 {name=l_ls_t2r_vddl lab=VDDL}
C {lab_pin.sym} -1000 460 3 0 {name=l_ls_t2r_vss lab=VSS}
C {lab_pin.sym} -980 460 3 0 {name=l_ls_t2r_vgood lab=VGOOD}
C {lvlshift.sym} -1060 580 0 0 {name=xls_b1c}
C {bus_connect.sym} -1120 610 0 0 {name=rs_b1c lab=l_b1c}
N -1110 600 -1080 600 {lab=l_b1c}
C {lab_pin.sym} -920 600 2 0 {name=l_ls_b1c_out lab=b1c}
C {lab_pin.sym} -1000 560 1 0 {name=l_ls_b1c_vdd lab=VDD}
C {lab_pin.sym} -980 560 1 0 {name=l_ls_b1c_vddl lab=VDDL}
C {lab_pin.sym} -1000 640 3 0 {name=l_ls_b1c_vss lab=VSS}
C {lab_pin.sym} -980 640 3 0 {name=l_ls_b1c_vgood lab=VGOOD}
C {lvlshift.sym} -1060 760 0 0 {name=xls_b2c}
C {bus_connect.sym} -1120 790 0 0 {name=rs_b2c lab=l_b2c}
N -1110 780 -1080 780 {lab=l_b2c}
C {lab_pin.sym} -920 780 2 0 {name=l_ls_b2c_out lab=b2c}
C {lab_pin.sym} -1000 740 1 0 {name=l_ls_b2c_vdd lab=VDD}
C {lab_pin.sym} -980 740 1 0 {name=l_ls_b2c_vddl lab=VDDL}
C {lab_pin.sym} -1000 820 3 0 {name=l_ls_b2c_vss lab=VSS}
C {lab_pin.sym} -980 820 3 0 {name=l_ls_b2c_vgood lab=VGOOD}
C {lvlshift.sym} -1060 940 0 0 {name=xls_cx}
C {bus_connect.sym} -1120 970 0 0 {name=rs_cx lab=l_cx}
N -1110 960 -1080 960 {lab=l_cx}
C {lab_pin.sym} -920 960 2 0 {name=l_ls_cx_out lab=cx}
C {lab_pin.sym} -1000 920 1 0 {name=l_ls_cx_vdd lab=VDD}
C {lab_pin.sym} -980 920 1 0 {name=l_ls_cx_vddl lab=VDDL}
C {lab_pin.sym} -1000 1000 3 0 {name=l_ls_cx_vss lab=VSS}
C {lab_pin.sym} -980 1000 3 0 {name=l_ls_cx_vgood lab=VGOOD}
C {lvlshift.sym} -1060 1120 0 0 {name=xls_muxv}
C {bus_connect.sym} -1120 1150 0 0 {name=rs_muxv lab=l_muxv}
N -1110 1140 -1080 1140 {lab=l_muxv}
C {lab_pin.sym} -920 1140 2 0 {name=l_ls_muxv_out lab=muxv}
C {lab_pin.sym} -1000 1100 1 0 {name=l_ls_muxv_vdd lab=VDD}
C {lab_pin.sym} -980 1100 1 0 {name=l_ls_muxv_vddl lab=VDDL}
C {lab_pin.sym} -1000 1180 3 0 {name=l_ls_muxv_vss lab=VSS}
C {lab_pin.sym} -980 1180 3 0 {name=l_ls_muxv_vgood lab=VGOOD}
C {lvlshift.sym} -1060 1300 0 0 {name=xls_cmpck}
C {bus_connect.sym} -1120 1330 0 0 {name=rs_cmpck lab=l_cmpck}
N -1110 1320 -1080 1320 {lab=l_cmpck}
C {lab_pin.sym} -920 1320 2 0 {name=l_ls_cmpck_out lab=cmpck}
C {lab_pin.sym} -1000 1280 1 0 {name=l_ls_cmpck_vdd lab=VDD}
C {lab_pin.sym} -980 1280 1 0 {name=l_ls_cmpck_vddl lab=VDDL}
C {lab_pin.sym} -1000 1360 3 0 {name=l_ls_cmpck_vss lab=VSS}
C {lab_pin.sym} -980 1360 3 0 {name=l_ls_cmpck_vgood lab=VGOOD}
C {lvlshift.sym} -1060 1480 0 0 {name=xls_iref_en}
C {bus_connect.sym} -1120 1510 0 0 {name=rs_iref_en lab=l_pdn}
N -1110 1500 -1080 1500 {lab=l_pdn}
C {lab_pin.sym} -1000 1460 1 0 {name=l_ls_iref_en_vdd lab=VDD}
C {lab_pin.sym} -980 1460 1 0 {name=l_ls_iref_en_vddl lab=VDDL}
C {lab_pin.sym} -1000 1540 3 0 {name=l_ls_iref_en_vss lab=VSS}
C {lab_pin.sym} -980 1540 3 0 {name=l_ls_iref_en_vgood lab=VGOOD}
C {wakeup.sym} -1900 720 0 0 {name=xwake}
C {lab_pin.sym} -1840 700 1 0 {name=l_wake_vddd lab=VDDD}
C {lab_pin.sym} -1840 980 3 0 {name=l_wake_vss lab=VSS}
C {lab_pin.sym} -1920 740 0 0 {name=l_wake_clk lab=CLK}
C {lab_pin.sym} -1920 760 0 0 {name=l_wake_en lab=EN}
C {lab_pin.sym} -1920 780 0 0 {name=l_wake_rst_n lab=RST_N}
C {lab_pin.sym} -1920 800 0 0 {name=l_wake_slp lab=SLP}
C {lab_pin.sym} -1760 740 2 0 {name=l_wake_vddl lab=VDDL}
C {lab_pin.sym} -1760 760 2 0 {name=l_wake_rstl_n lab=RSTL_N}
C {lab_pin.sym} -1760 780 2 0 {name=l_wake_ready lab=READY}
C {lab_pin.sym} -1760 800 2 0 {name=l_wake_res1 lab=RES1}
C {lab_pin.sym} -1760 820 2 0 {name=l_wake_res0 lab=RES0}
C {lab_pin.sym} -1760 840 2 0 {name=l_wake_trim5 lab=TRIM5}
C {lab_pin.sym} -1760 860 2 0 {name=l_wake_trim4 lab=TRIM4}
C {lab_pin.sym} -1760 880 2 0 {name=l_wake_trim3 lab=TRIM3}
C {lab_pin.sym} -1760 900 2 0 {name=l_wake_trim2 lab=TRIM2}
C {lab_pin.sym} -1760 920 2 0 {name=l_wake_trim1 lab=TRIM1}
C {lab_pin.sym} -1760 940 2 0 {name=l_wake_trim0 lab=TRIM0}
