# Review table

One line for each finding of the design review of the plan (DR-1 to DR-15): the finding,
the bench or test that would fail if it came back, and its latest figure with the run
that made it. "CI a2b6b0f" is `.ci/run` on a clean clone of commit a2b6b0f
(2026-12-23), on the schematic; the logic tests run under `make logic-test`; block benches
are the designers' own decks outside the sign-off, named as such. The cases of the second review are in
doc/design_review.rst.

| id | finding | shown by | latest figure (run) |
|---|---|---|---|
| DR-1 | Gm2 wired for positive feedback latches the loop | bench stab: the loop gain's sign in both modes, and its phase margin (printed as -180 where the sign is wrong) | loop_sign_imp = loop_sign_volt = +1 at tt and ff; pm_imp_deg 89.9, 89.9 and pm_volt_deg 88.9, 88.8 at tt, ff; no operating point at ss (CI a2b6b0f; open) |
| DR-2 | compression cancels only when both pairs sit alike | transfer (inl_pct, no mismatch); the rows over >= 10 mismatch samples are not built (pending: mismatch_rows) | inl_pct 0.088 % at tt, 5.26 % at ff from hold leakage (CI a2b6b0f); one OTA's compression 1.6, 1.8, 1.5 % at +-60 mV at tt, ss, ff (block bench of gmc_core, outside the sign-off) |
| DR-3 | the follower's gain was left out of the pole | bench ac: the chain includes the NMOS follower and the ADC's 2 pF | f3db_hz 21.45, 20.60, 23.17 at tt, ss, ff (CI a2b6b0f) |
| DR-4 | trim trials clipped OUT at its floor; short wake | logic cabimon_ctrl: wake 150 ms, trim at mid-range (TRIMM: VZ = 0.6 V), 60 ms a bit (tests/logic/tb_cycle.sv); cycle bench prints pretrim_mv at the end of the wake and offset_zero_mv at the zero; trim bench (30 samples) | logic tests 37 passed, 0 failed (make logic-test); pretrim_mv 0.42 and offset_zero_mv -0.37 at tt, nominal (cycle, CI a2b6b0f); trim over 30 samples not run in CI (pending: offset) |
| DR-5 | offset stack 1.4 mV, not 1.0 | half-LSB on during the search (tb_cycle: SAR lands on every hidden code); DAC LSB 0.55 mV; comparator offset with kickback under 0.03 mV (block bench) | offset at the zero -0.37 mV at tt, -0.34 at ff, nominal (cycle, CI a2b6b0f); the 30-sample row is pending (run time) |
| DR-6 | zero read before the last trim step settled | tb_cycle: zero read 119.8 ms after the last trim step, both T nodes on VSS; cycle bench reads OUT_zero there; row output_zero | out_zero_v 0.0914 V at tt, 0.0833 at ff (cycle, CI a2b6b0f; ff open) |
| DR-7 | matching terms did not fit the area | tails and mirror units in strong inversion, long L (cells/gmc_core.spice); divider units 1 um wide | mismatch rows not built (pending: mismatch_rows) |
| DR-8 | control not fail-safe without clock or VDDD | bench lvlshift_safe (row safe_outputs_vddd_off); tests/logic/tb_dr8.sv (STEP and PD_N fall without a clock edge); stepgen's clock-independent time-out | safe_max_v 5.0, 6.3, 3.8 mV at tt, ss, ff (CI a2b6b0f); tb_dr8 all passed (make logic-test); stepgen time-out 176, 213, 144 ms at tt, ss, ff (block bench, outside the sign-off) |
| DR-9 | the output zero moved +-35 % with rhigh | vref string of rppd; rows output_zero (cycle) and output_full_scale (transfer) at every corner | transfer: out_zero_v 0.102 V, out_fs_v 1.084 V at tt; cycle: zero 0.0914 V at tt, 0.0833 V at ff (CI a2b6b0f; ss timed out) |
| DR-10 | kT/C of two 5 pF at 310 K is 41.4 uV | bench noise adds kT/C from the measured C and the run's temperature | vn_ktc_uv 41.38 at tt; vn_uv 55.2, 50.9, 60.1 at tt, ss, ff (CI a2b6b0f, stretch row) |
| DR-11 | Cx leaked onto T2; phase order could drive T2 below VSS | bench vpath follows the order; sh holds Cx at VSS outside its phase; tb_cycle checks CX/B2C/T2R never change on one clock | scale_error_pct -0.26 % at tt, -0.77 % at ff (CI a2b6b0f); ss timed out |
| DR-12 | no port for Gm2's output switch | switch and tail cut inside gmc_core under EN2; stab's voltage-path copy runs with Gm2 off | pm_volt_deg as DR-1 |
| DR-13 | the divider's 55 nA was not counted | bench supply: iactive_ua in hold includes it | iactive_ua 0.337 at tt (CI a2b6b0f) |
| DR-14 | Gm2's share of the offset stays in the voltage path | bench vpath prints scale_error_pct and vpath_offset_mv | vpath_offset_mv -1.8 at tt, -11.5 at ff (CI a2b6b0f) |
| DR-15 | the 33 uF cell reaches 26 % of the drop | the real-number model's record of the 33 uF cell | not built (pending: model) |
