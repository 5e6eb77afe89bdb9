Seaquad trim DAC: conversion gain at each of the 16 codes

* Each code starts from its own operating point. The post reads a 200 MHz tone over its
* last period (2 to 7 ns) with the LO and RF feedthrough fitted out. The DAC's span and
* steps are ratios between codes, which read the same as at 100 MHz within a few hundredths
* of a dB (design notes), at two thirds of the cost. The start-up of the LO shows in reads
* that open before 1.5 ns at tt and slow_cold; reads from 2, 3 and 4 ns agree within the
* read's own spread (design notes).
.include benches/stimulus.inc
.param fdac=200e6
* code 0 at the operating point of the first run; the loop sets each code on the trim pins
.param code=0 flo=flo_test frf='flo+fdac'
.include circuits/seaquad.spice
.include benches/board.inc
Vrf rfs 0 dc 0 sin(0 {arf} {frf})
Ven ens 0 {vdd}

.control
set wr_singlescale
* The code is set on the sources of the trim pins, so that ngspice does not read the circuit
* again for each code.
let vsup = @vdd[dc]
let k = 0
while k < 16
  let b0 = vsup * (k - 2 * floor(k / 2))
  let b1 = vsup * (floor(k / 2) - 2 * floor(k / 4))
  let b2 = vsup * (floor(k / 4) - 2 * floor(k / 8))
  let b3 = vsup * (floor(k / 8) - 2 * floor(k / 16))
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  save v(bbip) v(bbin) v(bbqp) v(bbqn) v(t0) v(t1) v(t2) v(t3)
  tran 2p 7n 0 10p
  let vi = v(bbip) - v(bbin)
  let vq = v(bbqp) - v(bbqn)
  let p0 = v(t0)[0]
  let p1 = v(t1)[0]
  let p2 = v(t2)[0]
  let p3 = v(t3)[0]
  echo "dac: code $&const.k, trim pins T3 to T0 at $&p3 $&p2 $&p1 $&p0 V"
  wrdata dac_code$&const.k vi vq
  setplot const
  let k = k + 1
end
.endc
.end
