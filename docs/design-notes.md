# Design notes: failures met, with cause and fix

Each entry is a design failure met while building cabimon: what was seen, its cause and the
fix. Figures name the run that showed them.

## Logic (rtl/cabimon_ctrl.sv, tests/logic)

- **Abort-order check against the wrong state.** The first DR-8 bench assumed B1C was
  still closed when EN fell during the step; the cycle had already opened it in settle.
  Cause: the check read the plan, not the sequence. Fix: the check compares against the
  switch states at the abort edge (tests/logic/tb_dr8.sv).
- **Icarus `$isunknown` on a concatenation inside a function** returned true with every
  bit known (Icarus 13). Fix: the benches test `(^v) !== 1'bx`.
- **Icarus 13 refuses `@(x iff cond)` and use before declaration** in the benches. Fix:
  those lines rewritten.
- **Reset test blind to a missing reset.** The first reset test toggled the clock for three
  periods with RST_N, EN and CMP unknown before asserting reset. It counted 0 unknown
  outputs on a copy of the logic whose HALF had no reset. Cause: with RST_N unknown,
  `if (!RST_N)` takes the else branch, so the synchroniser released the internal reset,
  a cycle started and HALF was set by the sequence before reset came. Fix: the inputs stay
  unknown with no clock edge until RST_N falls, so every flop is still unknown then
  (tests/logic/reset_unknowns.sv). The same copy now counts 1.
- **Icarus 13 has no unpacked structs** ("sorry: Unpacked structs not supported"). Fix:
  tb_channel keeps its cases in parallel arrays.
- **d_cosim costs far more timepoints than planned.** The plan budgeted one timepoint per
  clock edge (65 k per simulated second); ngspice takes about 1.17 M timepoints and 45 s of
  wall time per simulated second for the logic alone (hand deck of the wrapper, 0.9 s
  simulated in 40 s), because the clock source's breakpoints restart the step four times a
  period and d_cosim is stepped at every analog timepoint. Slower clock edges helped little
  (1 us edges: about 24 timepoints a period). Consequence: the whole-circuit benches
  (cycle, supply, trim) are the longest runs of CI; they keep the real clock.

## Switches, comparator, level shifters (cells/sh, mux, comparator, vgood, lvlshift)

- **Comparator kickback with unequal sources.** The first StrongARM decided +-2 mV right
  with equal 10 kohm / 3 pF sources, but with the IP's sources (OUT: about 0.7 Mohm and
  2 pF; VZ: 15 Mohm and 3 pF) about 80 fC of common-mode kick left the input gates as CK
  rose and became 9 to 13 mV of difference: Q was always 1 at +-2 mV (block bench, tt). A
  weaker tail cut the kick from 39 to 13 mV, not enough. Fix: the inputs are sampled onto
  two matched 0.49 pF MIM capacitors through small NMOS switches that open 6 to 14 ns
  before the tail turns on (an rhigh/MIM delay and a NAND/NOR pair order the edges); the
  kick lands on the isolated gates. Input-referred error from kickback now under 0.03 mV
  at tt, ss and ff (bisection on the decision, block bench); it was -4.8 mV.
- **Comparator delay stage overshoot.** A first delay (an inverter with a weak long NMOS)
  gave 1.4 ns of separation and coupled its node above VDD; ngspice stopped with 'timestep
  too small' at CM 0.6 V with 2 ns edges. Fix: the rhigh + MIM delay squared by two
  inverters (6 to 14 ns, no overshoot).
- **Overlap in sh on slow bit edges.** With 1 us ramps on a control bit, the NAND/NOR
  non-overlap outputs sat half on and both B2 switches conducted. Fix: each bit is squared
  by inverters before the gates.
- **T2 driven below VSS.** T2 dipped to -0.44 V when B2 went to VSS with T2's reset on,
  the B2 pull-down being fast against the minimum reset switch. Fix: the B2-to-VSS NMOS is
  0.35u/20u; the dip is -49 mV.
- **Mux leakage at ff.** The NMOS beside INN1 at l = 0.45 um leaked 9 pA at ff 70 C; at
  l = 3 um it is ten times less, still over the 10 uV budget at T1 = -60 mV at ff (18 uV
  per hold, junctions forward biased). Open.

## Bias, core, references (cells/bias, gmc_core, vref, trimdac, stepgen)

- **Series stacks stalled ngspice.** Stacks of w=1u l=20u units in series (the
  series-parallel division) hold femtofarads at nanoamperes on their inner nodes; PMOS
  stacks whose nodes float while the bias starts stopped transients with 'timestep too
  small' at the IBIAS node once vref loaded VBP, and long NMOS stacks broke operating
  points. Fix: each stack is one device of the same W/L (w=1u, l = N x 20 um), which is
  what the series association is equivalent to.
- **The cascoded reference diode had no current path at power-up**: the pin rose to the
  reference's compliance and VBN with it until VBNC was up. Fix: a diode-connected NMOS
  from the pin to the cascodes' source carries IBIAS until then.
- **The Gm pair's gate loaded the sampling capacitors.** With the first pair (2u/28u,
  56 um^2 of gate) each T node carried about 0.15 pF: k_sh = 0.97 and the gain was 19.2 at
  tt and 18.9 at ff (ac bench, sim). Fix: the pair at the same W/L, 1u/14u (a quarter of
  the gate): gain 19.68, 19.70, 19.44 at tt, ss, ff (ac bench's 1 Hz gain, sim). The cost is
  offset: 1.2 mV a device instead of 0.6 mV, inside the pre-trim budget.
- **No operating point with Gm2 off.** In the voltage path Gm2's tail switch opens and its
  inner nodes float; ngspice found no operating point for the stab bench's voltage copy.
  Fix: the disabled OTA parks its pair's sources and its output at VSS.

## Drawn core (layout/gmc_core.tcl)

- **The longer units did not fit the floor plan.** With the loads at l=80u and the 1/4
  units at l=320u (R-2), `make layout` stopped with "no free column for g1_dac (TRIMP)": the
  load array (63 +- 40 um from the axis) covered the NMOS cascodes at 92 um, and each 1/4
  array (96 +- 160 um) crossed the axis into the other OTA's. Fix: the positions follow
  from the lengths. The cascodes start 10 um past the loads, the 1/4 arrays 6 um from the
  axis (320 um each, Gm1 and Gm2 still side by side), the PMOS mirror sits beside the tail,
  and the four MIM squares stand in one row beside Gm2, since a 2 x 2 block would set the
  height at 117 um. `make layout`: 902.9 x 78.9 um, 71240 um2 (before: 494.5 x 116.6 um,
  57655 um2; with the arrays moved alone: 779.2 x 116.6 um, 90850 um2).
  `signoff run signoff/gmc_core.toml`: SIGNOFF PASS, core_bandwidth 21.13, 20.28 and
  22.44 Hz at tt_37C_3v1, ss_0C_2v9 and ff_70C_3v3.
- **A load's gate column blocked a switch's gate.** With the loads at 60 um from the axis,
  `make layout` stopped with "no free gate column for g1p (VSS)": g1p's 0.5 um gate at
  x = -60 has room for one column only, and the load's gate column held that x. Fix: the
  loads stay at 63 um.

## Simulation set-up

- **No operating point of the amplifier with ngspice's defaults.** gmin 1e-12 S across
  every junction is a picoampere per volt, the size of the DAC's units; op failed (gmin and
  source stepping) and the fallback left the bias lines unstarted. gmin 1e-15 found the
  point at tt but not at ss; 1e-14 does at tt, ss and ff.
- **Power-up transients stopped** ('timestep too small' at the VDD node, 0.5 ms in, as the
  bias lines started) with abstol 1 pA and chgtol 10 fC, coarser than the DAC's 66 pA units.
  Fix: abstol 1e-15 A and chgtol 1e-18 C for every run.
- **T nodes held by 1e12 to 1e14 ohm** in the small-signal benches floated up by volts on
  the input pair's gate leakage, and the operating point failed. Fix: a bias tee (1e15 H)
  sets their DC.
- **A bench error: the clock's pulse width was 15.26 ms**, not us, in the first cycle,
  supply and trim decks, so the clock never toggled. Found reading a deck; fixed.
- **Whole-circuit runs are far slower than planned.** About 11 ms of ngspice a timepoint
  (about 550 MOS in OSDI PSP, 3 ms a Newton iteration) and 10 to 15 timepoints a clock
  period: the first 10 ms of the cycle took 120 s with a sine clock and tmax 12 us, 185 s
  with a 1 us-edge pulse, and 30 ms took 437 s with the 20 ns-edge pulse (hand runs of the
  cycle deck, tt). The whole-circuit benches use the sine clock and reltol 1e-3 (81 s for the
  first 10 ms); a 0.9 s cycle is still tens of minutes, and the trim bench's 30 samples do
  not fit CI (offset row pending).

## Open at the first sign-off run

- **Held difference leaks away at ff, 70 C.** The transfer bench at ff_70C_3v3 read a gain
  of 9.95 with 5.3 % INL (CI run of the first cut): the hold is read 60 ms after B1
  returns to CELL, and by then T2 has lost half of its charge. Cause: the subthreshold
  off-current of the minimum NMOS switches on T2 (its reset to VSS, w 0.35 um l 0.45 um,
  and the Cx switch to TX, which sits at VSS), a few pA at ff and 70 C against 5 pF. A hand
  run of sh alone at ff (49.4 mV held, read 59 ms later) gave 22.4 mV; with both switches at
  l = 4 um, 47.5 mV (4.6 % lost). Not yet in the cell: the fix needs the leakage cut further
  (a switch whose off source follows the T node, or longer devices) and the charge
  injection of the longer gates checked; the gain and linearity rows at ff stay pending.
- **stepgen's timer crawled at ss_0C.** With the timer capacitor's top plate on the timing
  node (at VDD while idle), ngspice took over 10 minutes for 3 ms at ss_0C_2v9 with gmin
  1e-14 (block bench). This is why the whole-circuit runs at ss_0C_2v9 (transfer, vpath,
  cycle) did not end within their limits in the first sign-off run. Fix, on branch
  core-followup and not yet on main: top plate on VDD and an estimated 60 fF bottom-plate
  parasitic on the node; with it the block's wake-up runs take 2 to 10 s at every corner.
- **stepgen's timer current.** One long PMOS (l = 200 um) at 20 pA came out 2 times off
  and drifted over corners; a regenerative latch on the timing node stalled ngspice. Fix:
  unit-count mirrors (19.5 pA by unit count) and a PMOS detector with hysteresis; time-out
  176, 213, 144 ms at tt, ss, ff (block bench).
- **DC error from abstol.** ngspice's 1 pA abstol put 10 mV on OUT in a DC run of the
  core (block bench); abstol 1e-15 A (as above).
- **Trim DAC's window.** LSB <= 0.6 mV with a range of at least +-16 mV leaves +-8 %, while
  the pair's gm/Id moves 14 % from ss_0C to ff_70C: the diode count went 44, 47, 46 (46 on
  core-followup) to keep LSB 0.545, 0.511, 0.589 mV at tt, ss, ff. A unit current that
  tracks the pair's gm would give margin.
- **vref's settling estimate** was off by a factor of 1000 (20 Mohm x 0.4 pF is 8 us, not
  8 ms); measured settling to 0.1 % in about 1 ms after wake and after TRIMM falls.

## CI

- **CI takes 69 minutes on 8 cores**, not the 30 aimed at: `.ci/run` on a clean clone of
  commit a2b6b0f ran from 22:08 to 23:17 on 2026-12-23, set by the whole-circuit runs
  (cycle and supply, 0.9 s each with the logic in d_cosim) and by the runs at ss_0C_2v9 that
  stop at their limits (transfer and vpath 40 minutes, cycle 60). That run ended SIGNOFF FAIL
  only because the pending list did not yet hold the rows it missed; the list now holds
  exactly the items that failed there. It also showed a fault of .ci/run itself: under
  `set -o pipefail` a failed `make check` left the script before its summary lines; fixed.

## Second cut: trim, supply and cycle benches, logic

- **Half-LSB unit on the wrong side (R-1).** The logic steered the half unit to TRIMP
  (raising OUT) during the search and to TRIMN after it, so the search's residue, which
  lies within one LSB below VZ, moved a further half LSB down: [-1.5, -0.5) LSB. Seen in
  the first cut's cycle runs (-0.37 mV at tt, -0.34 mV at ff). Fix: HALF is low during the
  search and rises with the end of the trim (rtl/cabimon_ctrl.sv). tests/logic/tb_residue.sv
  runs nine offsets across the range on a stand-in amplifier and DAC: the residue stays
  within +-1 Iu (+-LSB/2); on the old logic all nine fell outside (-1.4 to -2.9 Iu).
- **The whole top level has no operating point.** The trim bench's first form, the top
  level with a static sequencer, failed every operating point at tt (gmin and source
  stepping, then the transient op) after 94 s. The chain alone found it in under a second;
  with the VDDD-good detector and one level shifter added it failed again, since their
  nodes sit at leakage currents. Fix: the trim bench runs on the signal chain with the
  comparator's clock through the real shifter and detector, and operating-point hints for
  the detector's stack and the shifter's latch.
- **One trim sample lost its last operating point.** With hints at the trim-mode levels
  (OUT and VZ at 0.6 V), sample 20 of 30 found no operating point once TRIMM fell
  (signoff sim trim, tt, 30 samples). Fix: the hints follow the mode (tm parameter).
- **ngspice's control language.** `alterparam a=1 b=2` sets nothing useful (one parameter a
  call); a vector made by `let` lives in the plot current at the time, so it is lost with
  the next analysis unless made in the const plot; `vector(1)` is a scalar and cannot be
  indexed; a failed `while` condition is an error that does not stop the run. The trim
  bench keeps its state in const-plot vectors and stops with `quit 1` unless all six
  trials ran.
- **Supply bench stopped at switching edges.** Driven from the bench sequencer with no
  clock, the whole circuit ran 0.83 s of the cycle in 167 s, then stopped with 'timestep too
  small' at node VDD at B2's return to CELL; with reltol 1e-4 or tmax 20 us it stopped at a
  comparator clock edge instead (hand runs of the deck at tt). Cause: the supply node had
  only the source's 1 ohm and the devices' capacitance. Fix: 10 nF of on-chip decoupling on
  VDD and VDDD; the run then ends in 131 s.
- **Cost of the cycle bench.** Hand runs of the first 40 ms of the cycle deck at tt with
  `.option acct` (machine shared with other runs, so the wall times are inflated; the
  counts are not): tmax 12 us, chgtol 1e-18: 8626 timepoints (1387 rejected), 37366 Newton
  iterations, 326 of 368 s in device evaluation. tmax 15 us: 7974 and 33520. abstol 1e-13:
  8420 and 36795. chgtol 1e-16: 6707 and 32872. tmax 15 us with chgtol 1e-16: 6030 and 28728
  (82 s on a quieter machine). The clock costs about 4.6 timepoints a period and 4.8
  iterations a timepoint, most of them at the adc_bridge's threshold crossings. A digital
  clock (XSPICE d_osc into d_cosim) would cost one event an edge, but Icarus stopped with
  'time reversal in Icarus Shim VPI' at the first edge, since ngspice rejects analog steps
  after d_cosim has advanced. The cycle bench now uses tmax 15 us and chgtol 1e-16.

## Second cut: sampling switches, step, core matching, the drawn core, simulator

- **Held drop leaked away at ff 70 C (fixed).** Every off NMOS on a T node had its gate
  and one end at VSS, so each leaked about 1.2 pA at 50 mV and the loss depended on the
  drop: 79 % of the held drop lost in 97.9 ms at ff_70C_3v3 (hold bench on the first-cut
  cells). Fix: the T nodes, Cx and the mux's middle node rest at VR (about 0.27 V, a
  follower at VBNC over 6.25 nA with 1 pF, cells/vrst.spice), so every off switch has its
  gate 0.27 V below both of its ends, which cuts its leakage about 1e4 times. Loss 0.05,
  0.06 and 0.09 % at tt, ss and ff (hold bench, schematic of sh and mux).
- **Unequal C_T in hold.** The cell's 50 mV recovery moved T1 and T2 unequally because
  only T1 carries the mux. Fix: a copy of the mux's on switch and 2 fF on T2. The loss at
  ss went from 0.197 % to 0.057 % (hold bench).
- **R-7, the voltage path's offset at ff.** T2's reset, off with its source at VSS, leaked
  about 1 pA from T2 (0.7 to 1 V) onto Cx and C2 during the 30 ms of the reading: -11.5 mV
  and -0.77 % at ff_70C_3v3. Fix: T2's reset level R2 is VSS only while CX and T2R are
  both on, and a delayed, skewed gate returns it to VR once the switch is off: -1.9 mV and
  -0.30 % at ff (vpath bench). What remains is C_T on T2 and TX (about 45 fF).
- **The kit's MIM model on floating nodes.** Each cap_cmim unit has 55 mohm in series; with
  seven units on a T node ngspice's rounding leaves about 30 fA of error current there, so
  a floating T node droops by tenths of a millivolt. The hold bench's 0.6 to 0.8 mV offset
  is mostly this (plain capacitors: -0.03 mV, hand run of the hold deck at tt); expect the
  same in the transfer and cycle benches' zero.
- **Step current 0.8 to 1.0 % high.** The mirror units sat at Vds 0.6 V against 0.25 V in
  the IBIAS diode. Fix: stepgen's local cascode gate is a diode at the density of the VBNC
  generator (w=1u l=160u): 4.998, 4.998 and 4.997 uA at tt, ss and ff (step bench). Its
  spread over mismatch, about 1.2 % sigma, comes almost all from the bias cell's four
  diode units.
- **stepgen's timer was not the ss crawl.** With the timer capacitor turned round (top
  plate on VDD, 60 fF estimated on CT) the step bench ran in about 17 s at ss_0C_2v9, as
  before the change; the whole-circuit crawl had another cause (below).
- **Whole-circuit runs crawled at ss_0C_2v9 (fixed).** The supply deck reached 4 us in
  105 s. It was not the time step: over the first 3.3 us ss took 1939 Newton iterations
  against 2903 at tt, but 42 ms each against 2.9 ms. At t = 0 every rail is at 0 V, and at
  ss 0 C about 230 nodes have pivots below ngspice's pivtol of 1e-13 S (vgood's D at 2 fS;
  3 such nodes at tt 37 C). The solver then ordered the matrix by pivot size and kept it all
  run: 55682 fill-ins against 3627. gmin does not change it. Fix: pivtol 1e-18 for every
  run (signoff/cabimon.toml). The supply deck at ss_0C_2v9 then ran 930 ms in 187 s, and
  the figures at tt did not move (hand runs of the supply deck).
- **Operating points at ss_0C_2v9 depend on the VBNC hint.** The stab bench found none
  there with hints at tt levels; with PMOS hints taken from VDD it converged for some VBNC
  hints (0.93, 1.0 V) and not for others (0.89, 0.91, 0.95 V), and the fallback transient
  op left the bias dead. Fix: the chain benches retry a list of VBNC hints until the bias
  lines are up; the trim bench also hints VR and the T nodes.
- **Gm1/Gm2 matching over budget at four times the area (R-2).** core_dc gave sigma 0.92 %
  (30 samples, tt) with the loads at 2u/40u and the 1/4 units at 2u/160u: the NMOS 4:1
  mirrors at gm/Id of about 13 /V dominate. Fix: loads and 1/4 units at twice the length
  (2u/80u, 2u/320u, inversion level about 20): 0.654 %; pre-trim sigma 2.77 mV.
- **Divider ratio.** 1u/706u rhigh units gave a ratio sigma of 0.196 % (div_dc, 30 samples).
  Fix: 1.4u/1000u, the same 1 Mohm: 0.138 %.
- **The drawn core's LSB.** The layout draws the input pair as two halves of w=0.5u; their
  gm is slightly higher than the schematic's w=1u device, so the trim DAC's LSB at the
  input fell by 2 % and the range at ss_0C_2v9 to 15.99 mV (dac bench, extracted core).
  Fix: the DAC's reference diode at 46 units instead of 47: range 16.3 mV at ss, LSB
  0.590 mV at ff.
- **core_dc at VZT = 5 mV clipped OUT** for offsets below -5 mV (a bench error). Fix: the
  amplifier's own offset is taken at the trim level, VZT = 30 mV.
- **dcgain lost its operating point with TRIMM low** in 2 of 30 samples. Fix: a nested DC
  sweep brings TRIMM from VDD to 0 by continuation from the trim-mode point.
- **The comparator bench's operating point** needed gmin stepping to fail and 20 s of
  source stepping. Fix: hints for the latch nodes; about 2.5 s a trial.
- **Layout: the Magic generator clamps cap_cmim to 30 um.** Fix: wmax 60 lmax 60 in the
  generator call.
- **Layout: no free column while wiring.** The gate columns of the long devices sat at the
  middle of the gate and blocked the small cascodes' columns. Fix: gate columns start near
  the inner end, and pins of one net may share a column.
- **Layout: first DRC run (M1.d, M2.c1, M2.d, M3.b, V3.b).** Narrow contacts with too
  little Metal1, a short Metal2 end over the ring tap's Via1, too little Metal2 on tied
  and dummy contacts, same-net columns closer than 0.6 um. Fix: pads on each, and
  same-net columns identical or 0.6 um apart. A later M1.b notch came from a pad that ended
  0.02 um short of the guard ring.
- **LVS refused ideal elements.** The schematic's estimated wire loads (cparasitic) have no
  layout counterpart. Fix: removed once every bench simulates the extracted core.
- **Operating points that fall to VBNC = 0.** With pivtol 1e-18, the sign-off rehearsal
  (signoff run on commit 8c8ce9f) found no powered-up operating point of the stab bench at
  ss_0C_2v9 for any VBNC hint: each landed with VBNC near 5 mV. A hint for the reset level
  VR (0.26 V) made it start (hand runs; the trim bench had shown the same: without the VR
  hint its op failed, with it VBNC came to 0.966 V). Fix: VR hints in stab, trim, dac and
  dcgain. Not robust yet: at the crossing ss_0C_3v3_wcs the stab bench now finds no
  powered-up point, where it did before the VR hint (docs/crossings.md).
- **A wrong operating point that passed the powered-up check.** In the rehearsal, sample 26
  of the trim bench found its residue's operating point (TRIMM low) only at the third VBNC
  hint, +0.335 mV, after two failed attempts that voided the run. The same sample by DC
  continuation (TRIMM swept from VDD to 0 from the trim-mode point) gives -0.329 mV, which
  agrees with its trials (code 34, the last trial 0.26 mV below VZ at OUT, half an LSB added
  by HALF). Fix: the residue is taken by that continuation; no error line, no retry needed.

## CI of the second cut

- **CI time.** `.ci/run` on a clean clone of commit 20b7d88 (2026-12-24) took 2651 s on 8
  cores and 200.6 core-minutes of CPU: over the aim of 30 minutes, at the aim of 200
  core-minutes. The three whole-cycle runs with the logic in d_cosim set the wall time: 1878,
  1854 and 1987 s at tt, ss and ff, against an aim of 15 minutes each. The clock's
  threshold crossings cost about 4.6 timepoints a period (above); tmax 15 us and chgtol
  1e-16 took a quarter of the iterations off, not the half that the aim needs. On a 2-core
  machine the same CPU time is about 100 minutes, inside CI's two hours. A second run on a
  clean clone of commit 2215cdf, with the machine otherwise idle, took 2661 s and 203.5
  core-minutes. Open: a cheaper clock into d_cosim (a digital clock stopped Icarus with
  'time reversal').
- **The logic's search against the trim bench's (make trim-seeds, not like for like).**
  `make trim-seeds` on commit 259fafb (2026-12-24) ran the whole cycle with the logic in
  d_cosim and the trim bench on samples 1 to 3 at tt. The cycle's logic chose codes 38, 42
  and 26 and left 0.358, 0.234 and 0.031 mV at the zero; the trim bench chose 22, 32 and 32
  (residues 0.180, 0.327, -0.233 mV). The codes cannot be compared: ngspice draws each
  device's mismatch in netlist order from the sample's seed, and the trim bench's chain has
  other devices than the whole top level, so the same seed is another die (the pre-trim
  offsets differ as well). Open: a trim search on the whole top level (it has no operating
  point, above) or the chain's draws pinned to the top level's, before the two searches can
  be shown to choose the same code. What the run does show: the logic's own search on three
  mismatch samples of the whole circuit leaves at most 0.36 mV. (Closed in the third cut,
  below: the trim bench now draws the top level's die.)

## Third cut: the cycle's clock (three attempts, not met), the trim on the same die

- **The cycle bench still takes about 31 minutes a corner; the aim is 15.** The first
  attempt (tmax 15 us, chgtol 1e-16, second cut above) took a quarter of the iterations
  off. The second and third, on a digital clock, are below; both were dropped, and the
  bench keeps the crystal's sine into the logic's threshold, the only form that ran every
  corner and sample to the end. The aim stays unmet.
- **Where the time goes.** Hand runs of the cycle deck at tt with `.option acct` (first
  40 ms, the logic in d_cosim): the sine clock and tmax 15 us took 6270 timepoints and
  29558 Newton iterations (71 s), about 4.8 timepoints a clock period, since ngspice needs
  a timepoint at every crossing of the logic's input threshold. The 19 level shifters
  (228 of the transistors): the same deck with each shifter an ideal behavioural source
  (a hand run, which stopped at 269 ms with 'timestep too small' at a behavioural edge)
  took 3.9 ms of ngspice a timepoint against 5.6 ms with the transistors, about 30 % of
  the run. They stay transistors: the cycle is the one run of the real shifters with the
  real logic.
- **Second attempt: a digital clock (Icarus).** XSPICE d_osc on the logic's CLK node costs
  no timepoints: d_cosim queues the edges that fall inside an analog step, replays them
  when the step is accepted, and cuts a step back only where the logic changes an output.
  The whole cycle at tt took 417 s of analysis instead of 1854 s (75571 timepoints,
  171771 iterations), every printed figure within 0.01 % of the sine clock's run but the
  reading (r_error_pct 1.749 against 1.757 %). tmax stays 15 us for the readings: with
  30 us OUT at the impedance's READY read 7.2 mV higher, with 100 us 1.0 mV higher, with
  500 us 2.1 mV lower. But in 6 places a cycle (the first trim bit's comparator sample at
  209 ms, T1 and B1 opening at 631 ms, the end of the cycle at 831 ms) ngspice cut the
  retried step shorter than the output's time, after the logic had taken the clock edge,
  and Icarus's shim printed 'Error: time reversal in Icarus Shim VPI' (19 lines at tt),
  which voids a run. Also tried: set xtrtol=7 (13 such lines, 682 s); maxord 1 (more than
  5 times slower); 2 ns bridge edges ('timestep too small' 44 us into the supplies'
  rise); a d_cosim output delay at or above tmax, 16 and 20 us, so that no output lies in
  a step's past ('timestep too small' at clock edges in the trim phase, 209 to 329 ms).
  With the 10 us supply rise of the other benches every digital-clock variant stopped at
  3.8 us (VDDD 0.46 V), the sine clock did not; cause not found (100 us rise in the
  attempts).
- **Third attempt: a digital clock with the logic compiled by Verilator** (ngspice's
  vlnggen), which keeps no time of its own, so d_cosim only notes 'XSPICE time is behind
  vtime' where Icarus printed errors; same timepoints, iterations and figures as Icarus to
  all digits. signoff sim at tt passed (682 s with other runs on the machine; ss 752 s,
  ff 707 s). But mismatch sample 2 stopped with 'timestep too small' 46 us into the
  supplies' rise, where the logic's ideal 1.2 V outputs drove the shifters with VDDD at
  0.55 V; with the outputs scaled by V(VDDD), as a CMOS output on VDDD, the first 3 ms of
  every corner and sample passed, but the whole cycle then stopped with 'timestep too
  small' at 851 ms at tt and at 209 ms on sample 3: at the places where d_cosim cuts steps
  back. The logic on samples 1 and 2 still chose codes 38 and 42. Dropped as not robust
  (runs of commit be46121 and its follow-up, 2026-12-24).
- **The trim bench and the logic on the same die.** ngspice draws each device's mismatch
  from the sample's seed in netlist order, so the trim bench's chain (another set of
  devices in another order) was another die than the cycle's top level for the same seed.
  The trim bench now instantiates the top level's blocks in the top level's own order
  (benches/include/trimtop.spice: bias, vref, stepgen, vrst, sh, mux, gmc_core, divider,
  trimdac, comparator, vgood, then the comparator clock's shifter), with sh's switches and
  the bench cell as the logic leaves them in trim. Its offset at code 32 then equals the
  cycle's offset before the search, and its search chose the logic's codes. Seeds 1 to 3
  at tt: the trim bench (signoff sim trim --samples 3, 2026-12-24, this circuit) gave
  out32_mv -3.2187, -5.6161, +2.9694 mV, codes 38, 42, 26 and residues 0.358, 0.235,
  0.031 mV; the whole cycle with the logic in d_cosim (make trim-seeds on commit 259fafb,
  the same circuit and deck) gave pretrim_mv -3.2188, -5.6166, +2.9689 mV, codes 38, 42,
  26 and offset_zero_mv 0.358, 0.234, 0.031 mV. The same codes and residues are a run
  each, not a statistic: three samples.
- **CI of the third cut.** `.ci/run` on a clean clone of commit bb0105f (2026-12-24, the
  sine clock kept): exit 0, 76 tests passed, SIGNOFF OPEN on cabimon (26 of 32 spec items,
  the six open ones the model, logic and flow rows in signoff/pending), SIGNOFF PASS on
  gmc_core; 2537 s on 8 cores and 202.3 core-minutes, both over their aims. The cycle runs
  took 1770, 1739 and 1826 s; the trim bench's 30 samples on the top level's die about 35
  core-minutes (worst offset 0.367 mV, pre-trim sigma 3.69 mV).

## The logic's stock flow and VDDD leakage (flow/)

- **The logic leaks far more than the powered-down budget.** The synthesised cabimon_ctrl
  (389 cells, 47 flops, 5437 um2 of cells) leaks 78 nA in sleep at tt_37C_3v1 and about
  1.8 uA at ff_70C_3v3, against 50 nA for the whole IP powered down at ff_70C_3v3 (make
  logic, build/logic/leakage.spice, 2026-12-24). Cause: the kit's 1.2 V cells leak about
  0.5 nW a flop at 25 C and about 20 times that at ff and 70 C, and VDDD stays up in sleep,
  where the counter runs. Not fixed: the fix is outside the logic's netlist (VDDD switched
  off in power-down, with the level shifters' safe state holding the outputs), or the
  powered-down row excludes VDDD. The routed layout has 581 cells and about 37 % more
  leakage than the synthesised netlist (cell_leakage_power sums, typ_1p20V_25C). The clock
  adds as much again: OpenROAD's report_power on the routed layout, with activity from a
  gate-level Icarus run of 2048 clocks in sleep (typ_1p20V_25C, hand run), gave 86 nW of
  leakage and 123 nW of internal and switching power, mostly the 32.768 kHz clock into
  the 47 flops: about 170 nA from VDDD in sleep at 25 C. The build's figures are leakage
  only.
- **No kit Liberty is as leaky as ff at 70 C.** ngspice on the kit's cell netlists (inv_1,
  nand2_1, nor2_1, dfrbpq_1 in seven states) gave 4.8 to 5.7 times the current of
  slow_1p35V_125C, the leakiest library near 1.32 V; the fast libraries are at -40 C and
  read lower still, and typ_1p20V_25C reads 1.2 to 1.5 times low for tt at 37 C. Fix:
  flow/leakage.tcl runs this check at each IP corner in every build and scales the chosen
  library by the largest ratio, never by less than 1 (slow_1p08V_125C stays as the bound
  for ss at 0 C).
- **Icarus 13 refuses the kit's cell models** ('sorry: ifnone with an edge-sensitive path
  is not supported'). Fix: the build runs the gate-level bench on a copy without specify
  blocks, in which the delayed_ copies of the pins are the pins.
- **Liberty when conditions are not all conjunctions.** nand2_1, nor2b_1 and a221oi_1
  write AND as * and use + for OR; the first reader refused them. Fix: the reader takes
  sums of products of pins and !pins, and still fails on anything else.
- **ABC's speed script sized the logic for speed at a 30 us period** in the stock flow:
  515 cells and 6945 um2 after synthesis, with buf_8 and buf_16, and 134 s of detailed
  routing. Fix: ABC_AREA = 1 (527 cells, 6316 um2, routing 84 to 91 s). Detailed routing
  is still most of the 137 s run: it takes four passes to clear about 250 first-pass
  violations.

## Fourth cut: the logic's current, the drawn top level, the datasheet's plots

- **The powered-down row fails once the logic's leakage is in it.** With the logic's VDDD
  leakage from the build in the supply bench (build/logic/leakage.spice), ipd_na at
  ff_70C_3v3 is 1818.5 nA against 50 nA, and iactive_ua at tt_37C_3v1 is 0.440 uA
  (0.360 without it; `signoff sim signoff/cabimon.toml supply --corner
  tt_37C_3v1,ff_70C_3v3`, 2026-12-24). Cause: the logic stays powered in sleep, where its
  counter keeps the 1.5 s cycle, and one dfrbpq_1 alone leaks about 16 nA at ff and 70 C
  (3.78 nW in slow_1p35V_125C, times the 5.7 that ngspice measured on the cells at ff
  70 C, over 1.32 V). A 16-bit count of 49152 clocks therefore needs at least about
  260 nA whatever the rest of the logic is. Not fixed: the row stays in signoff/pending
  with its figure. The next attempt is architectural: the logic's VDDD behind a header
  switch that is off in sleep, with the sleep time kept by a VDD-domain timer like the
  step's time-out, and the level shifters' safe state holding the control bits.
- **Wires of the drawn top level did not name their nets.** The first netlist of the
  hand-drawn xschem/cabimon.sch had net1 to net5 where T1, T2, INN1, TRIMP and TRIMN were
  meant, because a wire's lab attribute is only a cache that xschem recomputes. Fix: a
  lab_wire label on each of those wires; the netlist then equals the generated one's line
  for line, instance order included (the mismatch draw follows it).
- **ImageMagick's SVG renderer** drew xschem's SVG export black and without wires ('vector
  graphics nested too deeply'). Fix: rsvg-convert (Debian's librsvg2-bin) renders the
  schematic and the datasheet's plots.
- **Histogram bars of zero height** in the first residue plot: the axis limits were Tcl
  integers, so the counts were divided as integers. Fix: the chart maps with double().
- **CI of the fourth cut.** `.ci/run` on a clean clone of commit 3fe0506 (2026-12-24):
  exit 0, "tests: 234 passed, 0 failed", SIGNOFF OPEN on cabimon (every spec row met but
  pd_current, which is pending), SIGNOFF PASS on gmc_core, all four planted faults caught.
  It took 2705 s on 8 cores and 218.0 core-minutes, over both aims (1800 s, 200
  core-minutes) and 16 core-minutes more than the third cut: the model bench (three
  corners), the flow, the logic's benches and their two faults are new. The cycle runs took
  1823, 1803 and 1826 s. Open (signoff/pending, ci_time).
- **Where CI's time goes** (run folders of the CI run of 3fe0506, each run's start and end
  from its command file and its log): cycle 90.9 core-minutes in three runs, trim 36.7
  (30 samples), transfer 23, cmp 17.7 (30 samples), vpath 12.9, supply 6.2, hold 5.1,
  step 4.1, flow 2.7, model 1.2, every other bench under 1.5. signoff starts the runs in
  the order of the rows, the locked file's first, so the three cycle runs started 527 s
  into the spec check, after transfer, trim, ac, supply, model, vpath and noise; the check
  ended at 2408 s. Reordering the [[bench]] entries does not move them. With the cycle at
  about 1830 s a corner, CI cannot end within 30 minutes until the cycle run is shorter.
- **Last CI run of this cut.** `.ci/run` on a clean clone of commit fc52cf1 (2026-12-24,
  the leakage test's dump written by the test instead of a committed file): exit 0, "tests:
  234 passed, 0 failed", SIGNOFF OPEN on cabimon (pd_current pending), SIGNOFF PASS on
  gmc_core, all four faults caught, every figure equal to the run of 3fe0506. 2674 s and
  209.9 core-minutes, both still over their aims (ci_time in signoff/pending).

## Fifth cut: the logic on the switched rail

The logic no longer counts the sleep. After reset it waits in S_SLEEP and starts a cycle
as soon as run is up; at the end of the voltage phase (or after an abort's S_OFF) it goes
to S_DOWN and raises SLP one clock later. The wake-up timer (model/wakeup_model.sv for the
Icarus benches) counts the sleep and holds the logic in reset while VDDL is off. The phase
counter is 13 bits (the wake phase's 4915 clocks); the logic is 340 cells with 46 flops.
From RSTL_N's release to SLP the logic takes exactly 27856 clocks (3 for the synchronisers,
27852 active, 1 to SLP), so K = 49152 - 27856 = 21296 gives a cycle of exactly 49152.

- **The cycle bench counted one period too many.** tb_cycle's first period check
  expected 9 periods of SLEEP; the run saw 10 (49104 clocks each with K = 21248), because
  the bench's tail starts an eleventh cycle, as it did before. Fix: the check expects
  NCYC periods. Run: `tclsh tests/logic/run.tcl`, failures 0.
- **The timer's reset moves every bit at once.** The first tb_dr8 check after EN fell
  expected T1R, T2R, B1C and B2C all to move at EN's fall, but in the step T2R and B1C are
  already at their sleep levels. Fix: those two are checked unchanged. Note that EN low
  now resets the logic through RSTL_N at once, so the logic's own break-before-make abort
  (T resets one clock before B leaves CELL) only runs when its EN falls while its reset
  stays high; tb_dr8 checks it on a second instance of the logic alone. With the timer,
  T1R and T2R rise and B1C and B2C fall on the same reset edge, and the shifters' forced
  reset levels take over as VDDL falls.
- **OpenROAD would not read the synthesised netlist** for report_power (ORD-2010, no
  technology read). Cause: read_verilog needs the LEF. Fix: flow/clock_power.tcl reads the
  kit's technology and cell LEFs first.
- **OpenSTA's VCD reader stopped at $dumpon** ('unknown vcd command'). Fix: the activity
  run starts its dump with $dumpvars at the reset's release and never turns it off.
- **Only 26 pin activities were annotated** with the nets of the netlist dumped (depth
  1): the reader matches pins (instance/pin), not nets, so only the ports were read and
  the rest of the activity came from propagated defaults. Fix: the activity dump goes one
  level deeper into the cells' ports; 1300 pins are annotated. The dynamic power rose from
  82.1 nW to 94.8 nW.
- **The Total row of report_power ends with a percentage** ('100.0%'), which the first
  parser refused. Fix: an optional percentage column is allowed after the four powers; the
  row must still add up.
- **The clock power's missing-file test read the wrong folder**: `info script` inside the
  procedure named the test file once sourced. Fix: the script keeps its own folder when it
  is sourced.
- **The SAR fault patch no longer applied**: its context held the phase enum, which grew
  to four bits. Fix: tests/faults/ctrl_sar_polarity.patch regenerated on the new file,
  same one-line change; the logic bench gives failures 29 with it.

The logic's VDDL current while awake (make logic, build/logic/leakage.spice): leakage
ilogic_active 72.2 nA (tt), 240.6 nA (ss), 1738 nA (ff); dynamic ilogic_clock 79.0 nA
(tt), 71.1 nA (ss), 86.9 nA (ff), 2.41 pC a clock period at typ. The ilogic_pd values are
dropped, since VDDL is off in sleep.
- **The timer's clamps hid the reset test's unknowns.** The reset test's case with READY
  unreset and RESULT[0] undriven (tests/cases/logic/ctrl_unreset.sv) no longer compiled
  (no SLP port), and once it had SLP it would have read 0 unknowns: READY, RESULT and TRIM
  are clamped to 0 while SLEEP, and an unknown AND 0 is 0. Fix: SLP added to the case, and
  the reset test samples the logic's own READY, RESULT and TRIM under the clamps. Run:
  `make tcltest`, the case gives 2 again.

## Fifth cut: the phases' lengths from their settling

The settle bench (benches/settle.sp) runs the logic's sequence on the whole top level from
bench sources, with every measured phase longer than the logic's, and prints each phase's
settling time to its final value where the logic reads it. You run it with
`signoff sim signoff/cabimon.toml settle --corner ss_0C_2v9` (runs of 2026-12-24 on this
branch, the three corners below). A run takes about 6.5 minutes of wall time a corner on
one core: 384 s at tt, 407 s for ss and ff side by side.

| figure | accuracy | ss_0C_2v9 | tt_37C_3v1 | ff_70C_3v3 |
|---|---|---|---|---|
| wake_ms (PD_N's rise, code 32, TRIMM high) | 0.05 mV at the input | 56.16 | 52.92 | 48.84 |
| trial_ms (bit 4's trial, code 32 to 16) | 0.05 mV at the input | 35.55 | 34.65 | 33.21 |
| settle_ms (TRIMM's fall, HALF's move) | 0.05 mV at the input | 52.32 | 50.94 | 48.77 |
| hold_ms (B1C's close, for reference) | 0.1 % of OUT | 73.72 | 83.44 | 86.04 |
| volt_ms (voltage phase) | 0.1 % of OUT | 2.24 | 2.21 | 2.01 |
| trial_step_mv (the step at the input) | | -8.32 | -8.83 | -9.47 |
| trial_err_40ms_uv | | 28.3 | 24.7 | 19.5 |
| trial_err_dec_uv (the logic's sample, 58 ms) | | 2.81 | 2.27 | 1.52 |

The trial settles as one pole: its error falls by the same ratio every 10 ms, which gives
a time constant of 7.83 ms at ss (7.58 at tt, 7.23 at ff), as the loop's -3 dB frequency
predicts. Note that the logic clears bit 5 at its sample, 63 clocks before bit 4's trial
is set, so OUT first heads for code 0; the figure includes that.

**Proposed lengths.** Each phase gets at least 1.5 times its ss figure up to the point
where its value is used: the wake's end, the comparator's clock in a bit (CMPCK rises 66
clocks, 2.01 ms, before the bit's end, and its input capacitors sample OUT at that edge),
READY in settle (69 clocks before the end). The margin covers the loop's time constant,
which scales as 1/gm, so as the inverse of the bias current of the subthreshold OTAs. A
factor of 1.5 holds the accuracy with the chip's 100 nA a third low, and it also covers
the corners beyond ss_0C_2v9 and the OTAs' mismatch. It costs little, because each
further time constant divides the error by e.

| phase | now (clocks, ms) | proposed (clocks, ms) | time to its read | margin at ss |
|---|---|---|---|---|
| wake | 4915, 150 | 2785, 85 | 84.99 ms | 1.51 |
| each trim bit | 1966, 60 | 1835, 56 | 53.98 ms to CMPCK | 1.52 |
| settle | 3932, 120 | 2654, 81 | 78.89 ms to READY | 1.51 |

With step, hold (100 ms each) and voltage (20 ms) kept, the active part becomes 23658
clocks (722.0 ms) instead of 27852 (850.0 ms), and the sleep grows to 25494 clocks. The
first trial is decided 139 ms after PD_N's rise, 2.5 times the wake figure. The cycle
bench's run time scales with the simulated time (the clock costs the same every period),
so about 26 minutes a corner is expected against about 30 (an estimate, not run). The
voltage phase could go to 6 ms (1.5 times 2.24 ms, plus READY's 2.1 ms), a further 14 ms;
it is not in the proposal.

**The trim's residue if the bit is cut.** The trim bench takes operating points, so it
cannot show this. A comparator decision on an unsettled OUT is wrong only when the settled
value lies within the remaining error of the trial's threshold, and the binary search
cannot undo it, so the worst case adds that error to the residue. The error at the
comparator's edge at ss, from the fitted 7.83 ms:

| bit length (ms) | 30 | 35 | 40 | 45 | 50 | 56 | 60 |
|---|---|---|---|---|---|---|---|
| added residue, worst case (uV) | 131 | 69 | 37 | 19 | 10 | 4.7 | 2.8 |

The residue's limit is ±0.26 mV (half the smallest LSB), and the trim bench's
no-mismatch residues at the crossings already reach 0.15 mV (docs/crossings.md), so the 16-LSB trial should add no more than about 10 % of an LSB
(50 uV). That is met from 38 ms on; 56 ms adds 4.7 uV. The comparator samples OUT on its
input capacitors at CMPCK's rise, and the cmp bench reads its decision 2 us later, well
inside the 91 us before the logic samples CMP, so its decision time adds nothing to the
bit. The 66 clocks from CMPCK to the
bit's end are set by the logic's CK_SET = BIT_LEN - RDY_LEN - 1. Placing CMPCK a few clocks
before the end would save about 1.9 ms a bit (11.6 ms a cycle).

**The hold's OUT slews and overshoots.** In hold, OUT starts from the zero and needs about
40 ms to reach 0.1 % of its value at READY, then overshoots to +0.125 % at 60 ms and
re-enters the band at 73.6 ms (ss, hand run of the bench's ss deck with OUT, T1, T2 and
CELL written out). At ff it is +0.27 % at 50 ms. The held T2 - T1 also falls by 0.13 mV
(0.54 %) from 1 ms to 97 ms into the hold in that run, while CELL recovers from the step.
Both are within the 97.9 ms to READY but are not this cut's to change; the hold bench's
hold_loss is a separate set-up.

Failures met while building the bench:
- **The first trial step read 4.97 mV instead of 8.83 mV** (tt). Cause: the step was taken
  from OUT one clock before bit 4's trial, after bit 5 had already been cleared. Fix: the
  step is taken from code 32's OUT just before bit 5's comparator clock.
- **A hand run of the generated deck found no PSP models.** Cause: the shell had
  PDK=sky130A, so the kit's .spiceinit loaded its OSDI files from the wrong kit. Fix:
  PDK=ihp-sg13g2 for hand runs (signoff sets it itself).
- **Figures from a control section.** A band around a final value needs the final value
  first, which a `.meas ... when` line cannot take. Fix: the bench reads the final values
  with `meas`, forms the error vector with `let`, and finds its last crossing of the band
  (`cross=last`). `.csparam` passes the phase counts to the control section.

## Fifth cut: the always-on wake-up domain

Hand runs below are ngspice decks in a scratch folder with the corner's model libraries and
the project's [spice] options, the block or its part alone on a 32.768 kHz sine through
1 kohm; bench runs are `signoff sim signoff/cabimon.toml wakeup --corner CORNER`
(2026-12-24).

- **A Schmitt trigger with its feedback to the rails drew 17 nA on the sine.** The
  classic six-transistor trigger (0.35/4 inputs, 0.35/8 feedback) drew 17.3 nA at
  ff_70C_3v3, 1.32 V, against 10 nA for the whole CLK input (hand run of the block with
  split supplies), and longer feedback devices (up to 0.35/160) still left 8-10 nA. Cause:
  after each flip the feedback device is fully on in series with an input device that
  stays on through the whole hysteresis band, some microseconds of the sine at tens of nA.
  Fix: the feedback devices are diodes from Y into the stacks' middle nodes, so every path
  they open runs through the input stacks, and long enable devices at the stacks' ends
  limit the current: 2.6 nA at ff, with 150-370 mV of hysteresis over the corners.
- **The inverter after the trigger drew as much as the trigger.** A short inverter on
  the trigger's microsecond edges drew 6.8-10 nA of crowbar at ff. Fix: a long inverter
  (0.35/4, 0.8 nA) between the trigger and the short ones.
- **VDDL drooped 71 mV under the clock-edge charge** with the 84 pF MOS capacitor as one
  instance (bench at tt_37C_3v1, 3 pC in 3 ns at each rising clock). Cause: the kit's hv
  MOS model adds a fixed 35 ohm gate resistance (rgo) per instance, so the capacitor rolled
  off above 50 MHz (an AC run of the device; ng did not change it). Fix: m=20 instances of
  100u/10u, 1.8 ohm, as the drawn array's many gate contacts give: 33-37 mV over the
  corners.
- **RSTL_N rose 0.05 us before VDDL was good** (rstl_after_good_us = -0.05 at tt). Cause:
  with only leakage allowed, the detector's trip cannot sit above about 0.7 VDDD, and the
  20u header charges the rail from that trip to 0.9 VDDD in a fraction of a microsecond.
  Fix: 0.5 pF on the detector's node, so that RSTL_N follows 0.8-2.2 us later.
- **A transistor-level count costs about 5 s of ngspice a clock.** 24 clocks of the block
  counting on the 32.768 kHz sine at tt took 123 s and 24857 timepoints (about 1000 a
  clock, 5 ms each for 294 hv MOS): 85 minutes per 1000 clocks and about 30 hours for the
  count of 21248. Counting on a faster sine does not help, because the timepoints follow
  the edges, not the seconds (250 kHz took as many a clock). Looser tolerances for this
  bench failed: reltol 5e-4 and 1e-3 stopped with 'timestep too small', and at 1e-3 one
  run flipped a master latch's node in one step and miscounted, as did trtol 30. Fix: the
  bench keeps the project's options and presets the counter through switches on the
  masters' nodes to 48 clocks before the count's end, right after SLEEP's set and before
  the first counted edge; the currents are averaged over 32 clocks. About 5 minutes a
  corner. The same deck with navg = 256 at ff_70C_3v3 (a hand run of 29 minutes, 272
  clocks counted) gave isleep_na = 6.818 and ien_low_na = 0.3994 against 6.812 and 0.3991
  over 32 clocks: the counter's stages above the sixth add under 0.1 %.
- **The disabled trigger doubled the timepoints of an idle clock period.** With the
  block awake and the trigger off, a clock period took 66 timepoints against 26 for the
  bare sine on a capacitor (hand run, tt, tmax 12 us). Cause: the nodes inside the
  trigger's stacks floated and followed the sine through the gate capacitance. Fix: five
  small NMOS hold every node of the stacks at VSS while disabled: 38 timepoints a period.
  The remaining 12 are the MOS gate charge on CLK itself.
- **Hand runs of the bench at ss and ff ran at VDDD = 1.2 V.** The deck set `.param vdd=3.1
  vddd=1.2` for hand runs, after the corner's header, and the last definition wins (signoff
  repeats the corner's parameters at the end of its decks, so its runs were not affected).
  Fix: the deck sets neither; the corner's header or signoff does.

## Fifth cut: the two domains at the top level

- **The wake-up block's CLK input tripled the cycle run's timepoints.** The first whole-cycle
  run at tt with wakeup in the top level had not finished after 60 minutes (signoff's stop
  for the bench; before, about 30 minutes for a longer cycle). Hand runs of the cycle deck's
  first 5 ms at tt (one run each, `.option acct`): wakeup with its trigger's gates on CLK,
  9433 timepoints and 125 s; with CLK left unconnected inside wakeup, 2121 and 49 s; with a
  stub for wakeup, 3018 and 43 s. Cause: the charge that the sine swings on every device at
  the CLK node enters ngspice's truncation-error control (chgtol, not trtol: trtol 20 and
  60 gave the same 6895 timepoints), where before CLK reached only d_cosim's bridge, which
  has no charge. Fix: a pass gate from CLK to the trigger, on only while the counter runs,
  with the trigger's input held at VSS otherwise (6895 timepoints), and chgtol 3e-15 C in
  the cycle deck (2672 timepoints, 49 s; 2e-15: 2954; 1e-15: 3791; 1e-14 stopped with
  'timestep too small' 4.4 us into the supplies' rise). The pin still carries the pass
  gate's two diffusions, so the block adds about 25 % of timepoints in that window, and its
  devices add to every timepoint.
- **The supply bench stopped at the sleep entry, from its own options.** First runs
  (signoff sim supply, 2026-12-24): 'timestep too small' (node VDD) within 0.1 ms of the
  sleep clock's start at tt and ff, whatever the sequencer's form, the sine's source or the
  rail capacitors. Cause: the counter's latch nodes carry a few fF, and at the bench's
  reltol 1e-3 and chgtol 1e-16 a step of microseconds on the sine let Newton land a latch
  in its other state, so the next clock edge did not converge. Short deck at tt (the
  sequencer in its sleep state from the start): the count went from 1 to 103 in one 6 ns
  step with the clock idle, then the stop at VDDD; at reltol 1e-4 with chgtol 1e-16 the
  count jumped from 31 to 35 at ff, and signoff stopped at tt at 0.733329 s. Even at the
  project's options ngspice stepped over the sine's start in one step and left the counter
  at 91 (tt) or 4 (ff) before its first edge (hand runs of the full deck). Fix: the bench
  keeps the project's options, starts the sine on a pwl breakpoint, and averages ipd_na
  over 32 clocks, not 1000 (about 20 s of ngspice a clock at these options; the wakeup
  bench shows 32 within 0.1 % of 256). A hand run at tt then counted 36 edges as 36.
  `signoff sim signoff/cabimon.toml supply` (2026-12-25, machine loaded): tt iactive_ua
  0.510, ipd_na 2.83, ien_low_na 0.055 (33 min); ff ipd_na 9.01, ien_low_na 2.64,
  iactive_ua 2.19 (28 min). Seen in the short deck, not a cause: a cold start straight
  into power-down leaves VR, T1, T2 and TX near -0.29 V, drifting to -0.20 V over 6 ms
  (vrst is off in power-down).
- **Every whole-IP run is slower.** The transfer bench at tt took 14.6 minutes instead of
  about 8 (signoff sim, 2026-12-24), from the wake-up block's devices (about 310 MOS and
  one 20000 um2 MOS capacitor) in the top level, though none of them switches there.
- **EN low resets the logic at once.** RSTL_N falls with SLEEP, so an abort by EN no longer
  runs the logic's one-clock order (T resets closed, then B off CELL): every output takes
  its reset level on the same edge, and the shifters hold those levels once VDDL is gone.
  The T resets (lvlshift1) close in nanoseconds and B2 leaves CELL through its 0.35u/20u
  pull-down, which with T2's reset on dipped T2 by 49 mV (second cut), so the order is kept
  in effect. The logic's own abort is still checked with its reset held high (tb_dr8).
- **The sleep count is not simulated whole in CI.** At about 5 s of ngspice a clock a whole
  count of 25600 clocks is about 35 hours a corner, so the wakeup bench presets the
  counter 48 clocks before its end: the decode, the latch and the last stages' ripple run in
  transistors, the lower stages' division is shown by those 48 clocks.
- **The whole cycle does not fit its 90-minute limit.** The one signoff run of the cycle at
  tt (2026-12-24, started with the machine loaded by CI and helpers) stopped at 90 minutes.
  A hand run of the deck's first 40 ms at tt, machine nearly idle: 16053 timepoints and
  308 s, against 6270 and 71 s for the same window of the fourth cut's deck (design notes,
  third cut). Both the timepoints (2.6 times) and the time a timepoint (19 ms against 11)
  grew; a whole cycle would take about 95 minutes a corner. Not fixed; the cycle rows are
  listed as not measured in signoff/pending, and the bench's stop is back at 60 minutes so
  that CI's three cycle runs end within its two hours.

## Fifth cut: the cycle's cost and its power-up

Hand runs below are the cycle deck as `signoff sim` writes it (tt_37C_3v1 unless named),
cut to 5 or 12 ms, one thread, `.option acct`, in a scratch folder (2026-12-25). Counts are
ngspice's Newton iterations and timepoints; the run time follows the iterations.

- **Any charge on CLK costs the whole cycle, not only the pass gate's.** First 5 ms:
  3075 timepoints with wakeup's pass gate on CLK, 1618 with wakeup's CLK pin on VSS, and
  with a linear capacitor on CLK in place of the pass gate 4056 (1 fF), 2615 (0.1 fF) and
  1621 (0.01 fF). Over 5 to 12 ms, the steady part: 11010 iterations with the pass gate
  against 3186 without, 3.5 times. Cause: ngspice bounds each step by the truncation error
  of every charge; for a charge under chgtol the tolerance is reltol * chgtol / step, and
  the sine's third derivative on a few tenths of a femtofarad held the step near 2.5 us
  (12 timepoints a clock period against 2 at tmax). A smaller device cannot help, since
  even 0.1 fF costs most of it, and other clock shapes do not either: a parabolic-arc
  clock took 26289 iterations for 12 ms against 23578 for the sine, and a pulse source
  (20 ns edges, no wakeup on CLK) 38158 against 10321, from the step's regrowth after each
  of its breakpoints. So the plan's premise, that a gated counter adds no timepoints
  (review P3-3), does not hold for a device on a sine-driven pin in ngspice.
- **Looser error control stopped the power-up.** xtrtol 7 (XSPICE otherwise sets trtol to
  1), xtrtol 3, chgtol 3e-14 and 1e-13 each stopped some variant of the deck with
  'timestep too small, cause unrecorded' 1 to 40 us into the supplies' rise, and which
  variant stopped changed with unrelated edits (the stop time, tstep). Cause, in part: the
  bench held the cell's source at 2.4 V from t = 0, so CELL drove 234 uA through its
  junctions into VDD while VDD was still near 0 V (raw file of the stopped run: i(Vbat)
  -234 uA at 1.2 us). Fix: the cell's source ramps with the supplies (CELL follows in 5 ms,
  long before the step), and the cycle deck's chgtol is 3e-14 C: 12 ms at tt took 9518
  iterations (8751 with wakeup's CLK on VSS, so the block adds 9 %, against 129 % at
  3e-15). chgtol 1e-13 with the ramped cell still stopped 3.8 us into the rise, and xtrtol
  7 at 4.7 us; they are not used. The first 0.3 ms at ss_0C_2v9 and ff_70C_3v3 (cell not
  yet ramped) ran at 3e-15; at 1e-13 ff ran and ss stopped at 1.3 us.
- **A full operating point at full supplies is not found.** With VDD and VDDD at their
  values from t = 0, gmin stepping, source stepping and the transient operating point all
  failed, so the benches keep their 10 us supply ramp.
- **The first planted fault of the always-on domain gave no figure.** The header's gate
  taken from AWAKE (the wrong phase of SLEEP) keeps the header open while the logic is
  awake, so VDDL never became good, RSTL_N never rose and the wakeup bench's measures found
  nothing (`signoff run --only faults` on a copy, 2026-12-25: the row failed with 'gave no
  value', not with a figure over its limit). A fault that stops the bench is closer to a
  crash than to a catch, so it was replaced by a slip the bench measures: the decoupling
  array's multiplier typed as 2 in place of 20, which droops VDDL 267.9 mV at ff_70C_3v3
  against 50 (signoff sim wakeup on the patched copy).
- **The whole cycle still stopped at 60 minutes, at every corner.** `signoff sim cycle` at
  tt, ss and ff with chgtol 3e-14 and the ramped cell (2026-12-25, the three in parallel
  with four other runs on the machine) had not finished at signoff's 60-minute stop.
  Cause: the run went on 10 ms past SLP with the counter counting the sine in transistors,
  about 12 s of ngspice a clock in the whole IP (the supply bench's hand runs), so its 328
  clocks alone took most of the hour. Fix: the cycle's clock stops at its ninth minimum
  after SLP, once the counter has started, and the run ends 5 ms after SLP, when VDDL has
  collapsed; the count is the wakeup bench's, the sleep current the supply bench's.
- **CI of the fifth cut.** `.ci/run` on a clean clone of 65c8b86 with an empty HOME
  (2026-12-25): 253 tests passed, SIGNOFF OPEN on cabimon (35 of 43 rows met; the eight
  open are the whole cycle's, not measured), SIGNOFF PASS on gmc_core, the five planted
  faults caught; 4205 s on 8 cores and 405.6 core-minutes of CPU, over both aims. The three
  cycle runs each ran to their 60-minute stop, the third attempt of this cut not to end;
  the supply bench took 32 minutes at tt and 27 at ff. pd_current is met at ff_70C_3v3 on
  transistors with the logic's current included: 9.01 nA against 50 (it was 1818.5 nA on
  the fourth cut, with the logic's cells powered in sleep); the EN-low current is 2.64 nA,
  the active current 0.510 uA at tt.

## Fifth cut: the cycle run's tolerances and its fragile events

Hand runs below are the cycle deck as `signoff sim` writes it, in a scratch folder, one
thread, `.option acct`, cut to 1.5 ms (the supplies' rise and the release at 1 ms) or
12 ms unless named (2026-12-25). "Short phases" is a scratch build of the logic with phases
of 300, 200 (each bit), 300, 300, 300 and 150 clocks and the deck's phase lengths to match:
the whole sequence to 5 ms after SLP in 84 ms, about 7 minutes a corner.

- **The CI run of the third attempt ran without its options.** The commit that moved the
  cycle deck to chgtol 3e-14 rewrote the options' comment and dropped the `.options` line
  itself, so CI's three cycle runs of 65c8b86 ran at the project's reltol 1e-4 and chgtol
  1e-18, not at the deck's stated tolerances; the third recorded attempt was not the one
  described. Fix: the line is back (`.options reltol=1e-3 chgtol=3e-14`).
- **With its options, the cycle stopped in the supplies' rise at ss and ff, and in sleep
  at tt.** `signoff sim cycle` (2026-12-25, 07:20): 'timestep too small, cause unrecorded'
  1.97 us into the rise at ss_0C_2v9 and 2.70 us at ff_70C_3v3; tt ran the whole active
  part in about 40 minutes and stopped at 0.723114 s, one clock after SLP. So the deck's
  cost fits the hour at tt, but three events break it: the rise, the release and the sleep
  entry. The same 12 ms at tt cost 9700 Newton iterations and 1435 timepoints (62 s); 24 ms
  cost 16071 and 2300, so the steady part takes 7.4 iterations a timepoint at tmax, and 80 %
  of the time is the devices' load. itl4 40 and 100 changed nothing (no step is refused for
  iterations).
- **Tighter or looser options elsewhere did not serve.** reltol 1e-4 at chgtol 3e-14 passed
  the rise at ss and ff but cost 139 s for the 12 ms against 62; chgtol 3e-15 cost 104 s,
  xtrtol 7 at the project's chgtol 141 s (machine loaded); reltol 1e-4 with chgtol 3e-13 or
  1e-12 stopped within the first 1.4 to 5.6 us at every corner. ngspice's `stop when` and
  `resume` cannot switch the options after the rise: `resume` restarted the analysis, which
  d_cosim refused ('This VVP simulation has already run and can not be reused'), and the
  .meas lines ran at the stop.
- **The supplies' rise.** A raw file of the stopped run at ss showed RSTL_N following VDDD
  to 0.6 V, across the logic input's threshold, while VBAD's 0.5 pF (an NMOS to VSS) lagged
  the rail; at ff the level shifters were resolving at VDD 0.9 V. Variants of the rise, each
  1.5 ms at the three corners: one 10 us segment stopped at ss and ff; the clock's swing from
  VDDD in place of a fixed VDDD/2 stopped at ss (5.6 us) and ff (2.7 us); 100 us rises stopped
  at ss (48.6 us); 800 us rises at tt (207 us) and ss (148 us); VDD first and VDDD 10 us later
  at every corner. The same 10 us rise written as 100 segments passed at every corner with
  each of three sets of cells and clocks (one of them, 200 segments, then stopped at tt at
  the release). A pulse source making breakpoints every 50 ns over the rise did not help
  (stopped at ss and ff at the one-segment deck's times). Fix: the deck's supplies rise in
  100 segments of 0.1 us. Not understood: why the segments' corners help where the pulse's
  breakpoints do not; the runs pass, and the deck says so.
- **RSTL_N rose with VDDD in the supplies' rise.** With VDDL off this cannot run the logic,
  but the logic's reset was released for microseconds, which the design review's P3-2 does
  not allow. First fix tried: RSTL_N = NOR(VBAD, SLEEP). It broke the sleep latch: SLEEP now
  dropped RSTL_N at once, before SL (which drives the trigger's 0.35/200 limiter) held the
  latch through its SLP AND RSTL_N branch, so SLEEP cleared 10 ns after its set (wakeup bench,
  every corner: tset 1.70900 ms, tclear 1.70901 ms, no wake at the count's end). Fix: VBAD's
  0.5 pF is a MIM capacitor to VDDD, an AC ground like VSS in operation, so VBAD rises with
  the rail and RSTL_N stays low. Wakeup bench (signoff sim, 2026-12-25): RSTL_N after VDDL
  good 1.27, 3.23, 0.71 us at tt, ss, ff (1.18, 2.17, 0.79 before), droop 34.8, 33.3,
  37.4 mV, isleep 6.80 nA at ff, count 25600 at every corner.
- **The sleep entry.** With short phases, the rise in 100 segments and the new VBAD, tt and
  ff stopped with 'timestep too small' 69 us and 23 us after SLP, after the wake-up trigger's
  fourth and first transitions (raw files from 78.8 ms on); ss ran to the end. It is the
  supply bench's failure again: the trigger's and the counter's nodes at loose tolerances.
  A clock held at VDDD once SL was set (the bench reading SL) moved the stop to the wake at
  ff (1.32 ms). Fix: the sine stops at its maximum a quarter period after SLP's edge, a
  function of time only, so the trigger is enabled on a steady high and sees no edge: with
  short phases every corner ran to the end (VDDL 20, 2, 56 uV 5 ms after SLP; T1R and T2R at
  VDD; READY, RES and TRIM below 1e-16 V). The count stays the wakeup bench's and the
  clocked sleep the supply bench's. The logic's SLP edge is rising edge
  ceil(t_rel f) + c_sleep + 3 (2586 with short phases, as seen), which the deck computes.
- **The whole cycle ends at every corner.** `signoff sim cycle` at tt, ss and ff side by
  side, with two supply runs (2026-12-25, from 08:40): 44, 39 and 57 minutes. Every cycle
  row met: reading 1.47, 1.57, 1.95 %; output zero 0.0966, 0.1049, 0.0889 V; trim's offset
  -0.114, -0.124, -0.059 mV (code 31 at each); first cycle 0.077, 0.078, 0.073 ms from the
  release to PD_N; 5 ms after SLP VDDL at 19, 2 and 56 uV, T2's reset at VDD, the clamped
  outputs below 1e-16 V. The deck is fragile, though: a hand run of the same deck cut to
  1.2 ms (only the stop time and the measures changed) stopped at ss 22 us after the
  release, where the full run went through. The figures are the full deck's, which CI runs
  unchanged; any edit to the deck can move a stop into one of its events, and the cause
  (loose tolerances at regenerative events of the whole IP) is not removed. ff at 57
  minutes is close to the bench's old 60-minute stop, so the stop is 90 minutes.
- **RSTL_N in the supplies' rise, with VBAD's capacitor to VDDD:** 0.18 V at tt (2.9 us
  into the rise, VDDD at 0.35 V) and 0.10 V at ff in hand runs of the deck's first 1.2 ms;
  the wakeup bench's rise gives 15, 20 and 10 mV at tt, ss and ff (84, 68 and 99 mV with
  the capacitor to VSS). No row holds it: below about 0.4 V of VDDD no gate of the logic
  switches, and VDDL is off through the rise.
- **CI with the whole cycle.** `.ci/run` on a clean clone of a76b02a with an empty HOME
  (2026-12-25): 253 tests passed, SIGNOFF PASS on cabimon (43 of 43 rows) and on gmc_core,
  the five planted faults caught; 4927 s on 8 cores and 438.5 core-minutes, over both aims
  (ci_time stays listed). The cycle runs took 53, 44 and 67 minutes at tt, ss and ff, with
  the same figures as the signoff sim runs above to the last digit; at ff the old 60-minute
  stop would have failed the run. The supply runs took 39 and 33 minutes, transfer 15 to 19,
  vpath 8 to 10, wakeup 6 to 7 a corner. Linearity at ff moved from 0.078 % to 0.083 %
  (transfer bench, the whole IP; the only change to it is VBAD's capacitor).
- **The settle bench no longer ran.** `signoff sim settle --corner ss_0C_2v9` at a76b02a
  stopped at once: 'Too many parameters for subcircuit type "cabimon_ctrl"'. Cause: its
  bench sequencer kept the logic's old ports, without SLP (no row uses the bench, so CI
  did not run it). Fix: SLP added, held low through 1 kohm; the run then gave hold_ms 74.43
  and OUT +0.055 % above its READY value 50 ms into the hold (hold_droop_in_cycle stays
  listed), trial_ms 35.55, settle_ms 52.32, wake_ms 56.15, as before the wake-up block.

## Sixth cut: the reading's floor, its centre and its load

Hand runs below are the floor bench's sequence (benches/floor.sp) as `signoff sim` writes
it, with the trim search left out and code 31 set, in a scratch folder on one thread
(2026-12-25). "Long" is the logic's sequence (T1 floats 200 ms, T2 98 ms); "short" has a
5 ms step and a 50 ms hold. "Plain C" replaces sh's 27 cap_cmim units by plain capacitors
of the corner's value (0.714 pF at typ, +-10 % at wcs and bcs). These runs had the divider
and vref at 61/3 (the attempt below); the floor is T2 - T1 and moves with the strings only
through OUT's scale, 1.7 %.

- **The reading's floor came from unequal reset pedestals.** At zero drop the first cut
  read -63 uV (short) at tt: T2's reset switch opens onto R2 (a 5 fF node behind XR2V) and
  its gate G2R carries T2D's inverter, while T1's reset opened straight onto VR with an
  unloaded gate, so the two pedestals differed. Fix: T1's reset goes through a copy of
  R2's switches (XR1V always on, XR1G always off, 5 fF) and G1R carries a copy of T2D's
  inverter. Short runs: -13 uV at tt. Long runs, plain C: -4.7 uV at tt, -9.1 uV at ss and
  -9.2 uV at ff (the first cut: -55 uV at tt).
- **The kit's cap_cmim drifts a floating island in ngspice.** With the kit's capacitor the
  long runs read +81 uV (first cut) and +133 uV (the fix) at tt, -93 uV at ff and +150 uV at
  ss, while T1 moved 1.4 mV during the step against 0.09 mV with plain C. While B1 floats,
  C1 and its two plates form an island, and each cap_cmim unit has 55 mohm in series with
  its capacitor. A 55 mohm resistor in series with a plain capacitor drifts the same way
  (+180 uV), so the drift is the simulation's, not the circuit's: the island's charge
  cannot move through a series resistor. It depends on the integration, not on the
  tolerances: reltol 1e-5 +82 uV (first cut, against +81), KLU in place of Sparse +133 uV
  (unchanged), trapezoidal -74 uV, gear with a 1 ms step limit -78 uV. No setting made the
  kit's capacitor agree with the plain-capacitor control, so the floor rows read the kit's
  capacitor and stay listed with these figures (signoff/pending).
- **Centring the gain at 20 breaks the output range at ss.** sh passes C/(C + C_T) of the
  drop, about 0.983, so with FB = OUT/20 the gain from the cell's drop is 19.63 to 19.76.
  The attempt: the divider took FB three units up a string of 61 (20.33) and vref's string
  the same 61/3, so the trim still nulled OUT - VZ. The transfer bench at tt then read
  OUT = 1.1057 V at the 50 mV drop, over the 1.1 V of output_full_scale (signoff sim
  transfer, tt, 2026-12-25), and the model bench's gain was 20.04. The cause is the zero's
  spread, not the gain: OUT at 10 kohm is the zero plus 20 x 50 mV once the gain is 20, so
  the zero must stay within 0.085 to 0.1 V at every corner, a 16 % window, while rppd's
  +-10 % corners spread it over 18 % (0.0889 V at ff to 0.1049 V at ss, CI run of
  a76b02a). Any gain above 19.76 at ss puts ss over 1.1 V, since its full scale was already
  1.097 V. The whole cycle with 61/3 read the 5 kohm cell 0.25 % off at tt and 0.16 % at
  ss (signoff sim cycle, the first cut's sh), so the centring itself works. The divider and
  vref are back at 20/1, and the row reading_tt_centred stays
  listed: centring the gain needs a zero whose spread is under about +-7 %, for example Iz
  taken from a voltage across the same rppd, so that VZ no longer follows the resistor's
  corner. (The 61/3 strings also showed that vref's 41 more units move the mismatch draw of
  every block after vref in the top level's order: the trim bench's sample 28 became a die
  that found no operating point at the first VBNC hint; see the next point.)
- **The trim bench's operating points.** On that die, X's hint of 1.4 V in trim mode failed
  the plain Newton start and 1.25 V converged; the residue's DC sweep takes no nodeset and
  failed at every hint until the sweep skipped the plain Newton start (`option noopiter`).
  signoff voids a run on any ngspice error, so the retries that follow a failed hint could
  not save it. Both changes stay in the trim bench: with 61/3, 30 of 30 samples ran (worst
  offset 0.323 mV, tt); with the strings back at 20/1 and the sh of this cut (whose four new
  devices move the draws of the blocks after sh), 30 of 30, worst 0.382 mV (trim bench, tt).
- **The ADC's sampling capacitor.** The cycle bench now loads OUT with 2 pF of wire and
  input (as every bench) and a 2 pF capacitor switched on through 1 kohm while READY is high, holding its
  sample in between and starting at the previous cycle's voltage reading (0.84 V). Each
  reading is the capacitor's sample at READY's fall. At the zero the follower's sink must
  pull the capacitor's charge down to 0.1 V: the sink's two cascoded units carry 45.0,
  45.9 and 44.2 nA at OUT = 0.1 V (tt, ss, ff; 50 nA at 0.6 V; hand DC sweep of the bias
  cell and the sink's four devices), because the bottom units, strong inversion at VBN, need
  about 0.15 V. A sink that keeps 50 nA there needs a lower inversion level or a third unit,
  a change to the drawn core that waits for the next layout work with R-10 (signoff/pending).
  The cycle with 61/3 and the first cut's sh took 52.6 us at tt and 58.0 us at ss from
  READY's rise to OUT within 0.25 mV of the sample at the zero, and 4 to 5 us at the
  impedance and voltage readings, where the follower drives the capacitor up. With this
  cut's sh and 20/1 the CI run of 317cad6 gave 51.2 and 58.1 us at tt and ss, and the
  5 kohm read 1.17 and 1.40 % low (1.47 and 1.57 % in CI run 6, before this cut's sh and
  before the readings moved to the capacitor's samples at READY's fall; the two were not
  separated).
- **The release stopped again at ss.** With 0.5 pF in place of the fixed 2 pF on OUT, the
  cycle at ss_0C_2v9 stopped with 'timestep too small, cause unrecorded' 0.86 us after the
  release, as VDDL reached VDDD and vgood began to trip (CI run of edaadb2, reproduced by a
  hand run that wrote the saved vectors: READY and the sampling capacitor were quiet).
  The fixed 2 pF, a 100 ns release edge, or both passed the event in hand runs; the deck
  keeps the fixed 2 pF, the load of every other bench, and the 20 ns edge.
- **A deck with a control section and a .tran line runs twice in batch mode.** The first
  cycle deck with the acquisition measures kept its `.tran` line and added a control
  section that called `run`: ngspice ran the transient from the control section, then ran
  the `.tran` again as a batch analysis, with d_cosim's logic already spent (its inputs and
  outputs counted 0), for another hour. The `.meas` lines with `par()` also failed under
  `run`, since `.save` keeps only the listed vectors. Fix: the transient is the control
  section's `tran`, and the measures that need expressions are the control section's
  `meas` on `let` vectors. The CI run of 0e60e32 then showed that batch mode evaluates the
  remaining `.meas` lines a second time after the control section, where those that
  combine other measures failed, and that `at={t_end}` fell past the run's last point (the
  control section's stop is t_end printed to six digits). Any ngspice error voids a run, so
  every measure of the deck is now in the control section, the sleep-entry reads at the
  last point. A short-phase hand run at tt printed every figure with no error.

## Reasons moved from the cells' and benches' headers

The cells and benches give the reasons for their sizes beside the devices. The longer
reasons, the history and the hand-run figures from their old headers are kept here.

### cells/bias.spice

IBIAS (100 nA) is pushed into the pin from VDD by the chip's reference. A unit
(sg13_hv_nmos w=1u l=20u) at 25 nA has an inversion level of about 10 at tt, with gm/Id of
13 /V against 28.6 /V in weak inversion, and it is saturated (99.7 %) from |Vds| = 0.2 V.
VBNC may lie between about 0.8 and 1.15 V, where the reference's cascode stays saturated
under VBN = 0.65 V. N units in series with one gate act as one device of W/(N L), and the
drawn stacks' lengths are trimmed to carry what the series units did. The generators' long
diodes track the hv thresholds over the corners: VBNC - VBN was 0.24 to 0.26 V and
VDD - VBPC 0.85 to 1.0 V at tt, ss and ff. The VBPC generator needs no cascode because an hv
unit's current rises 2 % over 2 V of Vds, which moves VBPC by a millivolt.

Every PMOS unit at VBP, cascoded at VBPC, carries 25 nA (24.99, 24.85 and 25.10 nA at tt,
ss and ff). The VBP branch's missing cascodes cost well under 1 % each, which the lengths
take out. With the branch cascoded, VBP waited for VBNC or ran free while VBPC was still
high, the inner nodes of the PMOS cascodes it feeds went astray and ngspice stalled.
Without the start-up diode the pin rose to the reference's compliance until VBNC was up,
the generators overshot and ngspice stalled. Without the decoupling the fast VBPC generator
overshot VBNC, and the pin node, with only femtofarads, stalled ngspice's time step. The
cell draws 3 x 6.25 nA = 19 nA besides IBIAS (19.4 nA). These currents were measured at
tt_37C_3v1 unless a corner is named. In power-down every branch has Vgs = 0 and only leaks.

The 5 fF wire loads stand for a few tens of um of Metal1 and Metal2 (kit cparasitic).
Without them floating inner nodes stalled ngspice's time step while the bias started, and
9 of 15 tolerance and corner sets failed. stepgen, trimdac and vref carry them for the
same reason.

### cells/comparator.spice

CK = 0 resets and samples, CK = 1 evaluates, and Q (1 when INP > INN) is held while CK = 1.
No static current flows with CK at either level, because every path is a CMOS gate, an RC
or a latch that cuts itself off after the decision. On CK's rise the switches open first
(about 0.4 ns) and the tail turns on one RC delay later (6 to 14 ns over ss and ff). The
common-mode charge that leaves the pair's gates when the tail node and the drains rise
(about 80 fC, up to 130 fC when held) lands on GP and GN, not on the unequal sources (OUT
at 0.7 Mohm and 2 pF, VZ at 10 to 20 Mohm and 2 to 4 pF). On CK's fall the tail turns off
first (about 1 ns) and the switches close 8 to 17 ns later. The sampling switches inject
about 0.6 fC a side, 1.2 mV of common mode on 0.5 pF. The gate kick moves GP and GN by
70 mV of common mode at the decision and by 0.25 V when held.

The offset budget is from Pelgrom's law, not from a Monte Carlo run (4.5 mV um for
sg13_hv_pmos, 7 mV um for sg13_hv_nmos). The pair (8u x 2.5u) gives
sqrt(2) x 4.5 / sqrt(20) = 1.42 mV, the latch PMOS 3.2 mV divided by 3 (1.1 mV) and the
latch NMOS 3.5 mV divided by 3 (1.2 mV). The hold capacitors (1 % um over 18 um each, a
0.08 % difference) on 70 mV of common-mode kick give about 0.1 mV, the switches' Vt
mismatch on 0.6 fC of injection less than 0.05 mV, and kT/C on 0.5 pF a side 0.13 mV rms
differential. The total is about 2.1 mV sigma, against a target of 3 mV.

### cells/lvlshift.spice

OUT is the AND of the latch and VGOOD, so it is 0 whenever VGOOD is low, whatever the latch
holds (DR-8). T1R and T2R, whose reset level is 1, use lvlshift1. Every node swings rail to
rail, so neither state draws static current. The pull-downs must win at VDDL = 1.08 V,
VDD = 3.3 V and ss 0 C. The NMOS 4u/0.45u against the PMOS 0.35u/2u gives a current ratio
above 10 at Vgs = 1.08 V against Vsg = 3.3 V.

### cells/mux.spice

With MUXV = 0, INN1 follows T1, which sits within 60 mV of VR (about 0.27 V). With MUXV = 1,
INN1 follows OUT (0.1 to 1.1 V) and Gm1 is a unity follower. The T1 switch drives only
Gm1's gate, so its R_on of about 10 kohm is plenty. In hold the T-switch's outer
gate leaks into M, and the clamp returns M to VR. The capacitance that the mux adds on T1
(two NMOS diffusions, two gate overlaps and wire) was 3.5 fF by .ac at tt and ff, on the
first cut with the clamp at VSS, against a budget of 10 fF.

### cells/stepgen.spice

The mirror's 200 units (one device w=200u l=20u with 1 um fingers, so one mismatch draw)
face the 4 units of the IBIAS diode, so the step is 50 x 100 nA = 5 uA. Its sigma is
13 /V x 7 mV um / sqrt(80 um^2) = 1.0 %, and the diode's units dominate. The step bench gave
4.91 to 5.09 uA over 10 samples at tt, almost all from the bias cell's 4 diode units. A
larger diode there would widen the margin to +-2 %. The cascode (w=50u l=1u, ng=10) has
the bias cascodes' density of 100 nA/sq at a fifth of the gate area of w=200u l=4u. VC
comes from a local diode (25 nA into w=1u l=160u), so the mirror's units sit at a Vds of
about 0.25 V like the IBIAS diode's. A first stack at about 1.35 V left them at 0.6 V,
+0.8 % at tt and +1.0 % at ss from the hv output conductance (step bench). The local
branches (25 nA each) run only while the step is on.

The time-out does not depend on the clock (DR-8). While STEP = 1 and PD_N = 1, 19.5 pA
discharges CT from VDD. The 4 pF capacitor sits across VDD - CT with its bottom plate
(about 60 fF to VSS) on CT, so the same charge law holds with VDD as the reference, and
t = (C + C_par) x (VDD - VBP) / I is about 170 ms. TO ends the step and, as CT keeps
falling, holds until STEP goes low, which precharges CT to VDD and turns the local branches
off. A latch that pulled CT to VSS made the trip regenerative and stalled ngspice at ss,
and it is not needed. With the capacitor's top plate on CT, ngspice took over 10 minutes
for 3 ms of the block at ss_0C. A single long device for the 1/10 ratio (w=1u l=200u) came
out 2x weaker than its W/L and far off over the corners. The step bench gave a time-out of
175 ms at tt, 212 ms at ss_0C and 144 ms at ff_70C.

### cells/trimdac.spice

Each bit's source (32, 16, 8, 4, 2 and 1 units, and half a unit for HALF) is steered into
TRIMP when its bit is 1 and into TRIMN when it is 0. TRIMP + TRIMN stays at 63.5 units, and
I(TRIMP) - I(TRIMN) = (2 code - 63 + (HALF ? 0.5 : -0.5)) Iu. A current into TRIMP raises
OUT, so a higher code raises OUT. Iu = IBIAS / (4 x 8 x 46) = 68 pA: 8 units in series at
VBN give 3.125 nA into a diode of 46 units. Taking Iu from VBN in one mirror stage rather
than from VBP (itself VBN mirrored once) saves a mirror and draws 7.6 nA in all instead of
about 30 nA. In power-down both lines are clamped and VDAC is clamped to VDD as well.

One code moves the difference by 2 Iu, and a current into one pair drain is referred to the
input by one pair device's gm (4 Gm = 250 nS at tt), so LSB = 2 x 68 pA / 250 nS = 0.54 mV
by hand. The window is narrow (at most 0.6 mV with 31.5 LSB of at least 16 mV, so 0.508 to
0.6 mV), and the pair's gm/Id moves 13 % from ss_0C to ff_70C. On the schematic core 47
units fitted (dac bench 0.551, 0.521 and 0.591 mV at tt, ss and ff, where 46 gave 0.604 mV
at ff). The drawn core's pair (halves of w=0.5u) has a slightly higher gm. With 47 units
the dac bench on the extracted core gave 0.538, 0.507 and 0.578 mV and a range of 15.99 mV
at ss_0C_2v9, so the diode has 46 units: 0.550, 0.518 and 0.590 mV, range 17.3, 16.3 and
18.6 mV (dac bench, extracted core). The unit (w=2u l=20u, weak inversion, inversion level
about 0.03) has sigma(Vt) = 4.5 mV um / sqrt(40 um^2) = 0.71 mV, 1.9 % of its current
(DR-5).

### cells/vgood.spice

VGOOD is VDD when VDDL is up (the trip is 0.53 to 0.69 V over the corners) and VSS when
VDDL is low, also while VDD ramps with VDDL at 0 and when VDDL collapses with VDD up (DR-8).
With VDDL up each PMOS of the stack sees about (VDD - VDDL)/3 = 0.6 V, below |Vtp|, and the
good state draws tens of pA at tt. With VDDL at 0 each sees VDD/3 and the stack wins over
the long NMOS, which is off. The trip's Vt difference partly cancels over the corners,
because both Vt move the same way with process and temperature. D swings from 0 to VDD
minus two diode drops at leakage.

### cells/vref.spice

Iz = 5 nA comes from one PMOS at VBP (5 units of 25 nA in series, as one gate). TRIMM = 1
adds one unit of 25 nA, so Iz = 30 nA = 6 x 5 nA and the trim runs at mid-range (DR-4).
VZ stays below 0.6 V, 2.3 V under VDD, where an hv unit's current moves 1 %/V, so no
cascodes are needed. The string is of rppd, whose +-10 % and +170 ppm/K keep VZ = 0.1 V
within +-15 % at every corner, against +-35 % with rhigh (DR-9). A unit is 1 Mohm at
260 ohm/sq, w = 0.5 um (weff 0.506 um) and l = 1946 um, 20 Mohm in all, each with its body
on VSS. The 4 pF on VZ holds the comparator's kickback (10 fC gives 2.5 mV, gone with
tau = 20 Mohm x 4 pF = 80 us), and VZT's 2 pF gives tau = 0.95 Mohm x 2 pF = 1.9 us. After
a change of TRIMM or power-up the settling is set by the bias's start-up and these time
constants, well within 60 ms (measured below 1 ms). In power-down VBP = VDD turns Iz off,
and VZ is also clamped to VSS.

### cells/vrst.spice

The T nodes, Cx and the mux's middle node rest at VR (about 0.27 V) instead of VSS. Every
NMOS switch on a held node then has its gate at VSS when off and both ends at VR or above.
Vgs <= -0.25 V cuts its subthreshold leakage about 1e4 times (hold bench, ff 70 C) against
a switch with one end at VSS, which leaked 1.2 pA at 50 mV and lost the held drop. The
junctions of the T nodes then sit at VR + 0 to 50 mV, where their leakage no longer depends
on the drop. VR is the bias cascodes' source level. It is off in power-down with the lines
(VBN and VBNC at VSS).

### cells/wakeup.spice

The counter stage is a master-slave toggle flop of transmission gates and weak keepers, and
the next stage takes C = QB, CB = Q, so the chain counts up. The decoupling MOS capacitor
has 20000 um^2 at 4.0 to 4.4 fF/um^2 in inversion. L = 10u keeps the channel's own
resistance near 10 ohm (about 1 ns with the capacitance), which the quasi-static model does
not show. The model's fixed 35 ohm gate resistance an instance is brought to 1.8 ohm by
m=20, as the drawn array's many gate contacts do (one instance rolled off above 50 MHz).
With VBAD's capacitor to VSS, VBAD lagged the rail's rise and RSTL_N followed VDDD to 0.6 V
at ss. The clock's Schmitt trigger draws about 3 nA at ff 70 C on the sine, with 150 to
370 mV of hysteresis over the corners. A floating stack doubled the timepoints of an idle
clock period, so the disabled trigger holds every node at VSS. With the trigger's gates on
the pin, the charge they swing set the whole-cycle run's timestep (three times the
timepoints in its first 5 ms), so the sine sees only the pass gate's two diffusions while
the logic is awake. With the logic's 23662 clocks from RSTL_N's release to SLP, K = 25600
gives a cycle of 49262 clocks, 0.22 % over 49152.

### cells/sh.spice

The capacitor unit is cap_cmim 21.77 um square, 0.714 pF from 1.5 fF/um^2 of area and
40 aF/um of edge. C1 and C2 have 7 units each and Cx has 13, with its bottom plate on VSS.
The bottom plates' parasitic to the substrate (about 10 % of C) sits on B1 and B2, where the
switches drive it. The T nodes' switches are minimum NMOS, for about 0.1 mV of injection on
5 pF and a small C_T. B2's switch to VSS is slow (tau about 2 us) against T2's minimum
reset switch (tau about 0.15 us), so that T2 dips less than 0.1 V below VSS. The hold loss at ff_70C_3v3 (hold bench) was 79 % with the resets to
VSS and 0.09 % with VR (0.05 % at tt and ss_0C). T2's reset goes to VSS only in the voltage
phase (CX = 1), so that T2 = 0.35 VCELL there as before, and Cx rests at VR (DR-11). With R2
at VSS after T2R had opened in the voltage phase, the off reset saw T2 at 0.7 to 1 V and
leaked about 1 pA onto Cx + C2 for 30 ms, -11.5 mV at ff (R-7). B2 (CELL or VSS) and TX (T2
or VR) each come from one bit through a non-overlap generator on VDD, so the two switches
are never on together, also while the bit ramps slowly. Its feedback inverters are skewed
toward the switch's own turn-off level. The control bits arrive at 0 and VDD from the level
shifters, and T1R, T2R and B1C get a local driver on VDD for clean edges at the switch.

### benches/include/chain.spice

The chain holds the IP's own blocks as the top level wires them: bias, vref, vrst,
gmc_core, divider, mux, trimdac and the comparator on OUT and VZ. Its control bits are
ports, so that a bench (ac, stab, noise, dac, dcgain) can hold them at static VDD levels
and open a loop where it measures it.

### benches/include/trimtop.spice

The top level's order (build/xschem/cabimon.spice) is bias, vref, stepgen, vrst, sh, mux,
gmc_core, divider, trimdac, comparator, vgood, then the level shifters. The logic and 18 of
the 19 level shifters are left out. The comparator's clock shifter is not the top level's
CMPCK shifter's die, which only times the clock's edge.

### benches/ac.sp

The chain is in the hold configuration (Gm2 on, the mux on T1, trim code 32), with the
T nodes at T2 = 25 mV and T1 = 0 V above VR. The -3 dB point is taken from OUT over the
drop, relative to its value at 1 Hz, which is 0.1 % below the DC gain for a 21 Hz pole and
0.05 % above the high-pass corner. The 30 fF on each T node stands for wiring and switch
junctions, against sh's C_T budget of 50 fF.

### benches/cmp.sp

The comparator is driven as in trim mode: INP from OUT through 0.7 Mohm with the ADC's
2 pF, INN from VZ through 15 Mohm with 4 pF, VZ at 0.6 V. CMPCK comes from a VDDD-level
source (1 kohm, 20 ns edges) through the IP's level shifter. OUT - VZ is bisected between
-20 and +20 mV to 78 uV, after both ends are checked.

### benches/core.sp

The core is the extracted one of signoff/gmc_core.toml, closed by the divider's schematic
and biased by the bias cell's schematic from IBIAS = 100 nA. The -3 dB point is taken
relative to the gain at 1 Hz, as in the ac bench.

### benches/dac.sp

The chain is in trim mode (VZ = 0.6 V, VZT = 30 mV) with Gm2 on, the mux on T1 and
HALF = 1, as after the search. The old header put both inputs at VSS. The deck has them on
VR.

### benches/dcgain.sp

Each sample first nulls its own offset as the logic does at start-up: trim mode
(VZ = 0.6 V), both inputs at VR, a 6-bit search MSB first with the half-LSB element on the
side that lowers OUT (HALF = 0), then HALF = 1 and VZ back at 0.1 V. The decisions come from
an op of OUT against VZ, so the comparator's own offset is the cmp bench's, and Gm1's pair
then sits at its own offset as in the IP (DR-2). A DC sweep of T2 - T1 = 0, 10 ... 50 mV
prints drop_K and out_K. sh's k_sh (C / (C + C_T), about 0.99) is in the transfer bench's
gain, not in this one. Fresh ops at TRIMM = 0 failed outright in 2 of 30 samples (gmin and
source stepping, every VBNC hint), so TRIMM steps from VDD to 0 in tenths with the drop
swept at each.

### benches/lvlshift_safe.sp

VDD ramps with VDDL at 0, and every lvlshift OUT must stay at 0 while every lvlshift1 OUT
follows VDD to 1. VDDL then ramps up and IN toggles. Last, VDDL collapses with IN high
(lvlshift returns to 0) and with IN low (lvlshift1 returns to 1). Each OUT drives 200 fF of
switch gates.

### benches/noise.sp

ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise of this clocked circuit is an estimate. The amplifier's noise is a .noise of the hold
configuration, driven as sh presents it in hold and referred to the drop at the bottom
plates. Both samples' kT/C is added, from the sampling capacitance of C1 and C2 measured by
ac at the run's corner and from the run's temperature.

### benches/settle.sp

The sequencer sets the logic's states (rtl/cabimon_ctrl.sv) at its clock counts
(tck = 1/32768 s), with the nominal die's search: bit 5 cleared and bits 4 to 0 kept, codes
32, 16, 24, 28, 30 and 31. The phases are longer than the logic's so that their final values
settle: wake 200 ms, the trial of bit 4 (the 16-LSB step from 32 to 16) 120 ms, settle
200 ms, voltage 40 ms, the other bits 60 ms, step and hold 100 ms.

### benches/stab.sp

Loop a is the impedance path (Gm2 on, the mux on T1), loop b the voltage path (Gm2 off,
Gm1 a unity follower). A Gm2 wired for positive feedback gives a negative sign (DR-1). The
phase margin is 180 deg plus the continuous phase of T at |T| = 1. VDD - VBP is 0.74, 0.82
and 0.90 V at ff, tt and ss. At ss_0C and 3.3 V the op was found with VBNC hints of 0.93 or
1.0 V, not with 0.89, 0.91 or 0.95 V. gmin and source stepping fail there, and the
transient op leaves the bias unstarted. The VR hint was found needed in a sign-off
rehearsal with pivtol 1e-18.

### benches/supply.sp

The chip's power-on reset is released at 50 us, so the wake-up block closes the header and
VDDL rises, and the cycle starts at t0. At its end the sequencer puts every bit in its sleep
state and raises SLP one clock later. The wake-up block then opens the header, VDDL
collapses and the counter counts the chip's clock. The chip reference's 100 nA is drawn
from VDD here. ipd_na is averaged over navg clocks of the sine from 10 ms after SLP, with the
counter counting from 4 clocks before. ien_low_na is averaged over 200 clocks with EN low,
where the counter is cleared and its clock input is off. The wakeup bench shows 32 clocks
within 0.1 % of 256, so navg is 32.

The sequencer's ideal VDDD-level outputs are as the cycle bench's d_cosim outputs. In sleep
T1R and T2R are high and SLP falls again a microsecond after it rose. With T1R, T2R and SLP
scaled by VDDL, ngspice stopped with 'timestep too small' at node VDD at 0.72306 s at
ff_70C_3v3 and 0.732831 s at tt_37C_3v1 (reltol 1e-3, chgtol 1e-16). Trim bits held at 31
into sleep fought their pins' clamps through 1 kohm. Without the supplies' decoupling,
hand runs of this deck at tt (reltol 1e-3) stopped on a comparator clock edge or on B2's
return to CELL. The averages do not depend on the decoupling. The logic's load comes from
build/logic/leakage.spice, one value a corner, chosen by the corner's VDDD.

The sine starts at 0 V with zero slope, because a clock in the active part would only cost
timepoints. Without a breakpoint at t_clk, ngspice stepped over t_clk with the quiet sleep's
tens of microseconds, Newton failed, and the retry from its last iterate left the counter at
91 instead of 0 before the first edge (tt, hand run). The sleep counter's latch nodes carry
a few fF, so at looser tolerances a timestep of microseconds on the sine's flat part let
Newton land a latch in its other state. With reltol 1e-3 the count went from 1 to 103 in one
6 ns step with the clock idle (tt), and with chgtol 1e-16 from 31 to 35 (ff). ngspice then
stopped with 'timestep too small' (trouble with node VDDD) on a clock edge.

### benches/transfer.sp

Each of the six drops (0, 10 ... 50 mV) samples V1 on C1 and V2 = V1 - d on C2, then holds
with both bottom plates on CELL. OUT is read 97.9 ms into the hold, where the logic raises
READY and the chip's ADC samples (R-3). The trim code is held at mid-range, 32, because the
gain and the linearity are slopes and residues, which the offset does not move.

### benches/trim.sp

The whole top level (the logic and 19 shifters) has no operating point in ngspice from the
shifters' and vgood's leakage-level nodes, so this bench runs the logic's search in its
control loop on trimtop, and a transient search of the whole circuit is the cycle bench's.
pretrim_mv (R-5) is the mean of (OUT - VZ)/20 at code 32 with HALF low (+0.5 Iu) and at
code 31 with HALF high (-0.5 Iu). out32_mv is what the cycle bench prints as pretrim_mv,
its offset at 150 ms before the search, to compare the two benches' dies. offset_mv is
|OUT - VZ|/20 after the search with TRIMM low, as the zero is read. With trim-mode hints
one sample found no op with TRIMM low. The fresh op with TRIMM low failed in one sample of
30 in a sign-off rehearsal at tt.

### benches/vpath.sp

The voltage path's phases (DR-11): Gm2 off and Gm1 a unity follower, T2's reset on, Cx onto
T2, B2 from CELL to VSS (C2 discharged), T2's reset off and B2 back to CELL, so that
T2 = 0.35 VCELL. Cx returns to VR after each reading. The scale's error against 0.35 is
printed in %.

### benches/wakeup.sp

ien_low_na is averaged over navg of the navg + 4 clocks with EN low, and isleep_na over
navg clocks from 4 clocks after SLP. A transistor-level count costs about 5 s of ngspice a
clock, so the counter is preset right after SLEEP's set and before the first counted edge.

### benches/cycle.sp

The top level with cabimon_ctrl in d_cosim (Icarus) and every analog block as transistors
wakes from power-down, trims, settles and reads the zero, steps, holds and reads the
impedance, then reads the voltage. The run starts with EN and RST_N low and releases both
at 1 ms; it ends 5 ms after the logic's SLP with the header open. The logic starts its wake
phase four clock edges after the release (its reset and EN synchronisers) and raises SLP on
rising edge k_slp (hand runs with short phases: edge 2586 for c_sleep = 2550). The clock
stops at its first high after SLP, so the count in sleep is the wakeup bench's and the
clocked sleep the supply bench's. A pulse clock's four breakpoints a period cost twice the
run time, and no figure depends on the clock's edge rate, so the clock is the crystal's
sine. With the sine held at VDDD/2 from t = 0, CLK stood at 0.6 V on the pass gate's PMOS
drain while its well, VDDD, was still at 0 V; its swing now follows VDDD. The supplies rise
in 10 us as 100 segments: with one segment the rise stopped with 'timestep too small' at
ss_0C_2v9 and ff_70C_3v3 (2 to 6 us in, as the level shifters and the wake-up latch
resolve), and so did 100 us and 800 us rises. The cell's source rises with the supplies:
held at 2.4 V from t = 0 it drove 234 uA through CELL's junctions into VDD. CELL follows in
5 ms, long before the step. The logic's VDDL current (its leakage and clock current from
build/logic/leakage.spice at the corner's VDDD) is one resistor, so it falls with the rail
in sleep. reltol 1e-3 costs two thirds of the project's 1e-4. chgtol 3e-14 C: the wake-up
block's CLK pass gate (two 0.35u diffusions) cut the step to about 2.5 us; 12 ms at tt took
23578 Newton iterations at 3e-15 against 10321 with wakeup's CLK on VSS, a linear 1 fF,
0.1 fF or 0.01 fF on CLK cost 4056, 2615 and 1621 timepoints in the first 5 ms against 1618
for none, and at 3e-14 the same 12 ms took 9518. It loosens the error control only on
charges under 30 fC. r_error_pct = |(OUT_impedance - OUT_zero)/(20 x 5 uA)/R - 1| x 100,
both readings from the same run.

### cells/divider.spice

FB = OUT/20 from 19 + 1 units of rhigh, 1 Mohm each (1360 ohm/sq, w = 1.4 um, weff
1.36 um, l = 1000 um), 20 Mohm in all: 5 to 55 nA at OUT = 0.1 to 1.1 V (DR-13). The width
is set by the ratio's matching (DR-7): 5 % / sqrt(weff x l) = 0.136 % a unit, and FB/OUT
moves by sqrt(19/20) of that, 0.132 % (budget 0.15 %); div_dc gave 0.138 % (30 samples,
tt). The first cut's units (w = 1 um, l = 706 um) gave 0.196 % there. Each unit is its own
instance with its body on VSS. The loop gain is set by the unit count, so Ru's spread
(+-25 %, -2300 ppm/K) only moves the current.

## Gm-C core: loop and sizes (cells/gmc_core.spice)

The core integrates on X and closes its loop through the divider:
C_X dX/dt = Gm1 (INP1 - INN1) - Gm2 (INN2 - INP2), and OUT = X - Vgs of the follower. With
INN2 = FB = OUT/20 and INP2 = VZT, OUT = 20 VZT + 20 (Gm1/Gm2) (INP1 - INN1), with its pole
at f = A_SF Gm2 / (2 pi 20 C_X) = 0.77 x 62.8 nS / (2 pi x 20 x 18.4 pF) = 21 Hz at tt.
Raising INP1 or INP2 raises X, and raising INN1 or INN2 lowers it.

| Part | Size | Reason |
|---|---|---|
| Tail | 2 units w=2u l=40u at VBP, 25 nA each | the bias unit's W/L at four times its area, so the tails set Gm1/Gm2 |
| Pair | w=1u l=14u, bulk at VDD | a quarter of the first cut's gate on the T nodes; inversion level about 14, 1.6 % compression at 60 mV (1.7 % at ss_0C_2v9) |
| Loads | w=2u l=80u under a w=1u l=4u cascode at VBNC | inversion level about 20 for the 4:1 mirrors' matching |
| 1/4 units | one gate w=2u l=320u | four load units in series, so Gm = gm_pair / 4 = 63 nS at tt |
| PMOS mirror | w=2u l=160u, cascoded at VBPC | 6.25 nA at the density of a VBP unit |
| X | 4 x cap_cmim 55.4 um (18.4 pF) | the 21 Hz pole |
| Follower | w=4u l=2u, bulk at VSS, 50 nA sink | A_SF about 0.8 |

The tail has no cascode. The netlist's comment said it was cascoded at VBPC, which the
drawn core never was.

## Benches at the IP's operating point (R-11)

- **core_dc held Gm1's inputs at VSS.** In the IP the T nodes hold them at VR (0.25 to
  0.28 V). Fix: the bench takes VR from a vrst cell and steps INP1 about it, INN1 on VR.
  The deck still closes Gm2's loop through the divider, with VZT at its trim level of
  30 mV (at 5 mV an offset below -5 mV clipped OUT at VSS), the ADC's 2 pF on OUT and the
  trim DAC off the pair's drains. With the loop closed,
  FB = VZT + (Gm1/Gm2) (Vd1 + Vos1) - Vos2, so gm_ratio_pct = 100 (dFB/dVd1 / dFB/dVZT - 1),
  each slope from +-5 mV steps, and pretrim_mv = (FB - VZT) / (dFB/dVd1) at Vd1 = 0. The
  vrst instance stands last in the deck, so every sample keeps the draws of the earlier
  bench and the two compare die by die.

  | Figure, tt_37C_3v1, 30 samples | Inputs at VSS | Inputs at VR |
  |---|---|---|
  | sigma(Gm1/Gm2 - 1), row gm_ratio (max 0.9 %) | 0.555 % | 0.558 % |
  | mean(Gm1/Gm2 - 1) | -0.129 % | +0.247 % |
  | sigma of the own offset, row pretrim_sigma (max 4 mV) | 3.57 mV | 3.56 mV |
  | mean of the own offset | -0.31 mV | -0.31 mV |

  Every sample's Gm1/Gm2 moved by +0.376 % (0.007 % spread), and its offset by 1 uV on
  average (12 uV spread). Both rows are still met. Command:
  `signoff sim signoff/cabimon.toml core_dc --corner tt_37C_3v1 --out DIR`, on the commit
  before and after the change; the means are taken from the samples' run.log.
- **Gm1/Gm2 at VR is 0.3 to 0.4 % high.** Without mismatch (`--samples 0`) Gm1/Gm2 - 1
  reads -0.042, -0.050 and -0.037 % with the inputs at VSS, and +0.331, +0.379 and
  +0.307 % at VR (tt, ss, ff). The tail is not the cause. Gm1's sources sit 0.18 V above
  Gm2's (1.618 V against 1.442 V at tt), and its tail carries 47.363 nA against
  47.368 nA (-0.012 %, 2u/40u units at 15 pS). The pair's own gm is what moves. At the
  same current (11.84 nA) each Gm1 half reads 127.15 nS at VR against 126.68 nS at VSS
  (+0.37 %) and 126.75 nS in Gm2, with its source 0.2 V closer to its bulk at VDD (hand
  run of the core_dc deck on the extracted core, op at input levels 0 and 0.265 V). A
  tail cascode would not remove it. The channel's gain is 20 Gm1/Gm2, so it is 0.3 to
  0.4 % above what Gm1 = Gm2 would give. The ac, dcgain and transfer benches already hold
  the T nodes at VR, so their gains include it, and it narrows the 1.2 to 1.8 % shortfall
  of R-12.
- **The hold bench loaded T2 and INN1 with a copy of Gm1's first stage** (2u/40u loads,
  OUT fixed at 1.1 V through 0.7 Mohm). Fix: the bench instances the extracted gmc_core
  as the top level wires it (INP1 = T2, INN1 from the mux, Gm2 on, the divider closing
  the loop, VZT = 5 mV through 0.95 Mohm and 2 pF, the ADC's 2 pF), so OUT comes from the
  core and sits near 0.1 V while T1 floats, as in the IP.

  | hold_loss (max 0.2 %) | tt_37C_3v1 | ss_0C_2v9 | ff_70C_3v3 |
  |---|---|---|---|
  | copy of Gm1's first stage | 0.044 % | 0.060 % | 0.095 % |
  | the core | 0.166 % | 0.197 % | 0.236 % (missed) |
  | the core, T nodes on plain capacitors | 0.071 % | 0.063 % | 0.101 % |

  The row now misses at ff_70C_3v3. The plain-capacitor control (next section) shows
  that 0.10 to 0.14 % of each figure is numerical error of the cap_cmim units. What is
  left is mostly the extracted wiring. INP1 carries 3.5 fF more than INN1 (21.7 fF
  against 18.2 fF besides their mutual 4.7 fF), and the cell's 50 mV recovery in hold
  moves both T nodes, so T2 follows about 0.07 % less than T1: 35 and 32 uV expected at
  tt and ss, 35 and 31 uV seen; at ff leakage adds about 10 uV to the expected 39 uV.
  Fix: sh's wire load on T1 takes those 3.5 fF (CWT1 13.5 fF), so both T nodes carry
  alike C_T again. With T1's reset also made a copy of T2's (sixth cut), the row reads
  0.072, 0.115 and 0.130 % at tt, ss and ff (signoff sim hold, 2026-12-25), met. The
  planted fault (T2's reset to VSS)
  still fails the row at ff_70C_3v3 (5.62 %). Commands:
  `signoff sim signoff/cabimon.toml hold --corner CORNER --out DIR`, and for the fault
  the same in a copy of the worktree after
  `patch -p1 < tests/faults/sh_t2_reset_to_vss.patch`.

## Hold bench at zero drop: numerics and leakage

The hold bench runs three cycles of 300 ms from t0 = 100 ms. The bench cell (a source,
10 kohm and 1 uF) stands at 2.0 and 2.8 V with the 5 uA step, a 50 mV drop, and at 2.4 V
without it. At t0 T1's reset opens, B1 leaves CELL and the step starts. T2's reset opens
at t0 + 100 ms, then the step ends and B1 returns to CELL, which starts the hold (th).
READY comes at th + 97.9 ms, both resets close at t0 + 199.5 ms, and the cell moves at
t0 + 200 ms. The control bits come at VDD level through 1 kohm with 20 ns edges, one
32.768 kHz clock apart, as the level shifters drive them. hold_loss_pct is the larger
change of T2 - T1 from th + 0.5 ms to READY in the first two cycles, either sign.

The third cycle holds no drop, so its hold_offset_mv (T2 - T1 at th + 0.5 ms) is what the
T nodes gather from their resets and while T1 floats alone for 100 ms. To separate the
simulator's part from the circuit's, you can run the bench with T1's and T2's 14 cap_cmim
units replaced by plain capacitors of the same value (21.77 x 21.77 um x cap_carea plus
4 x 21.77 um x 40 aF/um, so the corner's 10 % follows), and with tighter tolerances.

| Bench, corner | cap_cmim | plain C | reltol 1e-5 |
|---|---|---|---|
| copy of Gm1's first stage, tt_37C_3v1 | 0.773 mV | 0.141 mV | 0.773 mV |
| copy, ss_0C_2v9 | 0.628 mV | 0.127 mV | 0.628 mV |
| copy, ff_70C_3v3 | 0.689 mV | -0.035 mV | 0.688 mV |
| the core, tt_37C_3v1 | 0.106 mV | -0.033 mV | 0.106 mV |
| the core, ss_0C_2v9 | 0.131 mV | -0.025 mV | 0.131 mV |
| the core, ff_70C_3v3 | -0.129 mV | -0.053 mV | -0.130 mV |

The held drop's droop over the 97.4 ms of each hold (cycles at 2.0 and 2.8 V):

| Bench, corners | cap_cmim | plain C | reltol 1e-5 |
|---|---|---|---|
| copy, tt, ss, ff | -20/-22, -28/-30, -41/-48 uV | +28/+28, +25/+24, -14/-14 uV | -19/-22, -25/-29, -40/-44 uV |
| the core, tt, ss, ff | -78/-82, -96/-97, -111/-116 uV | -35/-35, -31/-31, -50/-50 uV | -80/-79, -96/-95, -112/-113 uV |

- The 0.6 to 0.8 mV of the copy's bench was numerics (0.50 to 0.72 mV) plus about
  0.13 mV at tt and ss that the copy's bench adds to the core's, most likely through the
  mux's open OUT branch, held at 1.1 V while T1 floated. With the core, OUT sits near
  0.1 V there, and the plain-capacitor figure is -0.025 to -0.053 mV at every corner.
  That is the circuit's own zero-drop floor in this bench (injection and leakage
  together).
- Tighter tolerances do not move the cap_cmim figures: reltol 1e-5 (table), and at
  ff_70C_3v3 chgtol 1e-20 (-0.129 mV, loss 0.235 %), vntol 1e-9 (-0.129 mV, 0.234 %) and
  pivrel 0.5 (-0.128 mV, 0.235 %). The error follows the time step and the solver
  instead. At ff_70C_3v3 the loss read 0.541, 0.283, 0.236, 0.301 and 0.110 % at a
  maximum step of 500, 100, 20, 10 and 5 us (tt at 5 us: 0.228 %), 0.404 % with KLU,
  0.530 % with trap and 0.365 % with the bench's VSS at -0.27 V from ground (the T nodes
  near 0 V), while the plain capacitors read 0.101 % at 20 us and at 500 us. The plain capacitors' droop is the same in both
  cycles to 0.1 uV, the cap_cmim droop is not.
- The likely cause is the unit's 55 mohm series resistor. Its 18 S stands beside the
  capacitor's companion conductance of about 50 nS at a 20 us step, so eliminating the
  inner node keeps about seven digits, and each step leaves a small charge error on the
  floating node. No setting tried removes it, and a smaller step is not a fix (5 us cut it
  at ff and raised it at tt).
- Consequence: on floating T nodes the cap_cmim units put up to about 0.45 % of a 50 mV
  held drop into a 100 ms hold as numerical error (0.10 to 0.14 % at the bench's own
  settings), the size of the hold_loss limit (0.2 %).

Commands, from a copy of the worktree (one folder for each variant, one `--out` for each
run): `signoff sim signoff/cabimon.toml hold --corner CORNER --out DIR`, with the variant
made in the copy:

| Variant | Change in the copy |
|---|---|
| cap_cmim | none |
| plain C | `sed -i -E 's/^X(C[12]_[1-7]) (T[12]) (B[12]) cap_cmim w=21.77u l=21.77u/\1 \2 \3 {21.77*21.77*cap_carea + 4*21.77*40e-18}/' cells/sh.spice` |
| reltol 1e-5 | `.options abstol=1e-16 reltol=1e-5` in benches/hold.sp |
| chgtol, vntol, pivrel, KLU, trap | the same line with `chgtol=1e-20`, `vntol=1e-9`, `pivrel=0.5`, `klu` or `method=trap` |
| maximum step | `.tran 20u 801m 0 TMAX` in benches/hold.sp |
| copy of Gm1's first stage | benches/hold.sp of commit 56529ed |

## Sixth cut: the planted fault's hold run at ss

The CI run of 317cad6 ended SIGNOFF FAIL on the fault check alone: with T2's reset on VSS
(tests/faults/sh_t2_reset_to_vss.patch), the hold bench on the core's own cells stopped at
ss_0C_2v9 with 'timestep too small, trouble with node vdd' at 0.5 s, where the step's 20 ns
fall met B1C's rise, so signoff voided the check although ff read 5.60 %. The fault also
no longer fails the row at tt or ss (0.046 and 0.063 %): with the core's own cells the leak
onto C2 + Cx matters only at ff. Fix: the step's fall takes 1 us. `signoff sim
signoff/cabimon.toml hold` at the three corners then read 0.070, 0.113 and 0.129 %, and
with the patch applied in a copy 0.046, 0.063 and 5.60 %, every run ended. The whole of
`.ci/run` was not run again.
