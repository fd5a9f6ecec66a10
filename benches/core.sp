* gmc_core core: -3 dB frequency of the drawn core in its loop
.param vdd=3.1 vddd=1.2
.include $ROOT/cells/bias.spice
.include $ROOT/cells/divider.spice

Vdd VDD 0 {vdd}
* chip's reference
Iref VDD IBIAS 100n
Vpd PD_N 0 {vdd}
Ven2 EN2 0 {vdd}     ; Gm2 on

* Gm2's reference VZT, as the vref tap drives it
Vzt VZS 0 5m
Rzt VZS VZT 0.95meg   ; the tap's resistance
Czt VZT 0 2p          ; and decoupling

* differential input, 1 V ac, 25 mV at the op (OUT = 20 VZT + 20 x 25 mV = 0.6 V)
Vip SP 0 dc 25m ac 0.5
Vin SN 0 dc 0 ac 0.5 180
Rip SP INP1 100k
Rin SN INN1 100k

xbias VDD 0 IBIAS PD_N VBN VBNC VBP VBPC bias
* the drawn core, extracted (signoff/gmc_core.toml); TRIMP and TRIMN open
xcore VDD 0 INP1 INN1 VZT FB OUT TRIMP TRIMN EN2 PD_N VBN VBNC VBP VBPC gmc_core
xdiv OUT FB 0 divider
Cadc OUT 0 2p        ; the ADC's 2 pF

* operating-point hints, the levels at tt
.nodeset v(VBN)=0.65 v(VBNC)=0.89 v(VBP)=2.28 v(VBPC)=2.17
.nodeset v(OUT)=0.6 v(xcore.x)=1.4 v(FB)=0.03

.control
set num_threads=1
* -3 dB point from the gain at 1 Hz
ac dec 40 0.1 10k
let gdb = db(v(OUT))
meas ac g0_db find gdb at=1
let target = g0_db - 3
meas ac f3db_hz when gdb=$&target fall=1
let gain_1hz = 10^(g0_db/20)
print f3db_hz gain_1hz
.endc
.end
