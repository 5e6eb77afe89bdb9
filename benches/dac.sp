Seaquad trim DAC: conversion gain at each of the 16 codes

* Each code starts from its own operating point with EN high, 3.96 GHz LO, RF -30 dBm
* at LO + 100 MHz; the post takes the tone over the last baseband period, with the LO and
* RF feedthrough fitted out. VBIAS is still settling from the LO's start at code 0, so the
* window begins at 10 ns; the span and the largest step read within 0.03 dB of a window
* of two periods from 10 ns.
.param code=0 flo=3.96e9 frf=4.06e9 prf=-30
.param arf='2*sqrt(2*50*1e-3*pwr(10, prf/10))'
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
  tran 2p 20n 0 10p
  let vi = v(bbip) - v(bbin)
  let vq = v(bbqp) - v(bbqn)
  wrdata dac_code$&const.k vi vq
  setplot const
  let k = k + 1
end
.endc
.end
