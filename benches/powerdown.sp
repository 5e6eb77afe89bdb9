Seaquad power-down current with the LO running

* settled active at code 15, then EN low at 10 ns
.include benches/stimulus.inc
.param code=15 flo=4.488e9 frf='flo+ftone'
.include circuits/seaquad.spice
.include benches/board.inc
Vrf rfs 0 dc 0 sin(0 {arf} {frf})
Ven ens 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

.control
* The supply current still falls slowly after 40 ns, so the window at 60 ns reads a
* little high.
save i(vdd) v(bbip) v(bbin) v(bbqp) v(bbqn)
tran 2p 80n 0 10p
meas tran supply avg i(vdd) from=60n to=80n
meas tran pin_ip avg v(bbip) from=60n to=80n
meas tran pin_in avg v(bbin) from=60n to=80n
meas tran pin_qp avg v(bbqp) from=60n to=80n
meas tran pin_qn avg v(bbqn) from=60n to=80n

* pin currents into the 10 kohm loads
let bbip_ua = pin_ip / 10k * 1e6
let bbin_ua = pin_in / 10k * 1e6
let bbqp_ua = pin_qp / 10k * 1e6
let bbqn_ua = pin_qn / 10k * 1e6
echo "pin currents in uA: BBIP $&bbip_ua BBIN $&bbin_ua BBQP $&bbqp_ua BBQN $&bbqn_ua"
let idd_ua = abs(supply) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
