Seaquad trim DAC: conversion gain at each of the 16 codes

* Each code starts from its own operating point. The post reads the tone over the last
* baseband period (5 to 15 ns) with the LO and RF feedthrough fitted out. VBIAS is still
* settling from the LO's start at code 0 there, with a time constant near 6 ns.
.include benches/stimulus.inc
.param code=0 flo=flo_test frf='flo+ftone'
.include circuits/seaquad.spice
.include benches/board.inc
Vrf rfs 0 dc 0 sin(0 {arf} {frf})
Ven ens 0 {vdd}

.control
set wr_singlescale
let k = 0
while k < 16
  alterparam code = $&k
  reset
  save v(bbip) v(bbin) v(bbqp) v(bbqn)
  tran 2p 15n 0 10p
  let vi = v(bbip) - v(bbin)
  let vq = v(bbqp) - v(bbqn)
  wrdata dac_code$&const.k vi vq
  setplot const
  let k = k + 1
end
.endc
.end
