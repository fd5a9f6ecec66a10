* wakeup: always-on sleep timer, header and reset of the logic's rail (cells/wakeup.spice)

* Counter stage: static toggle flop, master-slave of transmission gates and weak keepers.
* Q toggles when C rises; the next stage takes C = QB, CB = Q, so the chain counts up.
* CLR (with C held high) clears Q: it pulls the opaque master low against its keeper.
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
* MOS capacitor, gate on VDDL: 20000 um2 at 4.0-4.4 fF/um2 in inversion, 80-88 pF, so the
* 3 pC of a clock edge droops VDDL by 33-37 mV. L = 10u keeps the channel's own resistance
* near 10 ohm (about 1 ns with the capacitance), which the quasi-static model does not show.
* The model adds a fixed 35 ohm gate resistance per instance: m=20 brings it to 1.8 ohm, as
* the drawn array's many gate contacts do (one instance rolled off above 50 MHz).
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
* The strong PMOS and long NMOS on VDDL put the trip at 0.62-0.92 V, 90-240 mV above
* vgood's; AWAKE cuts the path while VDDL falls in sleep, so only leakage flows.
XGP1 VBAD VDDL  VDDD VDDD sg13_hv_pmos w=4u l=0.45u ng=1
XGP2 VBAD AWAKE VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1
XGN1 VBAD VDDL  g1   VSS  sg13_hv_nmos w=0.35u l=20u ng=1
XGN2 g1   AWAKE VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
XGC  VBAD VDDD  cap_cmim w=18.3u l=18.3u  ; 0.5 pF: VBAD falls in 1-3 us, after VDDL has settled; to VDDD, so VBAD rises with the rail and RSTL_N stays low (to VSS, VBAD lagged and RSTL_N followed VDDD to 0.6 V, ss)
XRSP RSTL_N VBAD VDDD VDDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XRSN RSTL_N VBAD VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1

* CLK input: Schmitt trigger, enabled while SL is set
* Short input devices keep the gate charge on CLK small; the long enable devices at the
* stacks' ends limit the current. The feedback devices are diodes from Y into the stacks'
* middle nodes, so every path they open runs through the limiters too: about 3 nA at
* ff 70 C on the sine, with 150-370 mV of hysteresis over the corners.
* Disabled (CLR high), both limiters are off and every node of the stacks is held at VSS,
* so the sine moves no edge and no floating node (a floating stack doubled the timepoints
* of an idle clock period).
* Pass CLK to the trigger only while enabled. The pass gate's two diffusions are all that the
* sine sees while the logic is awake: with the trigger's gates on the pin, the charge they
* swing set the whole-cycle run's timestep (three times the timepoints in its first 5 ms).
XTGN CLKI SL  CLK  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1
XTGP CLKI CLR CLK  VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XTGZ CLKI CLR VSS  VSS  sg13_hv_nmos w=0.35u l=0.45u ng=1  ; holds the trigger's input at VSS
XCEP c0 CLR  VDDD VDDD sg13_hv_pmos w=0.35u l=100u ng=1 ; limiter: a few tens of nA at ff
XCP1 c1 CLKI c0   VDDD sg13_hv_pmos w=0.35u l=1u ng=1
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
* K = 25600 = bits 14, 13, 10 (10 repeated): with the logic's 23662 clocks from RSTL_N's
* release to SLP, a cycle of 49262 clocks, 0.22 % over 49152. To change K, rewire the four
* inputs (a bit may repeat).
XDN1 DN Q14 d1  VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XDN2 d1 Q13 d2  VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XDN3 d2 Q10 d3  VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XDN4 d3 Q10 VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XDP1 DN Q14 VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XDP2 DN Q13 VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XDP3 DN Q10 VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
XDP4 DN Q10 VDDD VDDD sg13_hv_pmos w=0.35u l=0.45u ng=1
.ends wakeup
