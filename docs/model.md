# The channel model

`model/cabimon_model.sv` is a real-number SystemVerilog model of the analog channel. It
takes the control bits of `cabimon_ctrl` and returns the comparator's decision, so the
logic runs on it as it runs on the transistors. You use it for the records that are too
long for ngspice, and the logic's bench uses it as its circuit. It needs Icarus 13
(`iverilog -g2012`) and is not synthesisable.

## Equations

| part | model |
|---|---|
| cell | source `cell_v`, series `cell_r`, `cell_c` across CELL; the step sinks `istep_ua` while STEP and PD_N are high |
| sh | a top plate at its reset level while T1R (T2R) is high; once open it follows its bottom plate by `k_sh`, and by C2/(C2 + C_T + Cx) while Cx is on T2; each opening adds kT/C of its node from the seeded generator, and T2's opening in the impedance path adds the floor `floor_uv`, T2 - T1 at zero drop |
| Gm1, Gm2 | I = Isat tanh(Gm vin / Isat); Gm1's input adds its offset, the bench's `offset_mv` and the trim DAC; Gm2 is off while EN2 is low |
| X | C_X dX/dt = I1 - I2, held between VSS and `x_max_v`, at VSS in power-down |
| follower, divider | OUT = A_SF (X - `sf_v0_v`), not below VSS; FB = `div_ratio` OUT |
| mux | Gm1's INN is T1, or OUT while MUXV is high |
| reference | VZ, VZT at their normal or trim-mode levels per TRIMM |
| trim DAC | `dac_lsb_mv` (code - 32 + `dac_half_lsb` HALF) + `dac_mid_mv` at Gm1's input |
| comparator | on CMPCK's rise, CMP = OUT > VZ + `cmp_offset_mv`; CMP falls with CMPCK |

The state is integrated by forward Euler in steps of at most 50 us and at every edge of
a control bit, with the switches as they were before the edge. A powered-down span is one
step, since the cell's update is exact. Vref settling, the step's time-out, the OTAs'
output resistance and the amplifier's noise are not modelled.

## Interface

| name | kind | use |
|---|---|---|
| PD_N, TRIMM, HALF, TRIM[5:0], EN2, STEP, T1R, T2R, B1C, B2C, CX, MUXV, CMPCK | input | from `cabimon_ctrl` |
| CMP | output | to `cabimon_ctrl` |
| `out_v` | real, read | OUT in volts (also `x_v`, `vcell`, `t1`, `t2`, `vz_v`, `vzt_v`) |
| `cell_v`, `cell_r`, `cell_c` | real, set | the bench cell |
| `offset_mv` | real, set | added input offset of Gm1 |
| `seed` | integer, set | seed of the kT/C noise |
| `noise_on` | bit, set | 0 turns the kT/C noise off |
| `residue_mv()` | function | the input-referred offset left with the present code |

The parameters come from the file named by `+model_params=FILE`, one `name value` a line,
with `#` comments. A missing, repeated, unknown or garbled parameter stops the run with
`$fatal`. `model/params_tt.txt` holds the tt_37C_3v1 values, typed from a run of the model
bench with each source beside it.

## The model bench

`tclsh model/model_bench.tcl` runs as the sign-off's command bench `model`
(`signoff sim signoff/cabimon.toml model --corner tt_37C_3v1`). At the corner it is given,
it simulates the blocks with the extracted gmc_core, writes `params.txt` into its run
folder and runs six cycles of `cabimon_ctrl` on the model, with the cell's drop at 0 to
50 mV.

| deck | what it gives |
|---|---|
| caps (written by the script) | C_X and C1 from the cap_cmim units and wires of the netlist, each unit's value by ac |
| model/decks/sh.sp | run at 50 mV and at zero drop: the floor (T2 - T1 at zero drop), k_sh (the two runs' difference over V1 - V2), the voltage path's ratio (hence Cx), VR |
| model/decks/core.sp | Gm1/Gm2, the amplifier's own offset, A_SF, the divider ratio, the pole (Gm2), the slew (Isat) |
| model/decks/chain.sp | the DAC's LSB, HALF and mid-code, VZ and VZT in both modes, the trimmed chain's gain of the held difference |
| model/decks/step.sp | the step current |
| benches/cmp.sp | the comparator's offset |

`gain` is the model's slope of the impedance reading against the cell's sampled drop.
`transistor_gain` is the chain's slope of OUT against the held difference (0 to 50 mV,
after the logic's search, as in dcgain) times k_sh. `gain_error_pct` is their difference
in % of the transistors' gain.

| figure | tt_37C_3v1 | ss_0C_2v9 | ff_70C_3v3 |
|---|---|---|---|
| gain (model) | 19.686 | 19.734 | 19.632 |
| transistor_gain | 19.711 | 19.756 | 19.639 |
| gain_error_pct | 0.126 | 0.111 | 0.034 |
| run time, one core | 73 s | 90 s | 86 s |

Only tt_37C_3v1 is judged (rows `model_gain` and `model_gain_range`). The ss and ff
columns come from single hand runs (`signoff sim ... --corner`).

A planted fault (`tests/faults/divider_tap_one_unit_up.patch`) moves the divider's tap one
unit up. The model follows the transistors, so the project row `model_gain_range` (the
model's gain within 19 to 21) is the row that catches it.

## Notes from the bench's first runs

- k_sh read 0.943 in the first sh deck, which opened T2 0.2 ms after the cell's step.
  The cause is the reset level VR, a follower of 6.25 nA, which needs about 0.5 ms to take
  back C2's charge after the cell moves, so T2 sampled VR 2 mV low. T2 now opens 0.8 ms
  after the step, and k_sh reads 0.982 (transfer bench's gain 19.72 over the chain's 20.08).
- k_sh is now the difference of the sh deck's held difference at 50 mV and at zero drop,
  over V1 - V2, and the zero-drop run is the floor that the model adds where T2 opens:
  k_sh 0.98296 and floor -14.02 uV at tt (model bench, CI run of 317cad6).
- With Gm1's inputs at VSS (as in core_dc before it moved to VR), Gm1/Gm2 read 0.9995, and the model's gain was
  0.4 % under the chain's. The T nodes hold Gm1's inputs at VR (0.26 V), where Gm1/Gm2 is
  1.0040, so the core deck now puts Gm1's inputs at VR, taken from the sh deck.
- The OTAs' mirrors take about 150 us to carry a large input step, so the slew is read
  from 200 to 300 us after the step, and I2 is taken back from FB's move in that window.
- Under the planted divider fault the trim runs to code 63, because OUT (VZT over 0.1)
  can't reach VZ in trim mode. The model and the chain then work 17 mV off balance, where
  the tanh OTAs bend more than the transistors, and gain_error_pct reads 2.18 %.

## Records

`make model-records` (or `make model-linearity`, `model-noise`, `model-cap33`,
`model-sweep`, `model-trim`) runs the long records on `model/params_tt.txt`; set
`PARAMS=FILE` to use another parameter file. Their results are in
[model-records.md](model-records.md).
