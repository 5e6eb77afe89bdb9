Seaquad RF core conversion into the baseband coupling, 4.488 GHz

* the blocks around the core stay schematic, and the core's outputs are probed
.include benches/stimulus.inc
.param code=code_untrimmed flo=4.488e9 frf='flo+ftone'
.include circuits/bias_gen.spice
.include circuits/bb_coupling.spice
.include circuits/sf_buffer.spice
.include circuits/seaquad.spice
.include benches/board.inc
Vrf rfs 0 dc 0 sin(0 {arf} {frf})
Ven ens 0 {vdd}

.control
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
tran 2p 30n 0 10p
let vi = v(xdut.ip) - v(xdut.in)
let vq = v(xdut.qp) - v(xdut.qn)
wrdata out.txt vi vq
.endc
.end
