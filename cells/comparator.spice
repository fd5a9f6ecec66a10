* comparator: sampled-gate StrongARM latch, PMOS pair
.subckt comparator VDD VDDL VSS INP INN CK Q
* clock buffer: CKI = CK, sharpened (the level shifter's edge may be slow)
XP0 CKB CK VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XN0 CKB CK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP1C CKI CKB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XN1C CKI CKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* Kickback: the pair decides from the hold nodes GP/GN, not from the inputs. The switches
* open before the tail turns on and close after it turns off, one RC delay apart.
* CKD = CK delayed, tau ~10 ns at tt
XRD CKI CKR VSS rhigh w=0.5u l=40u                     ; ~110 kohm
XCD CKR VSS cap_cmim w=8u l=8u                         ; 96 fF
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
* sampling switches, Vgs >= 2.3 V at ss
XSP GP SW INP VSS sg13_hv_nmos w=0.3u l=0.45u ng=1     ; minimum: ~0.6 fC injection, equal on both sides
XSN GN SW INN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* hold caps, 0.49 pF, bottom plate on VSS
XCP GP VSS cap_cmim w=18u l=18u                        ; kT/C 92 uV rms a side
XCN GN VSS cap_cmim w=18u l=18u
* tail: on when TG=0 (evaluate)
XPT S TG VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1    ; weak (~3 uA): less kick an edge, decides ~30 ns after CK
* input pair (bulk at VDD: body effect raises |Vt|, gives headroom at CM 0.1 V)
XP1 DA GP S VDD sg13_hv_pmos w=8u l=2.5u ng=1     ; WL = 20 um^2 for 1.42 mV sigma
XP2 DB GN S VDD sg13_hv_pmos w=8u l=2.5u ng=1
* cross-coupled PMOS (sources on the pair drains)
XP3 OA OB DA VDD sg13_hv_pmos w=4u l=1u ng=1      ; 3.2 mV sigma, 1.1 mV at the input
XP4 OB OA DB VDD sg13_hv_pmos w=4u l=1u ng=1
* cross-coupled NMOS to VSS
XN3 OA OB VSS VSS sg13_hv_nmos w=4u l=2u ng=1     ; 3.5 mV sigma, 1.2 mV at the input
XN4 OB OA VSS VSS sg13_hv_nmos w=4u l=2u ng=1
* reset to VSS while TG=1
XR1 OA TG VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XR2 OB TG VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XR3 DA TG VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XR4 DB TG VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* output inverters, equal loads on OA and OB; OB high means INP > INN
XPA QA OA VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNA QA OA VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPB QB OB VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNB QB OB VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
* to VDDL: Q = NOT QB = OB (QB at VDD cuts the VDDL PMOS off hard)
XPQ Q QB VDDL VDDL sg13_hv_pmos w=1u l=0.45u ng=1
XNQ Q QB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
CWQ Q VSS 5f  ; estimated wire load to the logic
.ends comparator
