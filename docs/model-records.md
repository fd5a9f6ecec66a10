# Records of the channel model

These records run `cabimon_ctrl` on the channel model (docs/model.md) for many whole
1.5 s cycles, which ngspice can't do in reasonable time. Every figure here is from the
model, with `model/params_tt.txt` (tt_37C_3v1, from the model bench on the extracted
gmc_core). Each record is a make target (`make model-NAME`), runs on one core, writes its
cycles to `build/model/NAME.log` and prints the summary below. The logic's sleep phase is
fixed in `cabimon_ctrl`, so every cycle is simulated in full (about 0.23 s of run time a
cycle).

All runs below were made once, with the model, the testbench and the records of commit
3cd45b9, with Icarus 13.0. They were not run again with the sixth cut's model, which adds
the reading's floor where T2 opens (-14.0 uV at tt, so every impedance reading sits 0.28 mV
lower at OUT and the apparent resistance 2.8 ohm lower) and takes k_sh without it.

| record | command | cycles | wall time | CPU time |
|---|---|---|---|---|
| linearity | `make model-linearity` | 1000 | 244 s | 244 s |
| noise | `make model-noise` | 1000 | 229 s | 229 s |
| 33 uF cell | `make model-cap33` | 14 | 3.1 s | 3.1 s |
| cell sweep | `make model-sweep` | 30 | 6.6 s | 6.6 s |
| trim | `make model-trim` | 1000 | 237 s | 237 s |

The readings below follow the cycle bench's definitions. The impedance reading is
OUT(impedance) - OUT(zero). The apparent resistance is that reading over 20 x 5 uA, and
r_error_pct compares it with the cell's R.

## Linearity

The cell is 2.4 V with 1 uF, and R runs from 0 to 10 kohm in 1000 steps, so the drop runs
from 0 to 50 mV. A least-squares line is fitted to the impedance reading against the
cell's sampled drop. The linearity is the largest residue in % of gain x 50 mV.

| figure | value |
|---|---|
| gain | 19.687 |
| intercept | 0.279 mV |
| inl_pct | 0.043 % |
| OUT at 50 mV | 1.080 V |

The bend comes from the two tanh OTAs, whose saturation currents differ by 3 %
(11.44 and 11.78 nA). The transistors' transfer bench gives 0.063 % at tt.

## Noise

The cell is 2.4 V, 5 kohm and 1 uF, with the kT/C noise on (seed 1).

| figure | value |
|---|---|
| impedance reading, mean | 492.43 mV |
| impedance reading, sigma | 0.827 mV |
| sigma at the input | 42.0 uV |
| sigma of the apparent R | 8.3 ohm |
| voltage reading, sigma | 0.017 mV |

The input sigma matches kT/C of both samples, sqrt(2 kT / (C + C_T)) = 41.0 uV at 310 K
with 5.09 pF. The amplifier's own noise is not in the model (the noise bench estimates it
from .noise).

## The 33 uF cell

The dissertation's 33 uF capacitor across the cell (chapter 4) is compared with the bench
cell's 1 uF at 2.4 V. With 33 uF, the 100 ms step charges R || C only partly, and the
reading becomes an apparent resistance. The last column is 1 - exp(-100 ms / RC), the
fraction that a first-order cell would show.

| C | R | drop | apparent R | apparent / R | 1 - exp(-t/RC) |
|---|---|---|---|---|---|
| 1 uF | 100 ohm | 0.500 mV | 98.5 ohm | 0.985 | 1.000 |
| 1 uF | 1 kohm | 4.998 mV | 985.2 ohm | 0.985 | 1.000 |
| 1 uF | 10 kohm | 49.98 mV | 9837 ohm | 0.984 | 1.000 |
| 33 uF | 100 ohm | 0.500 mV | 98.5 ohm | 0.985 | 1.000 |
| 33 uF | 500 ohm | 2.493 mV | 491.4 ohm | 0.983 | 0.998 |
| 33 uF | 1 kohm | 4.756 mV | 937.6 ohm | 0.938 | 0.952 |
| 33 uF | 2 kohm | 7.798 mV | 1537 ohm | 0.769 | 0.780 |
| 33 uF | 5 kohm | 11.36 mV | 2238 ohm | 0.448 | 0.455 |
| 33 uF | 10 kohm | 13.03 mV | 2569 ohm | 0.257 | 0.261 |

With 33 uF the reading saturates near 2.6 kohm, so a cell at the end of its life (10 kohm)
reads like one at about 2.6 kohm. The 1.5 % left in every row is the channel's own gain
(19.7 against 20) and the step's current (4.998 uA against 5 uA).

## Cell sweep

The cell runs from 100 ohm to 10 kohm against 2.0 to 2.8 V, with 1 uF. The voltage error
is OUT(voltage) against 0.35 VCELL.

| cell | r_error_pct | voltage error |
|---|---|---|
| 2.0 V, 100 ohm to 2 kohm | -1.48 to -1.49 % | -0.509 % |
| 2.0 V, 10 kohm | -1.63 % | -0.509 % |
| 2.8 V, 100 ohm to 2 kohm | -1.48 to -1.49 % | -0.504 % |
| 2.8 V, 10 kohm | -1.63 % | -0.504 % |
| worst of 30 | 1.63 % | 0.509 % |

The reading does not depend on the cell's voltage. It falls by 0.14 % at 10 kohm, where
the 50 mV drop meets the bend of the tanh OTAs (the 1 uF cell has settled to 5e-5 by
then). The transistors' cycle bench reads 1.76 % at 5 kohm and 2.4 V, where the model
reads 1.52 %. The vpath bench gives -0.45 % for the voltage path, where the
model gives -0.51 %.

## Trim

Gm1 gets 1000 input offsets drawn from a normal distribution with the trim bench's
pre-trim sigma at tt (3.69 mV; Tcl's generator with seed 1, so 3.55 mV in this draw). The
logic trims each one at wake-up, and the residue is the input-referred offset left at the
zero reading.

| figure | value |
|---|---|
| residue, mean | -0.013 mV |
| residue, sigma | 0.158 mV |
| residue, range | -0.282 to +0.267 mV |
| residues beyond 1 mV | 0 |
| codes at 0 or 63 | 0 |

The histogram has 0.1 mV bins from -0.5 mV, and the end bins hold the rest.

| bin (mV) | < -0.4 | -0.4 | -0.3 | -0.2 | -0.1 | 0 | 0.1 | 0.2 | 0.3 | >= 0.4 |
|---|---|---|---|---|---|---|---|---|---|---|
| count | 0 | 0 | 150 | 193 | 182 | 186 | 173 | 116 | 0 | 0 |

Each residue is within about half an LSB (0.275 mV). The comparator's offset is only that
of the no-mismatch run (0.04 mV), and the comparator's noise is not modelled. The offset
row (at most 1.0 mV) is judged on transistors by the trim bench.

## What is not recorded

The records use the tt parameters only. The model bench also ran once by hand at
ss_0C_2v9 (model 19.734 against transistors 19.756, error 0.11 %) and ff_70C_3v3 (19.632
against 19.639, 0.034 %), but no record ran on those parameters.
