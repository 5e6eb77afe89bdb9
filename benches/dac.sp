Seaquad trim DAC: conversion gain at each of the 16 codes

* Each code starts from its own operating point. The post reads a 200 MHz tone over its
* last period (2 to 7 ns) with the LO and RF feedthrough fitted out. The DAC's span and
* steps are ratios between codes, which read the same as at 100 MHz within a few hundredths
* of a dB (design notes), at two thirds of the cost. The start-up of the LO shows in reads
* that open before 1.5 ns at tt and slow_cold; reads from 2, 3 and 4 ns agree within the
* read's own spread (design notes).
.include benches/stimulus.inc
.param fdac=200e6
.param code=0 flo=flo_test frf='flo+fdac'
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
  tran 2p 7n 0 10p
  let vi = v(bbip) - v(bbin)
  let vq = v(bbqp) - v(bbqn)
  wrdata dac_code$&const.k vi vq
  setplot const
  let k = k + 1
end
.endc
.end
