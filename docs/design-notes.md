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
- **d_cosim costs far more timepoints than planned.** The plan budgeted one timepoint per
  clock edge (65 k per simulated second); ngspice takes about 1.17 M timepoints and 45 s of
  wall time per simulated second for the logic alone (hand deck of the wrapper, 0.9 s
  simulated in 40 s), because the clock source's breakpoints restart the step four times a
  period and d_cosim is stepped at every analog timepoint. Slower clock edges helped little
  (1 us edges: about 24 timepoints a period). Consequence: the whole-circuit benches
  (cycle, supply, trim) are the longest runs of CI; they keep the real clock.
