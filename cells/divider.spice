* divider: FB = OUT/20
.subckt divider OUT FB VSS
* upper leg: 19 units; the ratio is a unit count, so rhigh's spread moves only the current
XR1 OUT N1 VSS rhigh w=1.4u l=1000u    ; 1 Mohm: 1360 ohm/sq x 1000 um / 1.36 um (weff)
XR2 N1 N2 VSS rhigh w=1.4u l=1000u     ; w for the ratio: 0.136 % a unit, 0.132 % for FB/OUT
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
