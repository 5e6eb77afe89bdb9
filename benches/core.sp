Seaquad RF core conversion into the baseband coupling, 4.488 GHz

* the blocks around the core stay schematic, and the core's outputs are probed
.param code=8 flo=4.488e9 frf=4.588e9 prf=-30
.param arf='2*sqrt(2*50*1e-3*pwr(10, prf/10))'
.include circuits/bias_gen.spice
.include circuits/bb_coupling.spice
.include circuits/sf_buffer.spice
.include circuits/seaquad.spice
.include benches/board.inc
Vrf rfs 0 dc 0 sin(0 {arf} {frf})
Ven ens 0 {vdd}

.control
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
tran 2p 60n 0 10p
let vi = v(xdut.ip) - v(xdut.in)
let vq = v(xdut.qp) - v(xdut.qn)
wrdata out.txt vi vq
.endc
.end
