* divider: FB = OUT/20 from 19 Ru + Ru of rhigh (cells/divider.spice)
* Ru = 1 Mohm: rhigh 1360 ohm/sq (tt), w = 1 um (weff = 0.96 um), l = 706 um:
* 1360 x 706 / 0.96 = 1.0 Mohm; 20 Mohm in all, 5..55 nA at OUT = 0.1..1.1 V (DR-13).
* 1 um wide units: mismatch 5 % / sqrt(706 um^2) = 0.19 % a unit, ratio sigma ~ 0.18 % of
* FB (DR-7). Each unit its own instance; the body terminal (bn) of every unit on VSS.
* The loop gain is set by the unit count, so Ru's spread (+-25 %, -2300 ppm/K) only moves
* the current.
.subckt divider OUT FB VSS
XR1 OUT N1 VSS rhigh w=1u l=706u
XR2 N1 N2 VSS rhigh w=1u l=706u
XR3 N2 N3 VSS rhigh w=1u l=706u
XR4 N3 N4 VSS rhigh w=1u l=706u
XR5 N4 N5 VSS rhigh w=1u l=706u
XR6 N5 N6 VSS rhigh w=1u l=706u
XR7 N6 N7 VSS rhigh w=1u l=706u
XR8 N7 N8 VSS rhigh w=1u l=706u
XR9 N8 N9 VSS rhigh w=1u l=706u
XR10 N9 N10 VSS rhigh w=1u l=706u
XR11 N10 N11 VSS rhigh w=1u l=706u
XR12 N11 N12 VSS rhigh w=1u l=706u
XR13 N12 N13 VSS rhigh w=1u l=706u
XR14 N13 N14 VSS rhigh w=1u l=706u
XR15 N14 N15 VSS rhigh w=1u l=706u
XR16 N15 N16 VSS rhigh w=1u l=706u
XR17 N16 N17 VSS rhigh w=1u l=706u
XR18 N17 N18 VSS rhigh w=1u l=706u
XR19 N18 FB VSS rhigh w=1u l=706u
XR20 FB VSS VSS rhigh w=1u l=706u
.ends divider
