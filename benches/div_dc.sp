* cabimon div_dc: the divider's ratio error
* OUT held at 0.6 V (the trim level) by the follower's source impedance (about 0.7 Mohm
* at 50 nA, 1/gm of the follower); FB drives only Gm2's gate. The ratio error is taken
* against the unit count, 1/20.
.param vdd=3.1 vddd=1.2

Vout OUTS 0 0.6
Rout OUTS OUT 700k
Cadc OUT 0 2p
xdiv OUT FB 0 divider

.control
op
let ratio_error_pct = 100 * (20 * v(FB) / v(OUT) - 1)
print ratio_error_pct
.endc
.end
