* comparator: sampled-gate StrongARM latch with PMOS input pair (cells/comparator.spice)
* CK=0 resets and samples, CK=1 evaluates; Q = 1 when INP > INN, held while CK=1, on VDDL
* through one inverter. No static current with CK at either level (all paths are CMOS gates,
* an RC and a latch that cuts itself off after the decision).
* Kickback fix: INP and INN are sampled onto two matched hold nodes GP/GN (switch + MIM cap)
* while CK=0. On CK rise the switches open first (~0.4 ns), the tail turns on one RC delay later
* (6-14 ns over ss/ff); the common-mode charge that leaves the pair's gates when the tail node
* and drains rise (~80 fC, up to ~130 fC when held) lands on GP/GN, not on the unequal sources
* (OUT 0.7 Mohm / 2 pF, VZ 10-20 Mohm / 2-4 pF). On CK fall the tail turns off first (~1 ns)
* and the switches close one RC delay later (8-17 ns), after the pair has turned off.
* Offset (Pelgrom, not a Monte Carlo run; sg13_hv_pmos 4.5 mV*um, nmos 7 mV*um):
*   pair 8u x 2.5u: sqrt(2)*4.5/sqrt(20) = 1.42 mV; latch PMOS 4u x 1u: 3.2 mV /3 -> 1.1 mV;
*   latch NMOS 4u x 2u: 3.5 mV /3 -> 1.2 mV; hold caps (1 %*um / 18 um each, 0.08 % diff) on
*   ~70 mV of common-mode gate kick at the decision: ~0.1 mV; switch Vt mismatch on 0.6 fC of
*   injection: < 0.05 mV; kT/C on 0.5 pF per side: 0.13 mV rms differential.
*   Total ~2.1 mV sigma (target <= 3 mV).
.subckt comparator VDD VDDL VSS INP INN CK Q
* clock buffer on VDD: CKI = CK, sharpened (the level shifter edge may be slow)
XP0 CKB CK VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XN0 CKB CK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP1C CKI CKB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XN1C CKI CKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* CKD = CK delayed by an RC: rhigh 40u/0.5u (~110 k) into a 96 fF MIM, tau ~10 ns (tt)
XRD CKI CKR VSS rhigh w=0.5u l=40u
XCD CKR VSS cap_cmim w=8u l=8u
XP2C CKRB CKR VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1   ; two inverters square the RC ramp
XN2C CKRB CKR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP3C CKD CKRB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XN3C CKD CKRB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* TG = NAND(CKI, CKD): low (tail on, resets off) only after the delay; high at once on CK fall
XPG1 TG CKI VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XPG2 TG CKD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XNG1 TG CKI NG VSS sg13_hv_nmos w=1u l=0.45u ng=1      ; series pair: 2x width
XNG2 NG CKD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* SW = NOR(CKI, CKD): low (switches open) at once on CK rise; high only after the delay
XPW1 PW CKI VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1      ; series pair: 2x width
XPW2 SW CKD PW VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNW1 SW CKI VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNW2 SW CKD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* sampling switches: NMOS, inputs at 0.1-0.6 V give Vgs >= 2.3 V (ss). Minimum size: ~0.6 fC
* of injection per side, equal on both (same CM, same size), ~1.2 mV common mode on 0.5 pF
XSP GP SW INP VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XSN GN SW INN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* hold caps 18u x 18u = 0.49 pF: kT/C 92 uV rms per side; the gate kick moves GP/GN by
* 70 mV (common mode) at the decision, 0.25 V when held; bottom plate on VSS
XCP GP VSS cap_cmim w=18u l=18u
XCN GN VSS cap_cmim w=18u l=18u
* tail: on when TG=0 (evaluate)
XPT S TG VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1    ; weak tail (~3 uA): slow tail node, less
*   kick charge per edge; decision ~30 ns after CK
* input pair (bulk at VDD: body effect raises |Vt|, gives headroom at CM 0.1 V)
XP1 DA GP S VDD sg13_hv_pmos w=8u l=2.5u ng=1     ; WL = 20 um^2 for 1.42 mV sigma
XP2 DB GN S VDD sg13_hv_pmos w=8u l=2.5u ng=1
* cross-coupled PMOS (sources on the pair drains)
XP3 OA OB DA VDD sg13_hv_pmos w=4u l=1u ng=1
XP4 OB OA DB VDD sg13_hv_pmos w=4u l=1u ng=1
* cross-coupled NMOS to VSS
XN3 OA OB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XN4 OB OA VSS VSS sg13_hv_nmos w=4u l=2u ng=1
* reset to VSS while TG=1
XR1 OA TG VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XR2 OB TG VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XR3 DA TG VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XR4 DB TG VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* INP lower -> P1 conducts more -> OA rises -> OB low. So OB high means INP > INN.
* Equal loads on OA and OB: one inverter each on VDD
XPA QA OA VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNA QA OA VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPB QB OB VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNB QB OB VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
* to VDDL: Q = NOT QB = OB (QB at VDD cuts the VDDL PMOS off hard)
XPQ Q QB VDDL VDDL sg13_hv_pmos w=1u l=0.45u ng=1
XNQ Q QB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
CWQ Q VSS 5f  ; estimated wire load to the logic
.ends comparator
