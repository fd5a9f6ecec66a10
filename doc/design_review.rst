Second review of the cabimon plan: cases and what became of them
================================================================

The cases below came from a second reading of the plan and the specification; nothing was
simulated in that reading. Each is stated in the project's words, with what the project
did. Figures name the run that made them.

Case 1: the zero was read while both plates of C1 floated
----------------------------------------------------------

Held for the plan. The plan opened T1 and then B1 at the end of a 20 ms settle and read
the zero 95 ms into the step, with Gm1's INN on T1. T1 then has only its own parasitic
(tens of fF) and B1's: a femtocoulomb from B1's switch, or leakage over 95 ms, moves it by
millivolts, which OUT_zero carries (times 20) and the impedance reading, taken with B1
back on CELL, does not. The error is small against a 5 kohm cell's 25 mV drop and large
against a 500 ohm cell's 2.5 mV.

Fixed in the logic: settle lasts 120 ms with both T nodes switched to VSS and both
capacitors tracking the cell, and the zero is read at its end (READY, RESULT = zero);
only then T1 opens, B1 one clock later, and the step starts. Shown by the logic bench
tests/logic/tb_cycle.sv (the zero is read while T1R = T2R = 1, 119.8 ms after the last trim
step) and by the project's row ``output_zero`` on the cycle bench (OUT_zero within
0.1 V +-15 %, which a zero clipped at VSS fails): 0.0914 V at tt (CI run of commit
a2b6b0f); at ff the row is missed (0.0833 V) for another cause, hold leakage, listed.

Case 2: the powered-down row left out IBIAS and the VDDD current of every sleep phase
-------------------------------------------------------------------------------------

Held for the plan. In sleep the logic powers the IP down, but no pin told the chip's
reference, which kept pushing 100 nA into the clamped bias input; the supply bench
switched IBIAS off on its own knowledge. The VDDD current was reported apart.

Fixed in the IP and the benches: the new output pin IREF_EN (VDD level, its own level
shifter from the logic's PD_N) is high exactly while the IP needs IBIAS; every bench's model
of the chip's reference is switched by that pin only. ``ipd_na`` is now
I(VDD) + I(VDDD) + I(CELL) in sleep and ``iactive_ua`` is I(VDD) + I(VDDD) in hold. Still
open and listed (``logic_vddd_leakage`` in signoff/pending): the logic's own VDDD leakage,
since the logic runs in d_cosim, which draws no current; it needs the flow's netlist.
