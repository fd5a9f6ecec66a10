# Crossings: the short benches at the crossing corners

The locked corners (tt_37C_3v1, ss_0C_2v9 with wcs passives, ff_70C_3v3 with bcs
passives) are judged in CI. The specification also asks for one run, outside CI, of each
block's shortest bench at the crossings that its ranges allow. This page tells you how to
make that run and records its result.

## Crossing corners

| crossing | MOS | temp | VDD | VDDD | res, cap, hbt |
|---|---|---|---|---|---|
| ss_0C_3v3_wcs | ss | 0 C | 3.3 V | 1.32 V | wcs |
| ff_70C_2v9_bcs | ff | 70 C | 2.9 V | 1.08 V | bcs |
| ss_0C_2v9_bcs | ss | 0 C | 2.9 V | 1.08 V | bcs |
| ff_70C_3v3_wcs | ff | 70 C | 3.3 V | 1.32 V | wcs |
| tt_0C_3v1_bcs | tt | 0 C | 3.1 V | 1.2 V | bcs |
| tt_70C_3v1_bcs | tt | 70 C | 3.1 V | 1.2 V | bcs |
| tt_0C_3v1_wcs | tt | 0 C | 3.1 V | 1.2 V | wcs |
| tt_70C_3v1_wcs | tt | 70 C | 3.1 V | 1.2 V | wcs |

They are the corners of `crossings/cabimon_crossings.toml`, a configuration of kind
"models" that mirrors `signoff/cabimon.toml` (cells, the drawn Gm-C core, simulator options,
the short benches and their rows). It lives outside `signoff/`, so CI's
`signoff run signoff/*.toml` does not pick it up. The 30-sample offset rows are copied
without their samples, because the crossings run the nominal sample only. The sigma rows
of core_dc, div_dc and cmp need 30 samples, so those benches print with no row. dcgain
(the trimmed chain over 10 samples) is not a block bench and is left out.

## Running

```
make crossings
make crossings BENCHES="ac stab" CORNERS="tt_0C_3v1_bcs"
```

The target builds the views (`make`), then `crossings/crossings.tcl` runs
`signoff sim crossings/cabimon_crossings.toml BENCH --corner CROSSING` for each bench at
each crossing, one after another, at the nominal sample (`--samples 0`). It writes
`build/crossings/table.md`, and keeps signoff's output and ngspice's log of each run in
`build/crossings/logs/`. A full run takes about an hour on one core (stab, trim, cmp and hold
are the longest). With `CROSSINGS_OUT=DIR` a part goes to its own folder, and
`CROSSINGS_TABLE_ONLY=1` rewrites the table from the logs already in a folder. The "rows" column
is signoff's own verdict ("row ..., met" or "missed"); "no row" means that no row of the
configuration judges the bench's figures.

| bench | block it exercises | figures shown |
|---|---|---|
| ac | Gm-C core in the chain (bandwidth) | f3db_hz, gain_1hz |
| stab | both feedback loops | pm_imp_deg, pm_volt_deg, loop gains at 10 mHz |
| noise | signal chain, kT/C | vn_uv |
| lvlshift_safe | vgood and the level shifters | safe_max_v, follow_ok, collapse_max_v |
| trim | trim DAC, comparator and the search | pretrim_mv, trim_code, offset_mv |
| core_dc | Gm-C core with the bias cell | gm_ratio_pct, pretrim_mv, out_v |
| div_dc | divider | ratio_error_pct |
| dac | trim DAC in the chain | trim_lsb_mv, trim_range_mv, gain_in |
| cmp | comparator | cmp_offset_mv |
| step | step generator | step_ua, timeout_ms, off_na |
| hold | sample-and-hold and mux | hold_loss_pct, hold_offset_mv, vr_v |

## Result

Run: `make crossings` on branch helpC with main merged at 1a0c203, ngspice 45, one thread
per run, in parts with disjoint benches (at most two runs at once):

```
make crossings BENCHES="ac stab noise lvlshift_safe trim core_dc div_dc dac cmp"
    # commit e63a94e, stopped after the first three crossings
make crossings BENCHES="step hold" CROSSINGS_OUT=build/crossings.long     # commit e63a94e
make crossings BENCHES="stab trim dac" CORNERS="ff_70C_3v3_wcs tt_0C_3v1_bcs tt_70C_3v1_bcs tt_0C_3v1_wcs tt_70C_3v1_wcs" CROSSINGS_OUT=build/crossings.a2                                    # commit ba23ac2
make crossings BENCHES="ac noise lvlshift_safe core_dc div_dc cmp" CORNERS="(same five)" CROSSINGS_OUT=build/crossings.c  # commit ba23ac2
```

The configuration and the benches are the same at both commits (ba23ac2 only adds the
table-only mode and the shown figures). The table below was written from the logs of all
four parts with `CROSSINGS_TABLE_ONLY=1`.

| crossing | bench | figures | rows |
|---|---|---|---|
| ss_0C_3v3_wcs | ac | f3db_hz 20.198; gain_1hz 19.704 | bandwidth met |
| ss_0C_3v3_wcs | stab | loop_gain_imp_db -145.97; loop_gain_volt_db -143.47; run failed: the measure fc_imp_hz, fc_volt_hz, pha, phb found nothing, and other figures rest on it | stability_impedance not measured; stability_voltage not measured |
| ss_0C_3v3_wcs | noise | vn_uv 44.142 | noise met |
| ss_0C_3v3_wcs | lvlshift_safe | safe_max_v 0.0063789; follow_ok 1; collapse_max_v 7.9349e-12 | safe_outputs_vddd_off met |
| ss_0C_3v3_wcs | trim | pretrim_mv 0; trim_code 32; offset_mv 0.43456; run failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 10 more | offset not measured; pretrim_offset not measured |
| ss_0C_3v3_wcs | core_dc | gm_ratio_pct -0.054847; pretrim_mv 0.044475; out_v 0.60089 | no row |
| ss_0C_3v3_wcs | div_dc | ratio_error_pct -8.8125e-05 | no row |
| ss_0C_3v3_wcs | dac | trim_lsb_mv 0.50947; trim_range_mv 16.086; gain_in 20.09; run failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more | trim_lsb not measured; trim_range not measured |
| ss_0C_3v3_wcs | cmp | cmp_offset_mv 0.0061036 | no row |
| ss_0C_3v3_wcs | step | step_ua 4.9983; timeout_ms 210.77; off_na 5.3688e-05 | step_current met; step_timeout met |
| ss_0C_3v3_wcs | hold | hold_loss_pct 0.062181; hold_offset_mv 0.61767; vr_v 0.25473 | hold_loss met |
| ff_70C_2v9_bcs | ac | f3db_hz 22.469; gain_1hz 19.585 | bandwidth met |
| ff_70C_2v9_bcs | stab | pm_imp_deg 89.559; pm_volt_deg 82.447; loop_gain_imp_db 64.012; loop_gain_volt_db 86.898 | stability_impedance met; stability_voltage met |
| ff_70C_2v9_bcs | noise | vn_uv 52.638 | noise met |
| ff_70C_2v9_bcs | lvlshift_safe | safe_max_v 0.0037558; follow_ok 1; collapse_max_v 2.5621e-08 | safe_outputs_vddd_off met |
| ff_70C_2v9_bcs | trim | pretrim_mv -0.020996; trim_code 31; offset_mv 0.15298 | offset met; pretrim_offset measured |
| ff_70C_2v9_bcs | core_dc | gm_ratio_pct -0.032842; pretrim_mv -0.022982; out_v 0.59954 | no row |
| ff_70C_2v9_bcs | div_dc | ratio_error_pct -8.6069e-05 | no row |
| ff_70C_2v9_bcs | dac | trim_lsb_mv 0.56569; trim_range_mv 17.855; gain_in 20.052 | trim_lsb met; trim_range met |
| ff_70C_2v9_bcs | cmp | cmp_offset_mv 0.0061036 | no row |
| ff_70C_2v9_bcs | step | step_ua 4.997; timeout_ms 145.87; off_na 0.029186 | step_current met; step_timeout met |
| ff_70C_2v9_bcs | hold | hold_loss_pct 0.089812; hold_offset_mv 0.699; vr_v 0.27434 | hold_loss met |
| ss_0C_2v9_bcs | ac | f3db_hz 24.572; gain_1hz 19.627 | bandwidth met |
| ss_0C_2v9_bcs | stab | loop_gain_imp_db -151.15; loop_gain_volt_db -147.79; run failed: the measure fc_imp_hz, fc_volt_hz, pha, phb found nothing, and other figures rest on it | stability_impedance not measured; stability_voltage not measured |
| ss_0C_2v9_bcs | noise | vn_uv 47.414 | noise met |
| ss_0C_2v9_bcs | lvlshift_safe | safe_max_v 0.0063293; follow_ok 1; collapse_max_v 6.3488e-12 | safe_outputs_vddd_off met |
| ss_0C_2v9_bcs | trim | pretrim_mv 0.24434; trim_code 1; offset_mv 4.395; run failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more | offset not measured; pretrim_offset not measured |
| ss_0C_2v9_bcs | core_dc | gm_ratio_pct -0.052235; pretrim_mv 0.0038392; out_v 0.60008 | no row |
| ss_0C_2v9_bcs | div_dc | ratio_error_pct -8.6693e-05 | no row |
| ss_0C_2v9_bcs | dac | run failed: no line 'name = number' was printed | trim_lsb not measured; trim_range not measured |
| ss_0C_2v9_bcs | cmp | cmp_offset_mv 0.0061036 | no row |
| ss_0C_2v9_bcs | step | step_ua 4.9983; timeout_ms 175.71; off_na 5.3709e-05 | step_current met; step_timeout met |
| ss_0C_2v9_bcs | hold | hold_loss_pct 0.13742; hold_offset_mv 0.71965; vr_v 0.25449 | hold_loss met |
| ff_70C_3v3_wcs | ac | f3db_hz 18.548; gain_1hz 19.658 | bandwidth met |
| ff_70C_3v3_wcs | stab | pm_imp_deg 89.605; pm_volt_deg 83.733; loop_gain_imp_db 62.872; loop_gain_volt_db 86.182 | stability_impedance met; stability_voltage met |
| ff_70C_3v3_wcs | noise | vn_uv 48.923 | noise met |
| ff_70C_3v3_wcs | lvlshift_safe | safe_max_v 0.0038063; follow_ok 1; collapse_max_v 3.3064e-08 | safe_outputs_vddd_off met |
| ff_70C_3v3_wcs | trim | pretrim_mv 0.066063; trim_code 31; offset_mv 0.058443 | offset met; pretrim_offset measured |
| ff_70C_3v3_wcs | core_dc | gm_ratio_pct -0.040674; pretrim_mv 0.065016; out_v 0.6013 | no row |
| ff_70C_3v3_wcs | div_dc | ratio_error_pct -8.7745e-05 | no row |
| ff_70C_3v3_wcs | dac | trim_lsb_mv 0.57775; trim_range_mv 18.23; gain_in 20.052 | trim_lsb met; trim_range met |
| ff_70C_3v3_wcs | cmp | cmp_offset_mv 0.0061036 | no row |
| ff_70C_3v3_wcs | step | step_ua 4.9969; timeout_ms 173.64; off_na 0.029186 | step_current met; step_timeout met |
| ff_70C_3v3_wcs | hold | hold_loss_pct 0.053889; hold_offset_mv 0.71494; vr_v 0.27463 | hold_loss met |
| tt_0C_3v1_bcs | ac | f3db_hz 25.195; gain_1hz 19.628 | bandwidth met |
| tt_0C_3v1_bcs | stab | pm_imp_deg 89.507; pm_volt_deg 82.3; loop_gain_imp_db 67.929; loop_gain_volt_db 94.33 | stability_impedance met; stability_voltage met |
| tt_0C_3v1_bcs | noise | vn_uv 47.041 | noise met |
| tt_0C_3v1_bcs | lvlshift_safe | safe_max_v 0.0054245; follow_ok 1; collapse_max_v 1.3789e-10 | safe_outputs_vddd_off met |
| tt_0C_3v1_bcs | trim | pretrim_mv 0.020275; trim_code 31; offset_mv 0.10516 | offset met; pretrim_offset measured |
| tt_0C_3v1_bcs | core_dc | gm_ratio_pct -0.060303; pretrim_mv 0.019762; out_v 0.6004 | no row |
| tt_0C_3v1_bcs | div_dc | ratio_error_pct -8.6693e-05 | no row |
| tt_0C_3v1_bcs | dac | trim_lsb_mv 0.49866; trim_range_mv 15.73; gain_in 20.088 | trim_lsb met; trim_range missed |
| tt_0C_3v1_bcs | cmp | cmp_offset_mv 0.0061036 | no row |
| tt_0C_3v1_bcs | step | step_ua 4.9984; timeout_ms 164.71; off_na 7.4514e-05 | step_current met; step_timeout met |
| tt_0C_3v1_bcs | hold | hold_loss_pct 0.13104; hold_offset_mv 0.69812; vr_v 0.25053 | hold_loss met |
| tt_70C_3v1_bcs | ac | f3db_hz 21.842; gain_1hz 19.6 | bandwidth met |
| tt_70C_3v1_bcs | stab | pm_imp_deg 89.557; pm_volt_deg 82.652; loop_gain_imp_db 66.141; loop_gain_volt_db 92.032 | stability_impedance met; stability_voltage met |
| tt_70C_3v1_bcs | noise | vn_uv 53.117 | noise met |
| tt_70C_3v1_bcs | lvlshift_safe | safe_max_v 0.0045914; follow_ok 1; collapse_max_v 6.3551e-09 | safe_outputs_vddd_off met |
| tt_70C_3v1_bcs | trim | pretrim_mv 0.020662; trim_code 31; offset_mv 0.11945 | offset met; pretrim_offset measured |
| tt_70C_3v1_bcs | core_dc | gm_ratio_pct -0.040045; pretrim_mv 0.019931; out_v 0.6004 | no row |
| tt_70C_3v1_bcs | div_dc | ratio_error_pct -8.6069e-05 | no row |
| tt_70C_3v1_bcs | dac | trim_lsb_mv 0.57465; trim_range_mv 18.129; gain_in 20.061 | trim_lsb met; trim_range met |
| tt_70C_3v1_bcs | cmp | cmp_offset_mv 0.0061036 | no row |
| tt_70C_3v1_bcs | step | step_ua 4.9971; timeout_ms 153.8; off_na 0.010324 | step_current met; step_timeout met |
| tt_70C_3v1_bcs | hold | hold_loss_pct 0.17911; hold_offset_mv 0.71183; vr_v 0.27908 | hold_loss met |
| tt_0C_3v1_wcs | ac | f3db_hz 20.806; gain_1hz 19.7 | bandwidth met |
| tt_0C_3v1_wcs | stab | pm_imp_deg 89.544; pm_volt_deg 83.601; loop_gain_imp_db 66.258; loop_gain_volt_db 92.651 | stability_impedance met; stability_voltage met |
| tt_0C_3v1_wcs | noise | vn_uv 43.672 | noise met |
| tt_0C_3v1_wcs | lvlshift_safe | safe_max_v 0.0054245; follow_ok 1; collapse_max_v 1.3789e-10 | safe_outputs_vddd_off met |
| tt_0C_3v1_wcs | trim | pretrim_mv 0.020266; trim_code 31; offset_mv 0.10507 | offset met; pretrim_offset measured |
| tt_0C_3v1_wcs | core_dc | gm_ratio_pct -0.054713; pretrim_mv 0.020036; out_v 0.6004 | no row |
| tt_0C_3v1_wcs | div_dc | ratio_error_pct -8.8125e-05 | no row |
| tt_0C_3v1_wcs | dac | trim_lsb_mv 0.49867; trim_range_mv 15.73; gain_in 20.086 | trim_lsb met; trim_range missed |
| tt_0C_3v1_wcs | cmp | cmp_offset_mv 0.0061036 | no row |
| tt_0C_3v1_wcs | step | step_ua 4.9984; timeout_ms 198.84; off_na 7.4557e-05 | step_current met; step_timeout met |
| tt_0C_3v1_wcs | hold | hold_loss_pct 0.053691; hold_offset_mv 0.60959; vr_v 0.25053 | hold_loss met |
| tt_70C_3v1_wcs | ac | f3db_hz 18.07; gain_1hz 19.669 | bandwidth met |
| tt_70C_3v1_wcs | stab | pm_imp_deg 89.598; pm_volt_deg 83.881; loop_gain_imp_db 64.69; loop_gain_volt_db 90.695 | stability_impedance met; stability_voltage met |
| tt_70C_3v1_wcs | noise | vn_uv 49.372 | noise met |
| tt_70C_3v1_wcs | lvlshift_safe | safe_max_v 0.0045914; follow_ok 1; collapse_max_v 6.3551e-09 | safe_outputs_vddd_off met |
| tt_70C_3v1_wcs | trim | pretrim_mv 0.019625; trim_code 31; offset_mv 0.12026 | offset met; pretrim_offset measured |
| tt_70C_3v1_wcs | core_dc | gm_ratio_pct -0.033226; pretrim_mv 0.019928; out_v 0.6004 | no row |
| tt_70C_3v1_wcs | div_dc | ratio_error_pct -8.7745e-05 | no row |
| tt_70C_3v1_wcs | dac | trim_lsb_mv 0.57435; trim_range_mv 18.126; gain_in 20.063 | trim_lsb met; trim_range met |
| tt_70C_3v1_wcs | cmp | cmp_offset_mv 0.0061036 | no row |
| tt_70C_3v1_wcs | step | step_ua 4.9971; timeout_ms 185.64; off_na 0.010324 | step_current met; step_timeout met |
| tt_70C_3v1_wcs | hold | hold_loss_pct 0.127; hold_offset_mv 0.73345; vr_v 0.27908 | hold_loss met |

## Misses and failed runs

| crossing | bench | what happened |
|---|---|---|
| tt_0C_3v1_bcs, tt_0C_3v1_wcs | dac | trim_range missed: 15.73 mV against at least 16 mV (LSB 0.499 mV). The range is 17.9 to 18.2 mV at 70 C. The DAC's step referred to the input scales with its unit current over Gm1's transconductance, which rises as the temperature falls, so the margin is lost at 0 C whatever the passives. ss_0C_3v3_wcs printed 16.09 mV in a voided run. |
| ss_0C_3v3_wcs | dac | Run voided. One of the deck's operating-point hints failed ('timestep too small') before a later hint found the powered-up point, and signoff voids a run with any ngspice error. The printed figures (LSB 0.509 mV, range 16.09 mV) are not judged. |
| ss_0C_2v9_bcs | dac | No powered-up operating point for any of the seven VBNC hints (OUT 19 mV in every case). No figure printed. |
| ss_0C_3v3_wcs, ss_0C_2v9_bcs | stab | No powered-up operating point for any VBNC hint. The .ac ran on an unstarted chain (loop gains -143 to -151 dB), no unity crossing was found, and no phase margin was printed. |
| ss_0C_3v3_wcs, ss_0C_2v9_bcs | trim | The operating points stopped with 'timestep too small'. The search then ran on a dead chain (code 32 and 1, OUT - VZ the same at every trial), so the figures shown are not the block's. |

The chain itself starts at these corners. A hand run of the stab deck as signoff wrote it
for ss_0C_2v9_bcs (merged design, ngspice 45, one thread), with its `.ac` replaced by
`op` and then `tran 100u 60m`, found the same unstarted operating point (VBNC 5 mV, OUTa
19 mV), and the transient from it settled to VBNC = 0.966 V, VBPC = 1.896 V, OUTa =
0.593 V and OUTb = 0.840 V. The failures are in the benches' operating points, at the two
ss crossings, as at the locked ss_0C_2v9 corner; the phase margins, the trim and the DAC
figures there are not yet measured.

Also note:
- cmp_offset_mv is 0.0061 mV at every crossing. At the nominal sample this is the
  bisection's resolution, not an offset.
- hold_loss_pct reaches 0.179 % at tt_70C_3v1_bcs against 0.2 %.
- Before main was merged at 1a0c203, stab passed at ss_0C_3v3_wcs and failed at
  ss_0C_2v9_bcs and tt_0C_3v1_bcs (run on commit 9c84ccf). The new VBNC hints fixed
  tt_0C_3v1_bcs; ss_0C_3v3_wcs now fails with the merged chain.

## Second run at the cold crossings, after the fixes

The misses above led to four changes: pivtol 1e-18 for every run (signoff/cabimon.toml,
and the same line in crossings/cabimon_crossings.toml), operating-point hints for the reset
level VR in stab, trim, dac and dcgain, the residue of the trim bench by DC continuation,
and the trim DAC's reference diode at 46 units instead of 47 (cells/trimdac.spice). The
benches that missed or failed were run again at the four cold crossings:

```
make crossings BENCHES="dac stab trim" CORNERS="ss_0C_3v3_wcs ss_0C_2v9_bcs tt_0C_3v1_bcs tt_0C_3v1_wcs" CROSSINGS_OUT=build/crossings.rerun   # commit c7589ce
make crossings BENCHES="stab trim" CORNERS="(the same four)" CROSSINGS_OUT=build/crossings.rerun2   # commit 4d0ca44 (VR hint in stab)
```

| crossing | dac: LSB, range (mV) | trim: offset after trim (mV) | stab: phase margins (deg), second run |
|---|---|---|---|
| ss_0C_3v3_wcs | 0.521, 16.44, met | 0.084, met | not measured: no powered-up operating point (met in the first run: 89.6, 83.8) |
| ss_0C_2v9_bcs | 0.517, 16.34, met | 0.126, met | 89.5, 82.5, met |
| tt_0C_3v1_bcs | 0.510, 16.07, met | 0.108, met | met (the first run of this pair voided by an operating-point error) |
| tt_0C_3v1_wcs | 0.509, 16.07, met | 0.108, met | 89.5, 83.6, met |

Still listed: the stab bench's operating point at ss_0C_3v3_wcs. Its search through the
VBNC hints is not robust: the VR hint that made it start at the locked ss_0C_2v9 corner
stopped it starting at this crossing, where it had started before. The chain itself starts
there (hand transient above). The trim range at 0 C is now 16.07 mV, 0.4 % over its limit.

## Not run

- The longer benches (transfer, vpath, supply, cycle) and dcgain are not part of the
  crossings.
- Every bench ran its nominal sample only, with no mismatch.
- The phase margins at ss_0C_3v3_wcs and ss_0C_2v9_bcs, and the trim and DAC figures
  there, are not measured.
