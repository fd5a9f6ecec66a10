# cabimon datasheet

Cabimon monitors the state of charge of an implantable device's Li/I2 cell. Once in each
1.5 s cycle it sinks a 5 uA step of 100 ms from the cell, amplifies the cell's 0 to 50 mV
drop by 20 onto 0.1 to 1.1 V for your ADC, and then presents the cell voltage scaled by
0.35. The IP draws well under 1.2 uA while it measures and a few nanoamperes between
cycles. It is built on IHP SG13G2 with the 3.3 V MOS devices, rhigh and rppd resistors and
MIM capacitors, and its logic runs on the kit's 1.2 V standard cells.

The amplifier is a first-order Gm-C loop of two matched OTAs. Its gain is set by a 1:20
resistor divider and the ratio of the two OTAs, not by absolute device values. A bottom-plate
sample-and-hold takes the cell voltage before the step and at its end, so the amplifier
sees only the drop. A 6-bit offset trim runs at every wake-up.

![Top level](../docs/img/cabimon_top.png)

*The top level as drawn in xschem (xschem/cabimon.sch): the logic on the left, its control
bus into the 19 level shifters, and the analog signal path on the right (make top-png).*

## Pins

| Pin | Direction | Domain | Use |
|---|---|---|---|
| VDD, VSS | supply | VDD | 2.9 to 3.3 V |
| VDDD | supply | VDDD | 1.08 to 1.32 V for the logic and the level shifters' low side |
| CELL | inout | VDD | Li/I2 cell terminal, 2.0 to 2.8 V; the step sinks 5 uA from it |
| IBIAS | in | VDD | 100 nA from the chip's current reference |
| IREF_EN | out | VDD | High while the IP needs IBIAS; use it to switch the reference off in sleep |
| CLK | in | VDDD | 32.768 kHz |
| RST_N | in | VDDD | Power-on reset, active low, asynchronous |
| EN | in | VDDD | Cycles run back to back while EN is high |
| OUT | out | VDD | 0.1 to 1.1 V into the ADC's 2 pF; VSS in power-down |
| READY | out | VDDD | High for 2 ms while OUT holds a valid reading |
| RES1, RES0 | out | VDDD | Which reading: 0 zero, 1 impedance, 2 voltage |
| TRIM5..TRIM0 | out | VDDD | The trim code found at wake-up |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 2.9 | 3.1 | 3.3 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 37 | 70 | C |
| Cell voltage | 2.0 | | 2.8 | V |
| Cell series resistance | 0.1 | | 10 | kohm |
| Cell capacitance across CELL (the bench cell) | | 1 | | uF |
| IBIAS | | 100 | | nA |
| CLK | | 32.768 | | kHz |
| Load on OUT: wire and ADC input, and the ADC's sampling capacitor switched on at READY | | 2 + 2 | | pF |

The three corners that every figure below is taken at are tt_37C_3v1 (typical process,
37 C, VDD 3.1 V, VDDD 1.2 V), ss_0C_2v9 (slow, 0 C, 2.9 V, 1.08 V, worst-case passives)
and ff_70C_3v3 (fast, 70 C, 3.3 V, 1.32 V, best-case passives).

## Operation

While EN is high the IP runs one cycle of about 49152 clocks (1.5 s) after another, the
first one as soon as EN and RST_N are both high. The logic times the active phases; the
always-on wake-up block (on VDDD, hv devices only) counts the sleep. Each cycle has these
phases.

| Phase | Length | What happens | Output |
|---|---|---|---|
| wake | 85 ms | Bias, references and the amplifier power up in trim mode (VZ = 0.6 V), inputs shorted | |
| trim | 6 x 56 ms | Successive-approximation search of the 6-bit trim code, MSB first, one comparison at the end of each bit | TRIM5..TRIM0 |
| settle | 81 ms | The zero reference returns to 0.1 V, the half-LSB element moves to centre the residue | zero reading (RES = 0), READY at the end |
| step | 100 ms | C1 holds the cell voltage before the step, the 5 uA step runs, C2 tracks the cell | |
| hold | 100 ms | Both bottom plates return to CELL, so T2 - T1 equals the drop; the loop settles | impedance reading (RES = 1), READY at the end |
| voltage | 20 ms | Gm1 becomes a unity follower of 0.35 x VCELL | voltage reading (RES = 2), READY at the end |
| sleep | 25600 clocks (781 ms) | The logic raises SLP; the wake-up block opens the header, so VDDL and the logic are off, and counts CLK; everything analog is powered down and IREF_EN is low | OUT, READY, RES1, RES0, TRIM5..TRIM0 at VSS |

The wake, trim and settle lengths are 1.5 times their settling to 0.05 mV at ss_0C_2v9
(settle bench), counted to where each is read. From the logic's release to SLP the active
part takes 23662 clocks, so a cycle is 49262 clocks (1.503 s, 0.22 % long).

Sample OUT while READY is high. Take the cell's series resistance as

    R = (OUT_impedance - OUT_zero) / (20 x 5 uA)

from the same cycle, and the cell voltage as OUT_voltage / 0.35. This is the series
resistance while R x C is well under the step's 100 ms; with more capacitance across the
cell the reading is an apparent resistance (Model, 33 uF record). The zero reading carries
the residual offset and the zero reference, so subtracting it removes both.

The ADC's sampling capacitor (2 pF) loads OUT when it connects at READY's rise, and the
follower's sink pulls it down to the zero at about 45 nA. Acquire for at least 60 us
after READY rises (cycle bench: 51.2, 58.1 and 43.7 us at tt, ss and ff at the zero, the longest of the
three readings, CI run of 317cad6; the capacitor starts at the previous reading; READY
stays high 2 ms).

The impedance reading has a floor of its own, the held difference T2 - T1 at zero drop: the
two reset switches' pedestals and the T nodes' drift over the step and the hold. With ideal
capacitors in the logic's whole sequence it is -4.7, -9.1 and -9.2 uV at tt, ss and ff, so
the reading sits 0.9 to 1.8 ohm low (hand runs of the floor bench's sequence with plain
capacitors, 2026-12-25); the model takes -14.0 uV (2.8 ohm) at tt from its short sh deck (CI run of 317cad6).
With the kit's MIM capacitor model the floor bench reads +156, +150 and -55.5 uV at tt, ss and ff (CI run of 317cad6), which is the simulator's
drift of a floating capacitor island, not the circuit's (signoff/pending, reading_floor).

The channel's gain from the cell's drop is 19.63 to 19.76 (transfer bench), so R read with
the nominal 20 is 1.2 to 1.8 % low; multiply by 20 / 19.7 if you need the centre. The gain
is not centred at 20, because the zero's corner spread would then put OUT above 1.1 V at
the 50 mV drop (signoff/pending, reading_tt_centred).

![One cycle](../docs/img/cycle.png)

*One cycle of the whole circuit at tt_37C_3v1 with a 2.4 V, 5 kohm bench cell: OUT and
READY (transistors, the logic in d_cosim, the extracted core). Drawn by make plots from the
cycle deck of the CI run of bb0105f, run again with its vectors written out; the circuit
and the deck are unchanged since.*

If EN or RST_N falls, the IP enters sleep at once: the wake-up block opens the header and
resets the logic, so every control bit takes the logic's reset level (the step off, the
bias down, both B plates off CELL, the T nodes at their reset level). While VDDL is low,
vgood holds each level shifter at that same level (1 for T1R and T2R, 0 for every other
bit), so losing VDDL or VDDD never makes a new sequence of switch edges. The next cycle
starts from wake when EN and RST_N are both high again.

## Power domains

| Domain | Supply | Contents |
|---|---|---|
| VDD | VDD pin | Every analog block, the level shifters' high side |
| always-on | VDDD pin | The wake-up block: sleep latch, 15-bit ripple counter with a current-limited CLK input, PMOS header, VDDL-good detector, the logic's reset, output clamps |
| switched | VDDL, from VDDD through the header | The logic, the level shifters' low side, vgood's sense input, the comparator's output |

VDDL has 80 to 88 pF of MOS decoupling inside the wake-up block, so the logic's clock edges
(about 3 pC a clock) move it by at most 37 mV (wakeup bench). The logic's reset is released
0.7 to 3.2 us after VDDL passes 0.9 VDDD (wakeup bench, the three corners), and held low
while the supplies rise (its detector's capacitor goes to VDDD).

## Characteristics

Every figure comes from one sign-off run: `.ci/run` on a clean clone of commit 317cad6
(2026-12-25), the sixth cut (the reading's floor, its centre and the ADC's load). Min and max span
the three corners and, where a row runs mismatch, its fixed-seed samples at tt_37C_3v1; typ
is the value at tt_37C_3v1 (the median of the samples for mismatch rows). Source
"schematic, extracted core" means that the bench simulates the drawn Gm-C core's
extraction (capacitance only) with every other block as its schematic and estimated wire
loads. The table is printed by `tclsh doc/plots/table.tcl values.csv` from that run's
spec/values.csv. Three rows miss their limits and are open in signoff/pending: the reading at tt once the
gain is centred, and the reading's floor with the kit's MIM model (nominal and 10 samples).

The ac deck holds the difference T2 - T1 at 25 mV, so its -3 dB frequency is at OUT near
0.6 V. The loop is slower near the zero reading: the same deck with the held difference at
0 (OUT 0.102, 0.110 and 0.095 V) gives 18.59, 18.58 and 18.89 Hz at tt, ss and ff (hand
run on 6ed039f, 2026-12-26). The crossing corners were not run at the zero.

The whole cycle's rows come from one transistor-level cycle at each corner, the logic in
d_cosim, from the release of EN to 5 ms after SLP (README, Results).

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Whole cycle: error of the cell resistance read from OUT (absolute), typical corner | 1.173 | 1.173 | 1.173 | % | max 5 | schematic, extracted core |
| Whole cycle: error of the cell resistance read from OUT (absolute), every corner | 1.173 | 1.173 | 1.599 | % | max 8 | schematic, extracted core |
| Gain from the cell's drop to OUT, impedance path, on the extracted Gm-C core | 19.63 | 19.72 | 19.76 | V/V | min 19, max 21 | schematic, extracted core |
| Input-referred offset after the start-up trim, worst of 30 mismatch samples (absolute) | 0.004465 | 0.1421 | 0.3821 | mV | max 1.0 | schematic, extracted core |
| Deviation from the best-fit line over 0 to 50 mV, in % of full scale | 0.04524 | 0.09121 | 0.1239 | % | max 0.5 | schematic, extracted core |
| -3 dB frequency, on the extracted Gm-C core, at a 25 mV held difference (OUT near 0.6 V); lower near the zero reading | 20.29 | 21.13 | 22.42 | Hz | min 15, max 30 | schematic, extracted core |
| Active supply current, excluding the forced step | 0.5099 | 0.5099 | 0.5099 | uA | max 1.2 | schematic, extracted core |
| Powered-down current | 9.014 |  | 9.014 | nA | max 50 | schematic, extracted core |
| Model's gain against the transistors' (absolute error) | 0.1299 | 0.1299 | 0.1299 | % | max 2 | model and block schematics |
| Input-referred offset before the trim, sigma of 30 mismatch samples (printed) | 3.468 | 3.468 | 3.468 | mV | printed | schematic, extracted core |
| Voltage path: error of the 0.35 scale (printed) | -0.4989 | -0.4492 | -0.4022 | % | printed | schematic, extracted core |
| Input-referred noise 1 to 21 Hz rms, both samples' kT/C included; an estimate from .noise | 44.07 | 48.39 | 52.7 | uV | max 60 | schematic, extracted core |
| Phase margin of the Gm-C loop, impedance path | 89.55 | 89.55 | 89.56 | deg | min 60 | schematic, extracted core |
| Phase margin of Gm1 as a unity follower, voltage path | 82.48 | 83.2 | 83.76 | deg | min 60 | schematic, extracted core |
| Failed checks of the logic's self-checking bench around the model | 0 | 0 | 0 | count | max 0 | logic, Icarus |
| Unknown output bits after reset, Icarus | 0 | 0 | 0 | count | max 0 | logic, Icarus |
| Routing and antenna violations of the logic's stock flow | 0 | 0 | 0 | count | max 0 | logic, stock flow |
| Worst setup slack at the slow corner, 5% derate | 2.441e+04 | 2.441e+04 | 2.441e+04 | ns | min 0 | logic, stock flow |
| Worst hold slack at the fast corner, 5% derate | 0.093 | 0.093 | 0.093 | ns | min 0 | logic, stock flow |
| DR-8, P3-4: highest output of a shifter whose reset level is 0, while VDD is up and VDDL is 0 | 0.003883 | 0.005059 | 0.006482 | V | max 0.3 | schematic |
| P3-4: lowest output of a T1R or T2R shifter (reset level 1, lvlshift1) while VDD is up and VDDL is 0, in % of VDD | 100 | 100 | 100 | % | min 95 | schematic |
| P3-2: supply current with EN low (sleep with the counter cleared), I(VDD) + I(VDDD) + I(CELL), 200 clocks of the crystal's sine | 2.646 |  | 2.646 | nA | max 50 | schematic, extracted core |
| P3-2: from the release of EN and RST_N to the logic's PD_N, the first cycle's start (the whole cycle, logic in d_cosim) | 0.06978 | 0.07809 | 0.07809 | ms | max 1 | schematic, extracted core |
| P3-3: VDDL 5 ms after the logic's SLP, the header open (below vgood's lowest trip, 0.53 V) | 2.172e-06 | 1.855e-05 | 5.637e-05 | V | max 0.3 | schematic, extracted core |
| P3-4: T2's reset switch held closed (the lvlshift1 output at VDD) 5 ms into sleep, VDDL collapsed | 2.9 | 3.1 | 3.3 | V | min 2.6 | schematic, extracted core |
| Highest of READY, RES1, RES0 and TRIM5..TRIM0 from 1 ms after SLP to the run's end (clamped to VSS in sleep) | 5.091e-20 | 2.588e-17 | 2.588e-17 | V | max 0.1 | schematic, extracted core |
| Whole-cycle reading error (absolute) at the typical corner, at most 1 % once the channel's gain is centred at 20 | 1.173 | 1.173 | 1.173 | % | max 1 | schematic, extracted core |
| The impedance reading at zero drop, (OUT_impedance - OUT_zero)/20, through the logic's settle, step and hold sequence after the trim search (absolute) | 55.51 | 156.1 | 156.1 | uV | max 50 | schematic |
| The reading's floor at zero drop, every one of 10 mismatch samples (absolute) | 2.29 | 164.3 | 263.1 | uV | max 50 | schematic |
| Longest time from READY's rise until OUT is within 0.25 mV of the ADC's sample, the 2 pF sampling capacitor switched on at READY and holding the previous reading; at most half of READY's 2 ms | 43.7 | 51.2 | 58.1 | us | max 1000 | schematic, extracted core |
| Output zero read by the whole cycle (0.1 V +-15 %) | 0.08859 | 0.09627 | 0.1046 | V | min 0.085, max 0.115 | schematic, extracted core |
| OUT at the 50 mV drop, within the ADC's 0.1-1.1 V | 1.076 | 1.089 | 1.098 | V | max 1.1 | schematic, extracted core |
| Gm1/Gm2 - 1, sigma of 30 mismatch samples (core with the real bias, loop closed by the divider; slopes from +-5 mV steps on each OTA) | 0.5583 | 0.5583 | 0.5583 | % | max 0.9 | schematic, extracted core |
| The amplifier's own input-referred offset at VZT = 30 mV, trim DAC off its drains, sigma of 30 mismatch samples (3 sigma inside the +-16 mV trim range) | 3.558 | 3.558 | 3.558 | mV | max 4 | schematic, extracted core |
| Gain of the trimmed chain from the held difference T2 - T1 to OUT, every one of 10 mismatch samples (sh's k_sh, about 0.99, is not in it: the transfer bench shows it at every corner) | 19.64 | 20.08 | 20.26 | V/V | min 19, max 21 | schematic, extracted core |
| Deviation from the best-fit line over the held 0 to 50 mV, in % of full scale, every one of 10 mismatch samples, each trimmed first so that Gm1's pair sits at its offset | 0.005429 | 0.0204 | 0.06714 | % | max 0.5 | schematic, extracted core |
| Error of FB/OUT against 1/20, sigma of 30 mismatch samples | 0.138 | 0.138 | 0.138 | % | max 0.15 | schematic |
| The trim DAC's code 31 to 32 step, referred to the input by the chain's measured gain (trim mode) | 0.5182 | 0.5494 | 0.5903 | mV | max 0.6 | schematic, extracted core |
| The trim DAC's reach at the input, the smaller of codes 63 and 0 from the middle of codes 31 and 32 | 16.34 | 17.34 | 18.62 | mV | min 16 | schematic, extracted core |
| The load step's current into CELL, 50 ms into a 100 ms step (5 uA +-2 %) | 4.997 | 4.998 | 4.998 | uA | min 4.9, max 5.1 | schematic |
| The load step's current over 10 mismatch samples (5 uA +-2 %) | 4.912 | 4.982 | 5.09 | uA | min 4.9, max 5.1 | schematic |
| With STEP held on, the step ends by itself within 120 to 250 ms | 143.9 | 175 | 212.2 | ms | min 120, max 250 | schematic |
| Change of the held drop T2 - T1 from the start of hold to READY (97.9 ms), either sign, worse of CELL 2.0 and 2.8 V | 0.07237 | 0.07237 | 0.1302 | % | max 0.2 | schematic |
| The comparator's input offset at VZ = 0.6 V with the IP's source impedances, kickback included (bisection of the trip point), sigma of 30 mismatch samples | 1.889 | 1.889 | 1.889 | mV | max 3 | schematic |
| Offset left by the logic's trim, no mismatch, as the whole cycle reads the zero: within half the smallest LSB over the corners (0.518 mV at ss_0C_2v9, dac bench) | -0.1403 | -0.1291 | -0.07349 | mV | min -0.26, max 0.26 | schematic, extracted core |
| Gain of the real-number model through cycles of cabimon_ctrl, its parameters from the block simulations at the corner: a block slip moves model and transistors together, which model_gain cannot see | 19.71 | 19.71 | 19.71 | V/V | min 19, max 21 | model and block schematics |
| P3-1: the always-on domain's own VDDD current in sleep, counting on the 32.768 kHz sine, averaged over 32 clocks from 4 clocks after SLP | 6.796 |  | 6.796 | nA | max 20 | schematic |
| Lowest VDDL below VDDD while awake, the logic's clock edges (3 pC scaled by VDDD) drawn from VDDL at each rising CLK | 33.34 | 34.83 | 37.44 | mV | max 50 | schematic |
| RSTL_N rises after VDDL reaches 0.9 VDDD, the earlier of the wake at EN and the wake at the count's end | 0.7148 | 1.266 | 3.229 | us | min 0 | schematic |
| P3-3: clocks from SLEEP's set by SLP to its clear; with the logic's 23662 clocks from RSTL_N's release to SLP the cycle is 49152 clocks +-1 % (the counter preset 48 clocks before its end, so the decode and the last stages run in transistors) | 2.56e+04 | 2.56e+04 | 2.56e+04 | clocks | min 24998, max 25982 | schematic |

## Current from VDDD

The logic runs on the switched rail VDDL, which the wake-up timer turns off in sleep, so
it draws current only while awake. Its VDDL current is the Liberty leakage of its
synthesised cells in the logic's own states (the library scaled to the corner by a
transistor-level check of four cells) plus its dynamic current, OpenROAD's report_power of
the synthesised netlist at typ_1p20V_25C with the activity of a gate-level run of the
active cycle, scaled to the corner by VDDD / 1.2 V. Both come from make logic
(build/logic/leakage.spice).

| Corner | Leakage while awake | Dynamic while awake | Source of the leakage |
|---|---|---|---|
| tt_37C_3v1 | 72.2 nA | 79.0 nA | typ_1p20V_25C x 1.49 |
| ss_0C_2v9 | 240.6 nA | 71.1 nA | slow_1p08V_125C (a bound) |
| ff_70C_3v3 | 1738 nA | 86.9 nA | slow_1p35V_125C x 5.68 |

The logic draws 2.41 pC from VDDL each clock period at typ, which sizes VDDL's decoupling.
The dynamic figure has no clock tree and no wiring, since the synthesised netlist has
neither.

## Logic

The logic (rtl/cabimon_ctrl.sv) synthesises to 340 of the kit's cells with 46 flops
(5024 um2 of cells, Yosys). It times the active part of the cycle, from the release of
its reset to SLP, in exactly 23662 clocks; the wake-up timer counts the rest. The kit's stock OpenROAD flow places and routes it on a die of
152.3 x 152.3 um with 502 cells (fill left out), and the routed layout is timed at the slow and the fast
library, one at a time, with a 5 % derate (flow bench). Its self-checking bench runs it
against the real-number model of the channel for ten whole cycles with offsets across
+-16 mV, and an Icarus reset test counts the outputs left unknown after reset. The
characteristics table gives the bench's failures, the unknown outputs, the flow's
violations and its setup and hold slack.

## Model

A real-number SystemVerilog model of the channel (model/cabimon_model.sv, described in
[docs/model.md](../docs/model.md)) takes its parameters from block simulations at the
corner, and the model bench compares its gain with the transistors'. It carries the
records that are too long for ngspice, each a make target on one core
([docs/model-records.md](../docs/model-records.md), all at tt_37C_3v1, model figures).

| Record | Command | Result |
|---|---|---|
| 1000-point linearity | `make model-linearity` | gain 19.687, 0.043 % of full scale |
| 1000 cycles with kT/C noise | `make model-noise` | 42.0 uV rms at the input, 8.3 ohm rms of apparent R |
| 33 uF across the cell | `make model-cap33` | a 10 kohm cell reads 2569 ohm (the step charges the capacitor) |
| 100 ohm to 10 kohm against 2.0 to 2.8 V | `make model-sweep` | worst resistance error 1.63 %, worst voltage error 0.51 % |
| trim over 1000 offset draws | `make model-trim` | residue sigma 0.158 mV, range -0.28 to +0.27 mV |

With a supply capacitor across the cell (the reference dissertation's 33 uF, chapter 4), the
100 ms step does not reach the cell's series resistance above about 1 kohm, and the
reading becomes an apparent resistance: read it against a table of this record, not as R.

## Curves

![Transfer and linearity](../docs/img/transfer.png)

*OUT at READY against the cell's drop at the three corners, and each corner's deviation from
its best-fit line (transfer bench, CI run of 3fe0506).*

![Frequency response](../docs/img/ac.png)

*Small-signal response from the held difference to OUT at tt_37C_3v1 with 2 pF on OUT, at
a 25 mV held difference (OUT near 0.6 V); lower near the zero reading (Characteristics)
(ac deck of the CI run of 3fe0506, run again with its curve written out).*

![Offset before and after trim](../docs/img/trim_residue.png)

*The amplifier's own offset before the trim and the offset left after the search, 30
mismatch samples at tt_37C_3v1 (trim bench, CI run of 3fe0506).*

![Gm-C core layout](../docs/img/gmc_core_layout.png)

*The drawn Gm-C core (layout/gmc_core.tcl): both OTAs' input pairs and mirrors in
common-centroid arrays with dummies, the 20 pF MIM capacitor beside them.*
