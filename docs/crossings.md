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
without their samples, because the crossings run the nominal sample only.

## Running

```
make crossings
make crossings BENCHES="ac stab" CORNERS="tt_0C_3v1_bcs"
```

The target builds the views (`make`), then `crossings/crossings.tcl` runs
`signoff sim crossings/cabimon_crossings.toml BENCH --corner CROSSING` for each bench at
each crossing, one after another (trim with `--samples 0`). It writes
`build/crossings/table.md`, and keeps signoff's output and ngspice's log of each run in
`build/crossings/logs/`. A full run takes about 12 minutes on one core. The "rows" column
is signoff's own verdict ("row ..., met" or "missed"); "no row" means that no row of the
configuration judges the bench's figures.

| bench | block it exercises | figures shown |
|---|---|---|
| ac | Gm-C core in the chain (bandwidth) | f3db_hz, gain_1hz |
| stab | both feedback loops | pm_imp_deg, pm_volt_deg, loop gains at 10 mHz |
| noise | signal chain, kT/C | vn_uv |
| lvlshift_safe | vgood and the level shifters | safe_max_v, follow_ok, collapse_max_v |
| trim | trim DAC, comparator and the search | pretrim_mv, trim_code, offset_mv |

## Result

Run: `make crossings` on commit 9c84ccf (branch helpC, main merged at c14ee44), ngspice 45,
one thread.

| crossing | bench | figures | rows |
|---|---|---|---|
| ss_0C_3v3_wcs | ac | f3db_hz 20.148; gain_1hz 19.604 | bandwidth met |
| ss_0C_3v3_wcs | stab | pm_imp_deg 89.706; pm_volt_deg 85.705; loop_gain_imp_db 66.003; loop_gain_volt_db 92.375 | stability_impedance met; stability_voltage met |
| ss_0C_3v3_wcs | noise | vn_uv 45.39 | noise met |
| ss_0C_3v3_wcs | lvlshift_safe | safe_max_v 0.0063789; follow_ok 1; collapse_max_v 7.9349e-12 | safe_outputs_vddd_off met |
| ss_0C_3v3_wcs | trim | pretrim_mv 0.046231; trim_code 31; offset_mv 0.080852 | offset met; pretrim_offset measured |
| ff_70C_2v9_bcs | ac | f3db_hz 22.894; gain_1hz 19.329 | bandwidth met |
| ff_70C_2v9_bcs | stab | pm_imp_deg 89.703; pm_volt_deg 84.715; loop_gain_imp_db 64.052; loop_gain_volt_db 86.983 | stability_impedance met; stability_voltage met |
| ff_70C_2v9_bcs | noise | vn_uv 54.768 | noise met |
| ff_70C_2v9_bcs | lvlshift_safe | safe_max_v 0.0037558; follow_ok 1; collapse_max_v 2.5621e-08 | safe_outputs_vddd_off met |
| ff_70C_2v9_bcs | trim | pretrim_mv -0.021482; trim_code 31; offset_mv 0.15323 | offset met; pretrim_offset measured |
| ss_0C_2v9_bcs | ac | f3db_hz 24.513; gain_1hz 19.533 | bandwidth met |
| ss_0C_2v9_bcs | stab | pm_imp_deg -180; pm_volt_deg -180; loop_gain_imp_db -140.97; loop_gain_volt_db -147.67; run failed: the measure fc_imp_hz, fc_volt_hz, pha, phb found nothing, and other figures rest on it | stability_impedance not measured; stability_voltage not measured |
| ss_0C_2v9_bcs | noise | vn_uv 48.566 | noise met |
| ss_0C_2v9_bcs | lvlshift_safe | safe_max_v 0.0063293; follow_ok 1; collapse_max_v 6.3488e-12 | safe_outputs_vddd_off met |
| ss_0C_2v9_bcs | trim | pretrim_mv 0.0040775; trim_code 31; offset_mv 0.12348 | offset met; pretrim_offset measured |
| ff_70C_3v3_wcs | ac | f3db_hz 18.783; gain_1hz 19.452 | bandwidth met |
| ff_70C_3v3_wcs | stab | pm_imp_deg 89.738; pm_volt_deg 85.607; loop_gain_imp_db 62.936; loop_gain_volt_db 86.216 | stability_impedance met; stability_voltage met |
| ff_70C_3v3_wcs | noise | vn_uv 50.891 | noise met |
| ff_70C_3v3_wcs | lvlshift_safe | safe_max_v 0.0038063; follow_ok 1; collapse_max_v 3.3064e-08 | safe_outputs_vddd_off met |
| ff_70C_3v3_wcs | trim | pretrim_mv 0.066105; trim_code 31; offset_mv 0.058555 | offset met; pretrim_offset measured |
| tt_0C_3v1_bcs | ac | f3db_hz 25.141; gain_1hz 19.529 | bandwidth met |
| tt_0C_3v1_bcs | stab | pm_imp_deg -180; pm_volt_deg -180; loop_gain_imp_db -133.29; loop_gain_volt_db -147.71; run failed: the measure fc_imp_hz, fc_volt_hz, pha, phb found nothing, and other figures rest on it | stability_impedance not measured; stability_voltage not measured |
| tt_0C_3v1_bcs | noise | vn_uv 48.127 | noise met |
| tt_0C_3v1_bcs | lvlshift_safe | safe_max_v 0.0054245; follow_ok 1; collapse_max_v 1.3789e-10 | safe_outputs_vddd_off met |
| tt_0C_3v1_bcs | trim | pretrim_mv 0.020456; trim_code 31; offset_mv 0.10495 | offset met; pretrim_offset measured |
| tt_70C_3v1_bcs | ac | f3db_hz 21.889; gain_1hz 19.503 | bandwidth met |
| tt_70C_3v1_bcs | stab | pm_imp_deg 89.696; pm_volt_deg 84.859; loop_gain_imp_db 66.19; loop_gain_volt_db 92.065 | stability_impedance met; stability_voltage met |
| tt_70C_3v1_bcs | noise | vn_uv 54.726 | noise met |
| tt_70C_3v1_bcs | lvlshift_safe | safe_max_v 0.0045914; follow_ok 1; collapse_max_v 6.3551e-09 | safe_outputs_vddd_off met |
| tt_70C_3v1_bcs | trim | pretrim_mv 0.02078; trim_code 31; offset_mv 0.1197 | offset met; pretrim_offset measured |
| tt_0C_3v1_wcs | ac | f3db_hz 20.76; gain_1hz 19.601 | bandwidth met |
| tt_0C_3v1_wcs | stab | pm_imp_deg 89.696; pm_volt_deg 85.577; loop_gain_imp_db 66.266; loop_gain_volt_db 92.646 | stability_impedance met; stability_voltage met |
| tt_0C_3v1_wcs | noise | vn_uv 44.835 | noise met |
| tt_0C_3v1_wcs | lvlshift_safe | safe_max_v 0.0054245; follow_ok 1; collapse_max_v 1.3789e-10 | safe_outputs_vddd_off met |
| tt_0C_3v1_wcs | trim | pretrim_mv 0.020407; trim_code 31; offset_mv 0.10487 | offset met; pretrim_offset measured |
| tt_70C_3v1_wcs | ac | f3db_hz 18.094; gain_1hz 19.58 | bandwidth met |
| tt_70C_3v1_wcs | stab | pm_imp_deg 89.729; pm_volt_deg 85.71; loop_gain_imp_db 64.679; loop_gain_volt_db 90.695 | stability_impedance met; stability_voltage met |
| tt_70C_3v1_wcs | noise | vn_uv 50.975 | noise met |
| tt_70C_3v1_wcs | lvlshift_safe | safe_max_v 0.0045914; follow_ok 1; collapse_max_v 6.3551e-09 | safe_outputs_vddd_off met |
| tt_70C_3v1_wcs | trim | pretrim_mv 0.019706; trim_code 31; offset_mv 0.12033 | offset met; pretrim_offset measured |

Every judged figure meets its row except where a run failed. The bandwidth spans 18.1 Hz
(tt_70C_3v1_wcs) to 25.1 Hz (tt_0C_3v1_bcs) against 15 to 30 Hz, and the noise reaches
54.8 uV at 70 C against 60 uV. gain_1hz (19.33 to 19.60) is the ac bench's gain at 1 Hz.
It has no row of its own, since the gain row (19 to 21) reads `transfer.gain`.

## Failed runs

- **stab at ss_0C_2v9_bcs and tt_0C_3v1_bcs.** ngspice found no operating point (dynamic
  gmin, true gmin and source stepping all failed) and fell back to a transient operating
  point in which the bias lines had not started: VBNC = 3 mV and VBPC = 2.975 V at
  tt_0C_3v1_bcs (0.91 V and 2.15 V once started). The .ac therefore ran on a dead chain
  (loop gains of -133 to -148 dB), no unity crossing was found, and the phase margins
  print as -180. The blocks themselves start at these corners. In a hand run of the same
  deck as signoff wrote it, with its `.ac` replaced by `tran 100u 60m` (ngspice 45, one
  thread), the bias lines settled to VBNC = 0.914 V and VBPC = 2.151 V at tt_0C_3v1_bcs
  (0.966 V and 1.896 V at ss_0C_2v9_bcs), OUTa reached 0.590 V and OUTb 0.840 V at both.
  The failure belongs to the bench's operating point, as at the locked ss_0C_2v9 corner
  (row `cabimon:spec:stability_impedance` in `signoff/pending`), and the phase margins at
  these two crossings are not yet measured.

## Not run

- The longer benches (transfer, vpath, supply, cycle) are not part of the crossings.
- The trim bench ran its nominal sample only, with no mismatch.
