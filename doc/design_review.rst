Cabimon review table
====================

This is the one record of every finding made in the reviews of cabimon: the design review
of the plan (DR-1 to DR-15), the second reading of the plan (cases 1 and 2) and the review
of the first cut (R-1 to R-7), the review of the second cut (R-8 to R-12) and the review of
the plan's third version, the power domains (P3-1 to P3-4). Each row gives the failing case, its severity, the fix (or
the reason for none), the bench, test or run that would fail if the fault came back, and
its latest figure with the run that made it.

Runs named below:

- *CI run*: ``.ci/run`` on a clean clone of commit 3fe0506 (``signoff run`` on
  signoff/cabimon.toml and signoff/gmc_core.toml, with ``make test``); the README's results
  table holds all its figures. Its analog figures equal those of the CI run of bb0105f.
- *rehearsal*: ``signoff run signoff/cabimon.toml`` on commit 8c8ce9f (2026-12-24), on the
  extracted Gm-C core and the schematic of every other block.
- *CI run 5*: ``.ci/run`` on a clean clone of commit 65c8b86 (2026-12-25), the fifth cut
  (the wake-up domain).
- *CI run 6*: ``.ci/run`` on a clean clone of commit a76b02a (2026-12-25), the fifth cut
  with the whole cycle running to its end; the P3 rows give its figures.
- *CI run 7*: ``.ci/run`` on a clean clone of commit 317cad6 (2026-12-25), the sixth cut
  (the reading's floor, its centre and the ADC's load). It ended SIGNOFF FAIL on the
  planted-fault check (the T2-reset fault's hold run stopped at ss); every row passed or is
  listed in signoff/pending.
- *block sim*: ``signoff sim signoff/cabimon.toml BENCH --corner C``, on the commit named.
- *logic tests*: ``make logic-test`` (tests/logic, Icarus).

Severity: serious findings could make a part fail its specification; lesser findings cost
margin or bookkeeping.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 24 20 19

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - latest figure (run)
   * - DR-1
     - Gm2 wired for positive feedback: the loop latches to a rail.
     - serious
     - Gm2 INP = VZT, INN = FB.
     - bench stab: the loop gain's sign in both modes and its phase margin (printed as
       -180 where the sign is wrong).
     - loop sign +1 in both modes; pm_imp_deg 89.55, 89.56, 89.56 and pm_volt_deg 83.2,
       83.8, 82.5 at tt, ss, ff (block sim, b77065a)
   * - DR-2
     - Matched compression cancels only when both pairs sit at one point of their tanh: with
       a 4 mV offset, gain 18.7 and 1.2 % FS.
     - serious
     - Each OTA linear over the signal (compression under 2 % at +-60 mV); rows over
       mismatch samples with each sample trimmed first.
     - rows linearity (transfer) and linearity_mc, gain_mc (dcgain, 10 samples, each
       trimmed by the logic's search in the deck).
     - inl_pct 0.063, 0.048, 0.083 % at tt, ss, ff; linearity_mc at most 0.067 %, gain_mc
       19.64 to 20.26 over 10 samples (rehearsal)
   * - DR-3
     - The follower's gain was left out of the pole: 15.5 Hz at tt, 13 Hz at 70 C with wcs.
     - serious
     - Pole f = A_SF Gm2 / (2 pi 20 C_X); Gm near 65 nS.
     - bench ac (the chain with the follower and 2 pF); bench core (extracted core alone,
       signoff/gmc_core.toml).
     - f3db_hz 21.13, 20.29, 22.42 at tt, ss, ff (rehearsal); core_bandwidth 21.13, 20.28,
       22.44 Hz (``signoff run signoff/gmc_core.toml``, 55a0510)
   * - DR-4
     - Trim trials clipped OUT at its floor and the loop wound down; wake too short.
     - serious
     - Trim at mid-range (TRIMM: VZ = 0.6 V), wake 150 ms, 60 ms a bit.
     - logic tests (tb_cycle); bench trim runs the search in trim mode on the top level's
       blocks in the top level's order (the cycle's die for the same seed); bench cycle runs
       the logic's own search; make trim-seeds compares the two on three seeds.
     - logic tests 39 passed; offset after trim within 0.367 mV on all 30 samples (CI
       run, tt)
   * - DR-5
     - Offset-after-trim stack 1.4 mV, not 1.0.
     - serious
     - Half-LSB element, DAC LSB and range rows, comparator sigma 3 mV at most.
     - rows offset (trim, 30 samples), trim_lsb, trim_range (dac), cmp_offset (cmp, 30
       samples).
     - worst offset 0.34 mV of 30; LSB 0.550, 0.518, 0.590 mV and range 17.3, 16.3,
       18.6 mV at tt, ss, ff; comparator sigma 1.86 mV (rehearsal)
   * - DR-6
     - The zero was read before the last trim step settled.
     - serious
     - The zero is read at the end of a 120 ms settle, both T nodes reset.
     - logic tests (tb_cycle: zero read 119.8 ms after the last trim step); row output_zero
       (cycle).
     - out_zero_v 0.0966, 0.1049, 0.0889 V at tt, ss, ff (CI run 6)
   * - DR-7
     - Matching terms did not fit the area: sigma(Gm1/Gm2) about 2.6 %.
     - serious
     - Units in strong inversion with long L and the area for 0.9 %; rhigh units at least
       1 um wide.
     - rows gm_ratio and pretrim_sigma (core_dc, 30 samples), divider_ratio (div_dc, 30
       samples), gain_mc.
     - sigma(Gm1/Gm2) 0.55 %, pre-trim sigma 3.5 mV (core_dc), divider sigma 0.136 %, over
       30 samples on the extracted core (rehearsal)
   * - DR-8
     - Control not fail-safe without the clock or VDDD.
     - serious
     - Asynchronous clear of STEP and PD_N; VDDD-good detector; analog non-overlap; stepgen
       time-out.
     - bench lvlshift_safe; logic tests (tb_dr8); rows step_timeout (step).
     - safe_max_v 5.0, 6.3, 3.8 mV; time-out 175, 212, 144 ms at tt, ss, ff (rehearsal)
   * - DR-9
     - The output zero moved +-35 % with rhigh.
     - serious
     - vref string of rppd; zero and full scale printed at every corner.
     - rows output_zero (cycle), output_full_scale (transfer).
     - transfer: zero 0.101, 0.109, 0.093 V and full scale 1.088, 1.097, 1.075 V at tt, ss,
       ff (rehearsal)
   * - DR-10
     - kT/C of two 5 pF at 310 K is 41.4 uV, not 40.6.
     - lesser
     - Noise budget corrected.
     - bench noise adds 2 kT/C from the measured C and the run's temperature.
     - vn_uv 48.4, 44.1, 52.7 at tt, ss, ff (rehearsal; stretch row, limit 60)
   * - DR-11
     - Cx kept its charge after its phase; the phase order could drive T2 below VSS.
     - lesser
     - Cx held at VR outside its phase; T2's reset closes before B2 leaves CELL.
     - bench vpath in the logic's order; logic tests check the order.
     - scale_error_pct -0.45, -0.40, -0.50 % at tt, ss, ff (rehearsal)
   * - DR-12
     - gmc_core had no port for Gm2's output switch.
     - lesser
     - The switch sits inside gmc_core under EN2.
     - bench stab's voltage-path copy runs with Gm2 off; LVS of the drawn core.
     - as DR-1; LVS match (``signoff run signoff/gmc_core.toml``, 55a0510)
   * - DR-13
     - The divider's 55 nA was not in the current budget.
     - lesser
     - Counted.
     - bench supply: iactive_ua is the highest phase average, divider included.
     - iactive_ua 0.440 uA at tt with the logic's leakage, 0.360 uA without (CI run)
   * - DR-14
     - Gm2's share of the trimmed offset stays in the voltage path.
     - lesser
     - Printed in the scale error.
     - bench vpath prints scale_error_pct and vpath_offset_mv.
     - vpath_offset_mv -3.0, -2.7, -3.3 at tt, ss, ff (rehearsal)
   * - DR-15
     - The 33 uF cell of the dissertation reaches 26 % of the drop in 100 ms.
     - lesser
     - Shown by the real-number model as an apparent resistance.
     - the model's record of the 33 uF cell (make model-cap33, docs/model-records.md).
     - a 10 kohm cell with 33 uF reads 2569 ohm, 0.257 of R (model, commit 3cd45b9)
   * - case 1
     - The zero was read while both plates of C1 floated.
     - serious
     - Settle 120 ms with both T nodes reset; the zero read at its end, then T1, then B1.
     - logic tests (tb_cycle); row output_zero (cycle).
     - out_zero_v 0.0966, 0.1049, 0.0889 V at tt, ss, ff (CI run 6)
   * - case 2
     - The powered-down row left out IBIAS and the VDDD current of the sleep state.
     - serious
     - Pin IREF_EN gates the chip's reference; ipd_na counts I(VDD) + I(VDDD) + I(CELL).
     - bench supply (the logic's sleep state set bit by bit); bench cycle prints the same
       currents from the logic's states.
     - ipd_na 9.01 nA at ff (limit 50), with the logic on VDDL behind the wake-up block's
       header (CI run 6; 1818.5 nA with the logic's cells powered in sleep, CI run)
   * - R-1
     - The half-LSB unit raised OUT during the search and was removed after it: residue in
       [-1.5, -0.5) LSB (-0.37 mV at tt).
     - serious
     - HALF low during the search, high after it (rtl/cabimon_ctrl.sv).
     - tests/logic/tb_residue.sv (nine offsets; all nine fail on the old logic); row
       trim_residue (cycle, within half the smallest LSB at every corner).
     - logic tests 96 passed; the cycle's residue -0.114, -0.124, -0.059 mV at tt, ss, ff
       (CI run 6; -0.37 and -0.34 mV at tt and ff in the first cut)
   * - R-2
     - The core's mirrors were too small for the matching budget: sigma(Gm1/Gm2) about
       1.4 %.
     - serious
     - Tails at 2u/40u, loads at 2u/80u, 1/4 units at 2u/320u, PMOS mirror at 2u/160u,
       drawn in common-centroid arrays with dummies.
     - rows gm_ratio, pretrim_sigma (core_dc, 30 samples), gain_mc (10 samples).
     - 0.92 % at four times the first area (block sim, schematic); 0.55 % on the drawn
       core at the final sizes (rehearsal)
   * - R-3
     - transfer read OUT 59.5 ms into hold; READY comes 97.9 ms in.
     - serious
     - transfer reads at 97.9 ms.
     - bench transfer (reads at t0 + 103.4 ms, 97.9 ms after the hold starts).
     - gain 19.72, 19.76, 19.63 at tt, ss, ff (rehearsal)
   * - R-4
     - iactive_ua averaged the hold only.
     - lesser
     - The highest of the six phase averages, without the step's 5 uA.
     - bench supply prints every phase average.
     - iactive_ua 0.440 uA at tt, from the trim phase, the logic's leakage included (CI run)
   * - R-5
     - pretrim_mv held the DAC's own mid-code +0.75 LSB.
     - lesser
     - The amplifier's own offset: the mean of code 32 with HALF low and code 31 with HALF
       high, where the DAC's differential current averages to zero.
     - bench trim (pretrim_mv); bench core_dc (DAC off its drains).
     - pre-trim sigma 3.69 mV over 30 samples of the top level's die (CI run, tt)
   * - R-6
     - The record blamed hold leakage for output_zero at ff, which is read with both T
       nodes reset.
     - lesser
     - Record corrected: the zero's causes were R-1 (a residue of -0.34 mV at ff moves OUT by
       -7 mV) and VZ's spread at bcs, not the hold leakage. The hold leakage itself is fixed
       (below).
     - row output_zero (cycle) at every corner; bench hold for the leakage.
     - hold_loss_pct 0.072, 0.115, 0.130 % at tt, ss, ff on the core's own cells (block sim
       hold, 2026-12-25; limit 0.2)
   * - R-7
     - The voltage path's offset was -11.5 mV at ff with no mismatch.
     - lesser
     - Cause: T2's reset, off with its source at VSS, leaked about 1 pA from T2 onto Cx and
       C2. Its reset level now returns to VR once the switch is off.
     - bench vpath (scale_error_pct, vpath_offset_mv).
     - -3.3 mV and -0.50 % at ff (rehearsal)
   * - hold
     - (issue of the corners) The held drop leaked away at ff 70 C: gain 9.95.
     - serious
     - T nodes, Cx and the mux's middle node rest at VR (cells/vrst.spice).
     - row hold_loss (hold); planted fault tests/faults/sh_t2_reset_to_vss.patch must fail
       it.
     - 79 % lost on the first-cut cells at ff; 0.130 % at ff on the core's own cells (block
       sim hold, 2026-12-25)
   * - P3-1
     - The always-on CLK input on the crystal's sine: a plain hv inverter on 1.32 V draws
       about 137 nA of crowbar at ff_70C_3v3, three times the powered-down limit.
     - serious
     - wakeup's CLK input is a Schmitt trigger of long, narrow devices, enabled only while
       the sleep latch is set; it sits still while the logic is awake and with EN low.
     - row wakeup_sleep_current (bench wakeup, the block's own VDDD current in sleep on the
       32.768 kHz sine, ff_70C_3v3); rows pd_current and pd_current_en_low (bench supply,
       the whole IP on the same sine).
     - isleep_na 6.80 nA at ff (limit 20); the whole IP in sleep, ipd_na 9.01 nA at ff
       (limit 50), 2.83 nA at tt (CI run 6)
   * - P3-2
     - Nothing wakes before the first wrap: with the counter cleared at release, the first
       cycle would start 1.5 s after EN.
     - serious
     - EN or RST_N low sets SLEEP and clears the counter; their release clears SLEEP at once.
       RSTL_N stays low while the supplies rise: VBAD's capacitor goes to VDDD, so VBAD
       rises with the rail (to VSS it lagged, and RSTL_N followed VDDD to 0.6 V at ss).
     - row first_cycle (bench cycle, the logic in d_cosim, from the release of EN and RST_N
       to the logic's PD_N); logic bench check tb_cycle.first_cycle_at_release; row
       pd_current_en_low.
     - first_cycle_ms 0.077, 0.078, 0.073 at tt, ss, ff (limit 1); ien_low_na of the whole
       IP 2.64 nA at ff (limit 50); the logic bench's check passed (CI run 6)
   * - P3-3
     - A transistor counter clocked in the whole cycle would add its edges' timepoints to
       the longest run of CI.
     - serious
     - The logic times the active part; the counter sees CLK only while the sleep latch is
       set and is held cleared with its input off otherwise. The cycle bench runs through
       the sleep entry with the real logic, its clock stopped at its first high after SLP
       (at the cycle deck's tolerances the trigger and counter stopped ngspice within two
       clocks). Not enough: any device on the sine-driven CLK pin, even 0.1 fF, holds
       ngspice's step near 2.5 us, so the gated counter's pass gate still cost 3.5 times the Newton
       iterations of the cycle's steady part at chgtol 3e-15 (9 % at the cycle deck's
       3e-14), and the block's 300 MOS add to every timepoint (design notes, fifth cut).
     - rows sleep_entry_vddl and sleep_entry_clamps (bench cycle); row wakeup_sleep_clocks
       (bench wakeup, the count in transistors); logic bench check
       tb_cycle.period_49152_clocks_1pct.
     - sleep_clocks 25600 at tt, ss and ff (wakeup bench, counter preset 48 clocks before
       the end); VDDL 19, 2, 56 uV 5 ms after SLP (limit 0.3 V) and the clamped outputs
       below 1e-16 V (cycle bench); logic tests 96 passed (CI run 6)
   * - P3-4
     - Forcing every shifter output to 0 while VDDL is low opens T1R and T2R under a B
       switch that is still moving (EN's abort, a VDDD brown-out).
     - margin
     - Each shifter forces the logic's reset level: lvlshift1 (1) for T1R and T2R, lvlshift
       (0) for every other bit. Since EN low now resets the logic at once, the abort's
       switch order is the reset's: the T resets close within nanoseconds and B2 leaves CELL
       through its slow pull-down. The logic's own one-clock order is still checked with
       its reset held high (tb_dr8).
     - row safe_resets_vddl_off (bench lvlshift_safe, VDDL at 0, VDD up); row
       sleep_entry_resets (bench cycle, T2's reset held closed 5 ms into sleep).
     - safe1_min_pct 100 % at tt, ss, ff (lvlshift_safe); T2's reset at VDD 5 ms into
       sleep, 3.1, 2.9, 3.3 V at tt, ss, ff (limit 2.6; cycle bench) (CI run 6)
   * - R-8
     - The impedance reading carries the channel's own offset (the two resets' pedestals and
       the T nodes' drift), which no row held.
     - serious
     - T1's reset goes through a copy of T2's reset-level switch and carries a copy of T2D's
       gate load, so both pedestals match. The model carries the floor (T2 - T1 at zero
       drop, from its sh deck). The hold bench's zero-drop figure is split into numerics and
       leakage with a plain-capacitor control (design notes, sixth cut).
     - rows reading_floor (bench floor, three corners) and reading_floor_mc (10 samples);
       listed unmet in signoff/pending, because the kit's cap_cmim drifts C1's floating
       island in ngspice.
     - the logic's whole sequence with plain capacitors: -4.7, -9.1 and -9.2 uV at tt, ss
       and ff (first cut: -55 uV at tt; hand runs, 2026-12-25); with the kit's capacitor
       +156, +150 and -55.5 uV (CI run 7)
   * - R-9
     - No bench loaded OUT as a sampling ADC does.
     - margin
     - The cycle bench switches a 2 pF sampling capacitor onto OUT while READY is high,
       holding the previous reading in between; every reading is its sample at READY's
       fall. The sink's 50 nA at the 0.1 V zero is not built (45 nA at tt; listed).
     - row adc_acquisition (bench cycle); sink_at_zero in signoff/pending.
     - tacq_us 51.2, 58.1 and 43.7 us at tt, ss and ff, at the zero (CI run 7; limit
       1000 us); the sink 45.0, 45.9 and 44.2 nA at OUT = 0.1 V (hand DC sweep)
   * - R-10
     - Gm1 and Gm2 are drawn mirrored, not interleaved, so a threshold gradient moves
       Gm1/Gm2.
     - margin
     - Open: waits for the next layout work of the Gm-C core.
     - none yet
     - open
   * - R-11
     - core_dc held Gm1's inputs at 0 V, the hold bench copied the first cut's Gm1 stage, and
       gmc_core's comment gave the tail a cascode that is not drawn.
     - minor
     - core_dc holds Gm1's inputs at VR from a vrst cell; the hold bench instances the
       extracted core in its loop; gmc_core's comment says the tail has no cascode (Gm1/Gm2
       at VR is 0.3 to 0.4 % high from the pair's own gm, which a cascode would not move).
       The real core showed 3.5 fF more wire on INP1 than on INN1, so sh's wire load on T1
       takes 3.5 fF more and both T nodes carry alike C_T.
     - rows gm_ratio and pretrim_sigma (bench core_dc at VR), hold_loss (bench hold on the
       core's own cells).
     - gm_ratio 0.558 %, pretrim 3.56 mV at tt (block sim core_dc); hold_loss 0.072, 0.115
       and 0.130 % at tt, ss and ff (block sim hold, 2026-12-25)
   * - R-12
     - The channel's gain from the cell's drop is 19.63 to 19.76, so every reading is 1.2 to
       1.8 % low.
     - margin
     - Not fixed. Centring the gain at 20 (divider and vref at 61/3, gain 20.05 at tt) put
       OUT at the 50 mV drop over 1.1 V (1.1057 V at tt), because the zero spreads 18 % over
       the corners with rppd while the output window leaves it 16 %. Taken back; centring
       needs a zero that does not follow the resistor's corner.
     - row reading_tt_centred (bench cycle, at most 1 % at tt), listed unmet in
       signoff/pending.
     - reading 1.17 % at tt (CI run 7; 1.47 % in CI run 6); with 61/3, 0.25 % at tt and
       0.16 % at ss, and OUT 1.1057 V at the 50 mV drop at tt (block sim cycle and transfer,
       2026-12-25)
