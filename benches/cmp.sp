* cabimon cmp: the comparator's offset, kickback included, by bisection
.param vdd=3.1 vddd=1.2
.param vd=0

Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
* OUT and VZ as the IP drives them in trim mode
Vout OUTS 0 {0.6+vd}
Rout OUTS OUT 700k    ; the follower
Cout OUT 0 2p         ; the ADC's 2 pF
Vvz VZS 0 0.6
Rvz VZS VZ 15meg      ; the vref string
Cvz VZ 0 4p           ; its decoupling
* Clock: VDDD level, 20 ns edges, 1 kohm, through the level shifter
Vck CKS 0 pulse(0 {vddd} 1u 20n 20n 10u 20u)
Rck CKS CKL 1k
xvg VDD VDDD 0 VGOOD vgood
xls VDD VDDD 0 CKL VGOOD CMPCK lvlshift
xcmp VDD VDDD 0 OUT VZ CMPCK Q comparator

* operating-point hints: the sampling state (CK low), latches included
* Without them gmin stepping failed and source stepping took about 20 s an op.
.nodeset v(VGOOD)={vdd} v(xvg.x)={vdd} v(xvg.y)=0 v(xvg.d)=0
.nodeset v(xls.inb)={vddd} v(xls.n1)={vdd} v(xls.n2)=0 v(xls.a)={vdd} v(CMPCK)=0
.nodeset v(xcmp.ckb)={vdd} v(xcmp.cki)=0 v(xcmp.ckr)=0 v(xcmp.ckrb)={vdd} v(xcmp.ckd)=0
.nodeset v(xcmp.tg)={vdd} v(xcmp.sw)={vdd} v(xcmp.pw)={vdd} v(xcmp.da)=0 v(xcmp.db)=0
.nodeset v(xcmp.oa)=0 v(xcmp.ob)=0 v(xcmp.qa)={vdd} v(xcmp.qb)={vdd} v(Q)=0
.options noinit

.control
* Each trial starts from the op with CK low (settled, as after a trim bit's 60 ms), raises
* CK at 1 us and reads Q at 3 us.
set failed = 0
set lo = -0.02
set hi = 0.02

* Check both ends: Q = 0 at lo, Q = 1 at hi
alterparam vd = $lo
reset
tran 1n 3u
let q_end = v(Q)[length(v(Q)) - 1]
if q_end gt 0.5*v(VDDD)[0]
  set failed = 1
end
alterparam vd = $hi
reset
tran 1n 3u
let q_end = v(Q)[length(v(Q)) - 1]
if q_end lt 0.5*v(VDDD)[0]
  set failed = 1
end

* Bisect: 9 halvings of 40 mV (78 uV, against a sigma near 2 mV)
if $failed = 0
  foreach step 1 2 3 4 5 6 7 8 9
    let middle = ($lo + $hi) / 2
    set mid = "$&middle"
    alterparam vd = $mid
    reset
    tran 1n 3u
    let q_end = v(Q)[length(v(Q)) - 1]
    if q_end gt 0.5*v(VDDD)[0]
      set hi = "$mid"
    else
      set lo = "$mid"
    end
  end
  * cmp_offset_mv is positive when OUT must sit above VZ for Q = 1
  let cmp_offset_mv = 1000 * ($lo + $hi) / 2
  print cmp_offset_mv
else
  echo cmp: Q is not 0 at -20 mV and 1 at +20 mV; no offset printed
end
.endc
.end
