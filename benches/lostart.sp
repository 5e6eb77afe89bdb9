Seaquad LO buffer start-up from EN, 4.488 GHz LO

* EN rises at 5 ns (10 to 90 % in 0.1 ns); the four switch-gate nets are saved
.include benches/stimulus.inc
.param code=code_untrimmed flo=4.488e9
.include circuits/seaquad.spice
.include benches/board.inc
Vrf rfs 0 dc 0
Ven ens 0 pwl(0 0 4.95n 0 5.05n {vdd})

.control
set wr_singlescale
save v(xdut.xcore.loip) v(xdut.xcore.loin) v(xdut.xcore.loqp) v(xdut.xcore.loqn)
tran 2p 40n 0 5p
wrdata lo.txt v(xdut.xcore.loip) v(xdut.xcore.loin) v(xdut.xcore.loqp) v(xdut.xcore.loqn)
.endc
.end
