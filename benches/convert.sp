Seaquad conversion at the untrimmed code, 3.96 GHz

.include benches/stimulus.inc
.param code=code_untrimmed flo=flo_test frf='flo+ftone'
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
