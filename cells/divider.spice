* divider: FB = 3/61 of OUT (cells/divider.spice)
* The ratio 61/3 = 20.33 sets the channel's gain from the cell's drop at 20: sh passes
* C/(C + C_T), about 0.985, of the drop. vref's string has the same 61/3, so the trim
* still nulls OUT - VZ.
.subckt divider OUT FB VSS
* upper leg: 58 units
XR1 OUT N1 VSS rhigh w=1.4u l=333u   ; 333 kohm (1360 ohm/sq, weff 1.36u), 20.3 Mohm in all: 5..55 nA
XR2 N1 N2 VSS rhigh w=1.4u l=333u   ; w=1.4u: 5 %/sqrt(area) mismatch, 0.24 % a unit
XR3 N2 N3 VSS rhigh w=1.4u l=333u
XR4 N3 N4 VSS rhigh w=1.4u l=333u
XR5 N4 N5 VSS rhigh w=1.4u l=333u
XR6 N5 N6 VSS rhigh w=1.4u l=333u
XR7 N6 N7 VSS rhigh w=1.4u l=333u
XR8 N7 N8 VSS rhigh w=1.4u l=333u
XR9 N8 N9 VSS rhigh w=1.4u l=333u
XR10 N9 N10 VSS rhigh w=1.4u l=333u
XR11 N10 N11 VSS rhigh w=1.4u l=333u
XR12 N11 N12 VSS rhigh w=1.4u l=333u
XR13 N12 N13 VSS rhigh w=1.4u l=333u
XR14 N13 N14 VSS rhigh w=1.4u l=333u
XR15 N14 N15 VSS rhigh w=1.4u l=333u
XR16 N15 N16 VSS rhigh w=1.4u l=333u
XR17 N16 N17 VSS rhigh w=1.4u l=333u
XR18 N17 N18 VSS rhigh w=1.4u l=333u
XR19 N18 N19 VSS rhigh w=1.4u l=333u
XR20 N19 N20 VSS rhigh w=1.4u l=333u
XR21 N20 N21 VSS rhigh w=1.4u l=333u
XR22 N21 N22 VSS rhigh w=1.4u l=333u
XR23 N22 N23 VSS rhigh w=1.4u l=333u
XR24 N23 N24 VSS rhigh w=1.4u l=333u
XR25 N24 N25 VSS rhigh w=1.4u l=333u
XR26 N25 N26 VSS rhigh w=1.4u l=333u
XR27 N26 N27 VSS rhigh w=1.4u l=333u
XR28 N27 N28 VSS rhigh w=1.4u l=333u
XR29 N28 N29 VSS rhigh w=1.4u l=333u
XR30 N29 N30 VSS rhigh w=1.4u l=333u
XR31 N30 N31 VSS rhigh w=1.4u l=333u
XR32 N31 N32 VSS rhigh w=1.4u l=333u
XR33 N32 N33 VSS rhigh w=1.4u l=333u
XR34 N33 N34 VSS rhigh w=1.4u l=333u
XR35 N34 N35 VSS rhigh w=1.4u l=333u
XR36 N35 N36 VSS rhigh w=1.4u l=333u
XR37 N36 N37 VSS rhigh w=1.4u l=333u
XR38 N37 N38 VSS rhigh w=1.4u l=333u
XR39 N38 N39 VSS rhigh w=1.4u l=333u
XR40 N39 N40 VSS rhigh w=1.4u l=333u
XR41 N40 N41 VSS rhigh w=1.4u l=333u
XR42 N41 N42 VSS rhigh w=1.4u l=333u
XR43 N42 N43 VSS rhigh w=1.4u l=333u
XR44 N43 N44 VSS rhigh w=1.4u l=333u
XR45 N44 N45 VSS rhigh w=1.4u l=333u
XR46 N45 N46 VSS rhigh w=1.4u l=333u
XR47 N46 N47 VSS rhigh w=1.4u l=333u
XR48 N47 N48 VSS rhigh w=1.4u l=333u
XR49 N48 N49 VSS rhigh w=1.4u l=333u
XR50 N49 N50 VSS rhigh w=1.4u l=333u
XR51 N50 N51 VSS rhigh w=1.4u l=333u
XR52 N51 N52 VSS rhigh w=1.4u l=333u
XR53 N52 N53 VSS rhigh w=1.4u l=333u
XR54 N53 N54 VSS rhigh w=1.4u l=333u
XR55 N54 N55 VSS rhigh w=1.4u l=333u
XR56 N55 N56 VSS rhigh w=1.4u l=333u
XR57 N56 N57 VSS rhigh w=1.4u l=333u
XR58 N57 FB VSS rhigh w=1.4u l=333u
* FB leg: 3 units, 999 um long in all, so FB/OUT's sigma stays 0.13 %
XR59 FB M1 VSS rhigh w=1.4u l=333u
XR60 M1 M2 VSS rhigh w=1.4u l=333u
XR61 M2 VSS VSS rhigh w=1.4u l=333u
.ends divider
