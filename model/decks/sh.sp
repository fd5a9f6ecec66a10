* model sh: k_sh of the impedance path, the voltage path's ratio and the reset level
* sh on the IP's signal chain (benches/include/chain.spice): T2 on Gm1's INP1, T1 on the
* mux, Gm2 on, code 32 with HALF = 1, normal mode. Control bits at VDD level through
* 1 kohm with 20 ns edges, as the level shifters drive them. Bench cell: a source through
* 10 ohm with 1 uF (tau 10 us), stepped down by 50 mV while C2 tracks.
* Impedance path: T1 opens at 1.0 ms (V1), B1 at 1.1 ms, the source falls 50 mV at 1.2 ms,
* T2 opens at 2.0 ms (V2), the source returns at 2.1 ms, B1 back on CELL at 2.2 ms; at
* 2.6 ms the held difference T2 - T1 (held_uv) and V1 - V2 (drop_v). The model bench runs
* it at 50 mV and at zero drop: the second is the floor, and k_sh is the difference of the
* two over V1 - V2. The reset level VR is a follower of 6.25 nA: it
* takes some 0.5 ms to take back C2's charge after the cell moves, so T2 opens 0.8 ms later.
* Voltage path: T2 reset at 2.7 ms, Cx on T2 at 2.8 ms, B2 to VSS at 2.9 ms, T2 opens at
* 3.5 ms, B2 back on CELL at 3.6 ms; at 4.0 ms k_volt = (T2 - VSS) / CELL.

.param drop=50m
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Iref VDD IBIAS 100n
Vpd PD_N 0 {vdd}
Vlo LO 0 0
Vhi HI 0 {vdd}
Cadc OUT 0 2p

* Control bits
Vt1r st1r 0 pwl(0 {vdd} 1.0m {vdd} 1.00002m 0)
Rt1r st1r T1R 1k
Vb1c sb1c 0 pwl(0 {vdd} 1.1m {vdd} 1.10002m 0 2.2m 0 2.20002m {vdd})
Rb1c sb1c B1C 1k
Vt2r st2r 0 pwl(0 {vdd} 2.0m {vdd} 2.00002m 0 2.7m 0 2.70002m {vdd} 3.5m {vdd} 3.50002m 0)
Rt2r st2r T2R 1k
Vcx scx 0 pwl(0 0 2.8m 0 2.80002m {vdd})
Rcx scx CX 1k
Vb2c sb2c 0 pwl(0 {vdd} 2.9m {vdd} 2.90002m 0 3.6m 0 3.60002m {vdd})
Rb2c sb2c B2C 1k

* Bench cell
Vbat bat 0 pwl(0 2.4 1.2m 2.4 1.21m {2.4-drop} 2.1m {2.4-drop} 2.11m 2.4)
Rcell bat CELL 10
Ccell CELL 0 1u

xsh VDD 0 CELL T1 T2 T1R T2R B1C B2C CX VR sh
* Ports: VDD VSS VDDD PD_N TRIMM EN2 MUXV HALF TR5..TR0 CMPCK INP1 T1 MUXO INN1 FB INN2 OUT VZ VZT IBIAS VR
xa VDD 0 VDDD PD_N LO HI LO HI HI LO LO LO LO LO LO T2 T1 INN1 INN1 FB FB OUT VZ VZT IBIAS VR chain

.nodeset v(xa.vbn)=0.65 v(xa.vbnc)=0.89 v(xa.vbp)={vdd-0.82} v(xa.vbpc)={vdd-0.93}
.nodeset v(OUT)=0.1 v(xa.xgm.x)=0.8 v(FB)=0.005 v(VZ)=0.1 v(VZT)=0.005 v(VR)=0.26
.nodeset v(T1)=0.26 v(T2)=0.26

.control
tran 5u 4m
meas tran v1 find v(CELL) at=1.0m
meas tran v2 find v(CELL) at=2.0m
let held_v = v(T2) - v(T1)
meas tran held find held_v at=2.6m
meas tran vr_v find v(VR) at=0.95m
meas tran t2_volt find v(T2) at=4.0m
meas tran cell_volt find v(CELL) at=4.0m
let k_volt = t2_volt / cell_volt
let held_uv = 1e6 * held
let drop_v = v1 - v2
print k_volt vr_v held_uv drop_v
.endc
.end
