Seaquad quiescent baseband pin voltage

* operating point of the whole macro with EN high, no RF and the LO at rest, at code 4,
* which the trim search finds on the ss models
* The pins sit at VCM less a follower's gate-source voltage whatever the LO does, because
* the coupling capacitors block the mixer's own level.
.include benches/stimulus.inc
.param code=4 flo=flo_test
.include circuits/seaquad.spice
.include benches/board.inc
Vrf rfs 0 dc 0
Ven ens 0 {vdd}

.control
op
let vcm = v(xdut.vcm)
let vsf = v(xdut.vsf)
let ip = v(bbip)
let in = v(bbin)
let qp = v(bbqp)
let qn = v(bbqn)
let low = min(min(ip, in), min(qp, qn))
echo "headroom: code 4, VCM $&vcm V, VSF $&vsf V"
echo "headroom: BBIP $&ip V, BBIN $&in V, BBQP $&qp V, BBQN $&qn V"
echo "pin_min_v = $&low"
.endc
.end
