* comparator: StrongARM latch with PMOS input pair (cells/comparator.spice)
* CK=0 resets (tail off, all internal nodes to VSS), CK=1 evaluates; Q = 1 when INP > INN,
* held while CK=1, on VDDD through one inverter. PMOS inputs: common mode 0.1-0.6 V puts the
* tail node at about CM + 1 V, well inside VDD 2.9 V. No static current with CK at either level:
* in reset the tail is off; after the decision one side is cut by the latch.
* Offset (Pelgrom, sg13_hv_pmos 4.5 mV*um per device): pair 8u x 2.5u, WL = 20 um^2,
* sigma(dVt) = sqrt(2)*4.5/sqrt(20) = 1.42 mV. The latch pairs (PMOS 4u x 1u, NMOS 4u x 2u)
* are referred to the input through the pair's gain during integration (about 1/3):
* PMOS sqrt(2)*4.5/2 = 3.2 mV -> ~1.0 mV, NMOS sqrt(2)*7/sqrt(8) = 3.5 mV -> ~1.2 mV;
* total ~2.1 mV (Pelgrom estimate, not a Monte Carlo run) before kickback.
* Kickback (OPEN, first cut): about 50-80 fC of common-mode charge leaves the gates when CK
* rises (tail node and drains moving under Cgs, Cgd). With equal sources (10 k / 3 pF each)
* it cancels and +-2 mV decides right at CM 0.1 and 0.6 V; with unequal high-impedance
* sources (OUT 670 k / 2 pF, VZ 5 Meg / 4 pF) it turns into 9-13 mV differential at the
* decision and +-2 mV fails. Needs an isolating front end or neutralisation (see notes).
.subckt comparator VDD VDDD VSS INP INN CK Q
* clock buffer on VDD: CKB drives the tail and the resets
XPC CKB CK VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XNC CKB CK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* tail: on when CKB=0 (evaluate)
XPT S CKB VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1    ; weak tail (~3 uA): the tail node moves little
*   when CK rises, which cuts the common-mode kickback charge; decision ~22 ns
* input pair (bulk at VDD: body effect raises |Vt|, gives headroom at CM 0.1 V)
XP1 DA INP S VDD sg13_hv_pmos w=8u l=2.5u ng=1     ; WL = 20 um^2 for 1.42 mV sigma
XP2 DB INN S VDD sg13_hv_pmos w=8u l=2.5u ng=1
* cross-coupled PMOS (sources on the pair drains)
XP3 OA OB DA VDD sg13_hv_pmos w=4u l=1u ng=1
XP4 OB OA DB VDD sg13_hv_pmos w=4u l=1u ng=1
* cross-coupled NMOS to VSS
XN3 OA OB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XN4 OB OA VSS VSS sg13_hv_nmos w=4u l=2u ng=1
* reset to VSS while CK=0 (CKB=1)
XR1 OA CKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XR2 OB CKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XR3 DA CKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XR4 DB CKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* INP lower -> P1 conducts more -> OA rises -> OB low. So OB high means INP > INN.
* Equal loads on OA and OB: one inverter each on VDD
XPA QA OA VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNA QA OA VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPB QB OB VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNB QB OB VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
* to VDDD: Q = NOT QB = OB (QB at VDD cuts the VDDD PMOS off hard)
XPQ Q QB VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1
XNQ Q QB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
CWQ Q VSS 5f  ; estimated wire load to the logic
.ends comparator
