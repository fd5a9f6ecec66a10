* cabimon div_dc: the divider's ratio error
.param vdd=3.1 vddd=1.2

Vout OUTS 0 0.6
Rout OUTS OUT 700k    ; the follower's 1/gm at 50 nA, OUT at the trim level
Cadc OUT 0 2p
xdiv OUT FB 0 divider

.control
op
* against the unit count, 1/20
let ratio_error_pct = 100 * (20 * v(FB) / v(OUT) - 1)
print ratio_error_pct
.endc
.end
