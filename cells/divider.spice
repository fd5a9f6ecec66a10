* divider: FB = OUT/20 from 19 Ru + Ru of rhigh (cells/divider.spice)
* Ru = 1 Mohm: rhigh 1360 ohm/sq (tt), w = 1.4 um (weff = 1.36 um), l = 1000 um:
* 1360 x 1000 / 1.36 = 1.0 Mohm; 20 Mohm in all, 5..55 nA at OUT = 0.1..1.1 V (DR-13).
* Width for the ratio (DR-7): mismatch 5 % / sqrt(weff x l) = 0.136 % a unit, and FB/OUT
* moves by sqrt(19/20) of a unit's sigma, 0.132 % (budget 0.15 %); div_dc gave 0.138 %
* (30 samples, tt). The first cut's units (w = 1 um, l = 706 um) gave 0.196 % there.
* Each unit its own instance; the body terminal (bn) of every unit on VSS.
* The loop gain is set by the unit count, so Ru's spread (+-25 %, -2300 ppm/K) only moves
* the current.
.subckt divider OUT FB VSS
XR1 OUT N1 VSS rhigh w=1.4u l=1000u
XR2 N1 N2 VSS rhigh w=1.4u l=1000u
XR3 N2 N3 VSS rhigh w=1.4u l=1000u
XR4 N3 N4 VSS rhigh w=1.4u l=1000u
XR5 N4 N5 VSS rhigh w=1.4u l=1000u
XR6 N5 N6 VSS rhigh w=1.4u l=1000u
XR7 N6 N7 VSS rhigh w=1.4u l=1000u
XR8 N7 N8 VSS rhigh w=1.4u l=1000u
XR9 N8 N9 VSS rhigh w=1.4u l=1000u
XR10 N9 N10 VSS rhigh w=1.4u l=1000u
XR11 N10 N11 VSS rhigh w=1.4u l=1000u
XR12 N11 N12 VSS rhigh w=1.4u l=1000u
XR13 N12 N13 VSS rhigh w=1.4u l=1000u
XR14 N13 N14 VSS rhigh w=1.4u l=1000u
XR15 N14 N15 VSS rhigh w=1.4u l=1000u
XR16 N15 N16 VSS rhigh w=1.4u l=1000u
XR17 N16 N17 VSS rhigh w=1.4u l=1000u
XR18 N17 N18 VSS rhigh w=1.4u l=1000u
XR19 N18 FB VSS rhigh w=1.4u l=1000u
XR20 FB VSS VSS rhigh w=1.4u l=1000u
.ends divider
