# Cabimon blocks: ports and control bits

One hand-written SPICE subcircuit a leaf block, in `cells/NAME.spice`; the top level
`cabimon` is the xschem schematic `xschem/cabimon.sch`, netlisted by `make` into
`build/xschem/cabimon.spice`. Port order below is the order of the `.subckt` line.

## Control bits (VDD domain, after the level shifters)

Every bit is active high. While VDDL, the logic's switched rail, is low, vgood holds each
level shifter at the logic's own reset level: 1 for T1R and T2R (lvlshift1), 0 for every
other bit (lvlshift). That is the state after the logic's reset, which powers the IP down,
stops the step, takes both B plates off CELL and holds the T nodes at their reset level.

| bit | 1 means | 0 means |
|---|---|---|
| PD_N | bias, vref and the amplifier are on | bias gates clamped, X and OUT at VSS, follower drain open |
| TRIMM | trim mode: Iz x6 (VZ = 0.6 V, VZT = 30 mV) | Iz = 5 nA (VZ = 0.1 V, VZT = 5 mV) |
| HALF | half-LSB element of the trim DAC steered to TRIMP | steered to TRIMN |
| TRIM5..TRIM0 | DAC bit steered to TRIMP | steered to TRIMN |
| EN2 | Gm2 on, its output switch closed | Gm2's tail cut, output switch open |
| STEP | 5 uA sink on CELL | off |
| T1R, T2R | T1 (T2) reset switch to VR closed (T2 to VSS while CX = 1) | open |
| B1C | B1 switch to CELL closed | open (B1 floats) |
| B2C | B2 on CELL | B2 on VSS (one bit, analog non-overlap inside sh) |
| CX | Cx top plate on T2 | Cx top plate on VR (one bit, analog non-overlap inside sh) |
| MUXV | Gm1 INN from OUT (voltage path, unity follower) | Gm1 INN from T1 |
| CMPCK | comparator evaluates | comparator resets |

## Bias lines (from bias, PD-gated)

| line | unit device it drives | current per unit at tt, IBIAS = 100 nA |
|---|---|---|
| VBN, VBNC | `sg13_hv_nmos w=1u l=20u` to VSS, cascode `w=1u l=4u` at VBNC | 25 nA |
| VBP, VBPC | `sg13_hv_pmos w=1u l=20u` from VDD, cascode `w=1u l=4u` at VBPC | 25 nA |

In power-down VBN and VBNC are clamped to VSS and VBP and VBPC to VDD.

## Leaf blocks

| cell | ports |
|---|---|
| bias | VDD VSS IBIAS PD_N VBN VBNC VBP VBPC |
| vref | VDD VSS PD_N TRIMM VZ VZT VBN VBNC VBP VBPC |
| stepgen | VDD VSS CELL STEP PD_N VBN VBNC |
| vrst | VDD VSS VBN VBNC VR (VR, about 0.27 V: the reset level of the T nodes, Cx and the mux's middle node) |
| sh | VDD VSS CELL T1 T2 T1R T2R B1C B2C CX VR |
| gmc_core | VDD VSS INP1 INN1 INP2 INN2 OUT TRIMP TRIMN EN2 PD_N VBN VBNC VBP VBPC |
| divider | OUT FB VSS |
| mux | VDD VSS T1 OUT INN1 MUXV VR |
| trimdac | VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF TRIMP TRIMN PD_N VBN VBNC VBP VBPC |
| comparator | VDD VDDL VSS INP INN CK Q (Q = 1 when INP > INN; Q swings VSS to VDDL) |
| vgood | VDD VDDL VSS VGOOD (VGOOD = VDD when VDDL is up, VSS when it is low) |
| lvlshift | VDD VDDL VSS IN VGOOD OUT (OUT = VDD-level copy of IN; 0 whenever VGOOD is low) |
| lvlshift1 | VDD VDDL VSS IN VGOOD OUT (OUT = VDD-level copy of IN; 1 whenever VGOOD is low; T1R and T2R) |
| wakeup | VDDD VSS CLK EN RST_N SLP VDDL RSTL_N READY RES1 RES0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 (always on, below) |

## Power domains

| domain | supply | holds |
|---|---|---|
| VDD | VDD pin | every analog block, the level shifters' high side |
| always-on | VDDD pin | wakeup (sg13_hv MOS only) |
| switched | VDDL, from VDDD through wakeup's header | cabimon_ctrl, the level shifters' low side, vgood's sense input, the comparator's output stage |

wakeup holds the sleep latch, the sleep counter, the header and the logic's reset:

| signal | function |
|---|---|
| RUN | EN and RST_N, the chip's pins |
| SLEEP | set by the logic's SLP (accepted while RSTL_N is high) or by RUN low; cleared by the counter's end or at once by RUN's rise |
| header | PMOS from VDDD to VDDL, off while SLEEP |
| counter | 15-bit ripple counter of the CLK input (current-limited, with hysteresis), clocked only while SLEEP was set by SLP, held cleared otherwise; it ends the sleep after a fixed count |
| RSTL_N | the logic's reset: low while SLEEP, released once VDDL is good |
| clamps | READY, RES1, RES0 and TRIM5..TRIM0 to VSS while SLEEP |

Connections at the top: Gm1 INP1 = T2, INN1 = mux output; Gm2 INP2 = VZT, INN2 = FB;
divider from OUT; comparator INP = OUT, INN = VZ; the trim DAC drives TRIMP and TRIMN, the
drains of Gm1's input pair: TRIMP is the drain on the INN1 side, so that a current into
TRIMP raises OUT as raising INP1 does (with a PMOS pair, a current into the INP1-side drain
acts like a fall of INP1), and a higher trim code raises OUT.
