* wakeup: always-on sleep timer, header and the logic's reset

* counter stage: static toggle flop, Q toggles when C rises
* CLR, with C held high, pulls the opaque master low against its keeper.
.subckt wakeup_tff C CB Q QB CLR VDDD VSS
* master, transparent while C is low
XTMN MA CB QB VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
XTMP MA C  QB VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XIMP MB MA VDDD VDDD sg13_hv_pmos w=0.7u l=0.45u ng=1  ; 0.7u: writes 1 into the slave past its keeper's 0.35/4 NMOS
XIMN MB MA VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
XKMP MA MB VDDD VDDD sg13_hv_pmos w=0.35u l=1u ng=1    ; keeper: holds against leakage only
XKMN MA MB VSS  VSS  sg13_hv_nmos w=0.35u l=4u ng=1    ; keeper NMOS 5x weaker than the writing PMOS at ss
XCLR MA CLR VSS VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1 ; clear: 8x the keeper PMOS
* slave, transparent while C is high
XTSN SA C  MB VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
XTSP SA CB MB VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XISP Q  SA VDDD VDDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XISN Q  SA VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
XKSP SA Q  VDDD VDDD sg13_hv_pmos w=0.35u l=1u ng=1
XKSN SA Q  VSS  VSS  sg13_hv_nmos w=0.35u l=4u ng=1
* toggle data and the next stage's clock
XIOP QB Q  VDDD VDDD sg13_hv_pmos w=0.7u l=0.45u ng=1  ; 0.7u: writes 1 into the master past its keeper
XION QB Q  VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
.ends wakeup_tff

.subckt wakeup VDDD VSS CLK EN RST_N SLP VDDL RSTL_N READY RES1 RES0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* sleep latch: SLB = NOT(EN RST_N DN (SL + SLP RSTL_N))
* Reset wins: EN, RST_N or the count's end (DN low) holds SL low whatever SLP does.
XLN1 SLB EN    l1  VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XLN2 l1  RST_N l2  VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XLN3 l2  DN    l3  VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XLN4 l3  SL    VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XLN5 l3  SLP   l4  VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XLN6 l4  RSTL_N VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 ; SLP counts only while the logic is out of reset
XLP1 SLB EN    VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XLP2 SLB RST_N VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XLP3 SLB DN    VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XLP4 SLB SL    l5   VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XLP5 l5  SLP   VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XLP6 l5  RSTL_N VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XSLP SL  SLB VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XSLN SL  SLB VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
* Take the counter's clear from after SL, so that the latch has flipped before the count's
* end goes away.
XCLP CLR SL VDDD VDDD sg13_hv_pmos w=0.7u l=0.45u ng=1   ; 17 gates
XCLN CLR SL VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1

* sleep, header and clamps: SLEEP = SL OR NOT (EN RST_N)
XSP1 SLEEP SLB   VDDD VDDD sg13_hv_pmos w=0.7u l=0.45u ng=1  ; ~60 fF of header and clamp gates
XSP2 SLEEP EN    VDDD VDDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XSP3 SLEEP RST_N VDDD VDDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XSN1 SLEEP SLB   s1   VSS  sg13_hv_nmos w=0.7u l=0.45u ng=1
XSN2 s1    EN    s2   VSS  sg13_hv_nmos w=0.7u l=0.45u ng=1
XSN3 s2    RST_N VSS  VSS  sg13_hv_nmos w=0.7u l=0.45u ng=1
XAWP AWAKE SLEEP VDDD VDDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XAWN AWAKE SLEEP VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
XHDR VDDL SLEEP VDDD VDDD sg13_hv_pmos w=20u l=0.45u ng=4 ; 1.3 kohm at ss: 2.4 mV at 1.9 uA; 72 pA off at ff
* decoupling MOS capacitor on VDDL, 80-88 pF: a clock edge's 3 pC droops VDDL 33-37 mV
* L = 10u keeps the channel near 10 ohm; m=20 takes the model's 35 ohm gate resistance to 1.8 ohm.
XDEC VSS VDDL VSS VSS sg13_hv_nmos w=100u l=10u ng=5 m=20
XCK1 READY SLEEP VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XCK2 RES1  SLEEP VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XCK3 RES0  SLEEP VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XCK4 TRIM5 SLEEP VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XCK5 TRIM4 SLEEP VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XCK6 TRIM3 SLEEP VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XCK7 TRIM2 SLEEP VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XCK8 TRIM1 SLEEP VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XCK9 TRIM0 SLEEP VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1

* VDDL-good detector and the logic's reset: RSTL_N = AWAKE AND (VDDL above the trip)
* A strong PMOS against a long NMOS puts the trip at 0.62-0.92 V, 90-240 mV above vgood's.
XGP1 VBAD VDDL  VDDD VDDD sg13_hv_pmos w=4u l=0.45u ng=1
XGP2 VBAD AWAKE VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1   ; AWAKE cuts the path while VDDL falls in sleep
XGN1 VBAD VDDL  g1   VSS  sg13_hv_nmos w=0.35u l=20u ng=1
XGN2 g1   AWAKE VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
* VBAD's capacitor to VDDD, so that RSTL_N stays low while the rail rises
XGC  VBAD VDDD  cap_cmim w=18.3u l=18.3u  ; 0.5 pF: VBAD falls 1-3 us after VDDL settles
XRSP RSTL_N VBAD VDDD VDDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XRSN RSTL_N VBAD VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1

* CLK input: Schmitt trigger, enabled while SL is set
* The feedback diodes from Y feed the stacks' middle nodes, so every path they open runs
* through the limiters. Disabled, every node of the stacks is held at VSS.
* Pass CLK to the trigger only while enabled: the trigger's gates on the pin set the
* whole-cycle run's timestep.
XTGN CLKI SL  CLK  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
XTGP CLKI CLR CLK  VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XTGZ CLKI CLR VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1  ; holds the trigger's input at VSS
XCEP c0 CLR  VDDD VDDD sg13_hv_pmos w=0.35u l=100u ng=1 ; limiter: a few tens of nA at ff
XCP1 c1 CLKI c0   VDDD sg13_hv_pmos w=0.35u l=1u ng=1   ; short input devices: little gate charge on CLK
XCP2 Y  CLKI c1   VDDD sg13_hv_pmos w=0.35u l=1u ng=1
XCP3 Y  Y    c1   VDDD sg13_hv_pmos w=0.35u l=1u ng=1
XCN2 Y  CLKI c2   VSS  sg13_hv_nmos w=0.35u l=1u ng=1
XCN1 c2 CLKI c3   VSS  sg13_hv_nmos w=0.35u l=1u ng=1
XCN3 Y  Y    c2   VSS  sg13_hv_nmos w=0.35u l=1u ng=1
XCEN c3 SL   VSS  VSS  sg13_hv_nmos w=0.35u l=200u ng=1 ; limiter
XCZY Y  CLR  VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
XCZ0 c0 CLR  VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
XCZ1 c1 CLR  VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
XCZ2 c2 CLR  VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
XCZ3 c3 CLR  VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
* Sharpen Y's microsecond edges in two steps: a long inverter (0.8 nA of crowbar), then
* short ones; stage 1's clock pair CK0 = CLK while enabled, high while disabled.
XKAP CKA Y   VDDD VDDD sg13_hv_pmos w=0.35u l=4u ng=1
XKAN CKA Y   VSS  VSS  sg13_hv_nmos w=0.35u l=4u ng=1
XKBP CK0B CKA VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XKBN CK0B CKA VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
XKCP CK0 CK0B VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XKCN CK0 CK0B VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1

* counter: 15-bit ripple, held at 0 while SL is low
XQ0  CK0  CK0B Q0  QB0  CLR VDDD VSS wakeup_tff
XQ1  QB0  Q0   Q1  QB1  CLR VDDD VSS wakeup_tff
XQ2  QB1  Q1   Q2  QB2  CLR VDDD VSS wakeup_tff
XQ3  QB2  Q2   Q3  QB3  CLR VDDD VSS wakeup_tff
XQ4  QB3  Q3   Q4  QB4  CLR VDDD VSS wakeup_tff
XQ5  QB4  Q4   Q5  QB5  CLR VDDD VSS wakeup_tff
XQ6  QB5  Q5   Q6  QB6  CLR VDDD VSS wakeup_tff
XQ7  QB6  Q6   Q7  QB7  CLR VDDD VSS wakeup_tff
XQ8  QB7  Q7   Q8  QB8  CLR VDDD VSS wakeup_tff
XQ9  QB8  Q8   Q9  QB9  CLR VDDD VSS wakeup_tff
XQ10 QB9  Q9   Q10 QB10 CLR VDDD VSS wakeup_tff
XQ11 QB10 Q10  Q11 QB11 CLR VDDD VSS wakeup_tff
XQ12 QB11 Q11  Q12 QB12 CLR VDDD VSS wakeup_tff
XQ13 QB12 Q12  Q13 QB13 CLR VDDD VSS wakeup_tff
XQ14 QB13 Q13  Q14 QB14 CLR VDDD VSS wakeup_tff

* count's end: DN low at the first count with every bit of K set
* K = 25600 = bits 14, 13, 10 (10 repeated). To change K, rewire the four inputs.
XDN1 DN Q14 d1  VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XDN2 d1 Q13 d2  VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XDN3 d2 Q10 d3  VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XDN4 d3 Q10 VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XDP1 DN Q14 VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XDP2 DN Q13 VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XDP3 DN Q10 VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XDP4 DN Q10 VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
.ends wakeup
