# cabimon

Cabimon is a battery state-of-charge monitor IP on IHP SG13G2 for an implantable
pacemaker-class chip. Once in each 1.5 s cycle it forces a 5 uA load step of 100 ms on the
Li/I2 cell, amplifies the 0 to 50 mV drop by 20 onto 0.1 to 1.1 V for the chip's ADC, and
reads the cell voltage scaled by 0.35, at under 1.2 uA. Its amplifier is a first-order
Gm-C loop of two identical subthreshold OTAs whose gain follows a 1:20 resistor divider
and the matched pair (the technique: ground-sensing series-parallel Gm-C), with a
bottom-plate sample-and-hold in front and a 6-bit start-up offset trim.

Every analog block is transistors (sg13_hv MOS, rhigh, rppd, cap_cmim) as hand-written
SPICE, and the Gm-C core is drawn in Magic (layout/gmc_core.tcl): every bench simulates its
extraction. The logic is SystemVerilog on the kit's 1.2 V cells, run inside ngspice by d_cosim
(Icarus) in the whole-cycle bench. It sits on a switched rail, VDDL, which an always-on
wake-up block of hv devices on VDDD turns off in sleep while its ripple counter counts the
rest of the cycle. The whole circuit with its logic wakes from the release of EN, trims,
reads the zero, steps, holds, reads a 5 kohm, 2.4 V bench cell and goes to sleep.

## Two commands

Run one measurement cycle of the whole circuit at the typical corner (the logic in d_cosim,
a 2.4 V, 5 kohm bench cell; about 45 minutes on one core). It prints the trim code, the
three readings of OUT and the resistance and voltage read from them:

    make cycle

Pass the tests and the sign-off (about 90 minutes on 8 cores):

    make check

The datasheet is [doc/datasheet.md](doc/datasheet.md).

![gmc_core layout](docs/img/gmc_core_layout.png)

## Block diagram

```
        stepgen: 5 uA sink on CELL (STEP, clock-independent time-out)
 CELL -+--------------+
       |  sh          | B1 -|C1 5 pF|- T1 -- mux --> Gm1 INN -+
       +--------------| B2 -|C2 5 pF|- T2 ----------> Gm1 INP -+-> X (20 pF) -> SF -+-> OUT -> ADC (2 pF)
                      | Cx (13 u) on T2: voltage path          |    gmc_core (drawn)  |
                      | T1, T2, Cx reset to VR (vrst, 0.27 V)  |                      |
                                                VZT -> Gm2 INP -+ (EN2 cuts it)   divider 19 Ru + Ru
                                                 FB -> Gm2 INN -+<---- FB = OUT/20 ------+
   trimdac (6 bit + half-LSB) -> Gm1's pair drains      comparator (StrongARM, sampled inputs): OUT vs VZ
   bias: IBIAS 100 nA, PD gating                        vref: Iz into a 20-unit rppd string: VZ = 20 VZT
 wakeup (hv MOS, VDDD, always on): SLEEP latch, sleep counter on CLK, header VDDD -> VDDL, RSTL_N, clamps
 cabimon_ctrl (SV, VDDL): cycle FSM + SAR -> lvlshift (vgood forces the reset level while VDDL is low) -> every switch
```

## Pins

| pin | dir | domain | range / use |
|---|---|---|---|
| VDD, VSS | supply | VDD | 2.9 to 3.3 V |
| VDDD | supply | VDDD | 1.08 to 1.32 V: the always-on wake-up block, and through its header the switched rail VDDL of the logic and the level shifters' low side |
| CELL | inout | VDD | Li/I2 cell, 2.0 to 2.8 V; the step sinks 5 uA from it |
| IBIAS | in | VDD | 100 nA from the chip's reference |
| IREF_EN | out | VDD | high while the IP needs IBIAS: gates the chip's reference in sleep |
| CLK | in | VDDD | 32.768 kHz |
| RST_N, EN | in | VDDD | power-on reset; EN runs cycles back to back, the first one at EN's rise; either low is sleep |
| OUT | out | VDD | 0.1 to 1.1 V to the ADC's 2 pF; VSS in power-down |
| READY, RES1, RES0 | out | VDDD | a reading is valid; which (0 zero, 1 impedance, 2 voltage); driven from VDDL, VSS in sleep |
| TRIM5..TRIM0 | out | VDDD | the trim code; driven from VDDL, VSS in sleep |

Ports and control bits of every block: [docs/blocks.md](docs/blocks.md).

## Results

Every figure below is from one run: `.ci/run` on a clean clone of commit 317cad6, 2026-12-25
(`signoff run` on signoff/cabimon.toml and signoff/gmc_core.toml), the sixth cut: the
reading's floor, its centre and the ADC's load (review R-8 to R-12). It ended SIGNOFF
FAIL for cabimon and SIGNOFF PASS for gmc_core. Every cabimon row passed or is listed in
signoff/pending (its spec check ended OPEN, 44 of 47 rows met); the failure is the planted
fault check: under the T2-reset fault the hold bench's run at ss stopped with 'timestep too
small' at the step's 20 ns fall, so signoff voided the check, although the fault took
hold_loss to 5.60 % at ff. The next commit gives that fall 1 us. On it, `signoff sim
signoff/cabimon.toml hold` at the three corners read hold_loss 0.070, 0.113 and 0.129 %,
and the same in a copy with the fault's patch applied 0.046, 0.063 and 5.60 % (every run
ended, so the fault is caught at ff); the whole of `.ci/run` was not run again on it. The Gm-C core is the extraction of its
layout (C only) in every bench; every other block is its schematic with estimated wire
loads. tt is tt_37C_3v1, ss is ss_0C_2v9 with wcs passives, ff is ff_70C_3v3 with bcs
passives. Mismatch rows run 30 (or 10) fixed-seed samples at tt. Rows marked "listed" are
unmet and open in signoff/pending, with their reasons.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| gain (transfer), V/V | 19 to 21 | 19.72 | 19.76 | 19.63 | met |
| linearity (transfer), % FS | <= 0.5 | 0.091 | 0.045 | 0.124 | met |
| bandwidth (ac), at a 25 mV held difference (OUT near 0.6 V); lower near the zero reading, Hz | 15 to 30 | 21.13 | 20.29 | 22.42 | met |
| offset after trim, worst of 30 samples (trim, the top level's die), mV | <= 1.0 | 0.382 | | | met |
| offset before trim, sigma of 30 (trim), mV | printed | 3.47 | | | printed |
| active current, highest phase average, the logic's leakage and clock current included (supply), uA | <= 1.2 at tt | 0.510 | | | met |
| powered-down current in real sleep, the counter clocked by the sine (supply), nA | <= 50 at ff | | | 9.01 | met |
| whole cycle: error of the 5 kohm read (cycle), % | <= 5 at tt, <= 8 | 1.17 | 1.40 | 1.60 | met |
| whole cycle: the same read at tt, once the gain is centred at 20 (cycle), % | <= 1 at tt | 1.17 | | | listed |
| whole cycle: output zero (cycle), V | 0.085 to 0.115 | 0.0963 | 0.1046 | 0.0886 | met |
| whole cycle: offset left by the logic's trim (cycle), mV | -0.26 to 0.26 | -0.129 | -0.140 | -0.073 | met |
| whole cycle: ADC acquisition, READY's rise to OUT within 0.25 mV of the sample (cycle), us | <= 1000 | 51.2 | 58.1 | 43.7 | met |
| first cycle, EN's release to PD_N (cycle), ms | <= 1 | 0.078 | 0.070 | 0.071 | met |
| reading's floor at zero drop, (OUT_imp - OUT_zero)/20 (floor, the kit's MIM model), uV | <= 50 | 156 | 150 | 55.5 | listed |
| the same, 10 samples (floor), uV | <= 50 | 2.3 to 263 (7 of 10 over) | | | listed |
| held drop's change, start of hold to READY, on the core's own cells (hold), % | <= 0.2 | 0.072 | 0.115 | 0.130 | met |
| sigma(Gm1/Gm2), 30 samples, inputs at VR (core_dc), % | <= 0.9 | 0.558 | | | met |
| amplifier's own offset, sigma of 30, inputs at VR (core_dc), mV | <= 4 | 3.56 | | | met |
| gain and linearity, 10 samples (dcgain), V/V and % | 19 to 21, <= 0.5 | 19.64 to 20.26, 0.067 | | | met |
| output full scale (transfer), V | <= 1.1 | 1.089 | 1.098 | 1.076 | met |
| stability, impedance and voltage path (stab), deg | >= 60 | 89.6, 83.2 | 89.6, 83.8 | 89.6, 82.5 | met |
| voltage path scale error (vpath), % | printed | -0.45 | -0.40 | -0.50 | printed |
| model's gain against the transistors' (model), %; the model's own gain, V/V | <= 2 at tt; 19 to 21 | 0.130; 19.71 | | | met |
| planted faults (divider tap, SAR polarity, T2 reset to VSS, VDDL decoupling; layout: cascode to VSS) | caught | 3 of 4, 1 of 1 | | | failed (T2 reset: see above) |

Every other row of the specification and of the project (noise, the trim DAC, the step, the
comparator, the shifters, the wake-up block, the logic and its flow) is in the datasheet's
table, from the same run. The reading's floor is met by the circuit with ideal
capacitors: the logic's whole sequence with plain capacitors in place of sh's MIM units reads
-4.7, -9.1 and -9.2 uV at tt, ss and ff, while the kit's MIM model, whose 55 mohm in series
drifts a floating capacitor island in ngspice, reads the figures above (design notes,
"Sixth cut"). The channel's gain is still 19.63 to 19.76 from the cell's drop: centring it
at 20 put OUT over 1.1 V at the 50 mV drop, because the zero spreads 18 % over the corners
(signoff/pending, reading_tt_centred). The follower's sink carries 45 nA, not 50 nA, at the
0.1 V zero (sink_at_zero); the ADC still acquires within 60 us. The sleep current is averaged
over 32 clocks of the crystal's sine, not 1000 (ipd_average_clocks). The whole cycle runs
from EN's release through the sleep entry at every corner; its deck runs at loose
tolerances (reltol 1e-3, chgtol 3e-14) to fit its stop and stays fragile: with 0.5 pF in
place of 2 pF on OUT it stopped at ss 0.86 us after the release. The run took 3629 s on 8 cores and 390.1 core-minutes of CPU, over both aims (30 minutes, 200 core-minutes; ci_time in signoff/pending). The crossings
(run once, outside CI) are in [docs/crossings.md](docs/crossings.md); the review findings and
the runs that show each fixed are in [doc/design_review.rst](doc/design_review.rst).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a leaf block, sizes explained beside the devices |
| layout/ | the Magic script that draws gmc_core, and the script of its picture |
| xschem/ | the top level `cabimon`, drawn in xschem, and the block symbols (generated by xschem/make_symbols.tcl) |
| rtl/ | cabimon_ctrl.sv (cycle FSM and SAR), its d_cosim wrapper, its make fragment |
| model/ | the real-number model of the channel, its bench (block simulations to parameters to gain) and long records |
| flow/ | the logic's synthesis and VDDD leakage, its stock OpenROAD flow and timing |
| benches/ | plain ngspice decks: the locked benches and the project's own block benches |
| scripts/ | the transfer bench's line fit (Tcl), the layout rule script (LU.b, wide-metal spacing, KLayout) |
| tests/ | tests of the scripts and the logic, their inputs (tests/cases), planted faults (tests/faults) |
| signoff/ | the sign-off configurations (cabimon, gmc_core), the locked limits (copies), the open items (pending) |
| crossings/ | the crossing corners' configuration and the script of `make crossings` (outside CI) |
| doc/ | the datasheet, the review table (design_review.rst), the scripts of the datasheet's plots |
| docs/ | blocks and ports, the model and its records, design notes, crossings, pictures |

## Tools

The project needs, on the machine: `signoff` (the project's sign-off), ngspice 45 with
d_cosim and Icarus (ivlng), Icarus Verilog, xschem, Magic, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, Tcl 8.6 with tcltest, Python 3 with pytest and
KLayout's module, GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` also
needs rsvg-convert and ImageMagick's convert.
`.ci/run` checks for each, installs pytest and the klayout module from PyPI where they are
missing, builds and runs everything.

## Test command

    make check

It took 61 minutes on 8 cores in the run of the results above. It builds
the top-level netlist, the logic and the core's layout, runs the project's own tests
(measurement scripts, logic benches, generated views, the layout rule script) and then `signoff run` on each configuration in
signoff/, and prints the open items of `signoff/pending`. The last line of `signoff run` is
the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list; it is not a sign-off.
