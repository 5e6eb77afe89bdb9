Seaquad conversion at the untrimmed code, 3.96 GHz

* tester stimulus
.param code=8 flo=3.96e9 frf=4.06e9 prf=-30
.param arf='2*sqrt(2*50*1e-3*pwr(10, prf/10))'
.include circuits/seaquad.spice
.include benches/board.inc
Vrf rfs 0 dc 0 sin(0 {arf} {frf})
Ven ens 0 {vdd}

.control
save v(bbip) v(bbin) v(bbqp) v(bbqn)
tran 2p 30n 0 10p
let vi = v(bbip)-v(bbin)
let vq = v(bbqp)-v(bbqn)
wrdata out.txt vi vq
.endc
.end
