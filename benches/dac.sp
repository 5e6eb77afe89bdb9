Seaquad trim DAC: operating point and RF gain at each of the 16 codes

* The I mixer core is held in one LO state (LOP high, LON low, each through the 100 ohm
* of a driver), so its P branch carries the RF signal current at 3.96 GHz into its output.
* There the 0.43 pF LO filter, not the load, sets the impedance, so the output voltage
* follows the transconductor's signal current, which is what the code trims.
* A baseband AC run would instead see the 100 MHz divider of Cblk, Rg and the VBIAS
* node, whose impedance falls as the code rises.
.param code=0
.include circuits/bias_gen.spice
.include circuits/mixer_core.spice
.include circuits/bb_coupling.spice
.include circuits/sf_buffer.spice

* supply
Vdd vdd 0 {vdd}

* RF source, coil of Q 10, and the DC block of rf_core (2 pF, cap_cmim 36.5u square)
Vrf rfs 0 dc 0 ac 1
Rrf rfs rfp 50
Lcoil rfp rfl 3.6n
Rcoil rfl rfpin {2*3.14159265*3.96e9*3.6n/10}
XCBLK rfpin rfg cap_cmim w=36.5u l=36.5u

* EN and trim bits through 100 ohm drivers
Ven ens 0 {vdd}
Ren ens en 100
Vt0 t0s 0 {vdd*(code - 2*floor(code/2))}
Vt1 t1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 t2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 t3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Rt0 t0s t0 100
Rt1 t1s t1 100
Rt2 t2s t2 100
Rt3 t3s t3 100

* LO state through the on-resistance of a buffer
Rlop vdd lop 100
Rlon lon 0 100

Xbias en t0 t1 t2 t3 vbias vcm vsf wake enl vdd 0 bias_gen
* both cores load RFG and VBIAS as in rf_core
Xmi rfg vbias lop lon ip in vdd 0 mixer_core
Xmq rfg vbias lop lon qp qn vdd 0 mixer_core
Xcpl ip in gp gn vcm wake vdd 0 bb_coupling
Xsf gp gn bbp bbn vsf vdd 0 sf_buffer
Xcplq qp qn gqp gqn vcm wake vdd 0 bb_coupling
Xsfq gqp gqn bbqp bbqn vsf vdd 0 sf_buffer

* baseband pin loads
Rbp bbp 0 10k
Rbn bbn 0 10k
Rbqp bbqp 0 10k
Rbqn bbqn 0 10k
Cbp bbp 0 1p
Cbn bbn 0 1p
Cbqp bbqp 0 1p
Cbqn bbqn 0 1p

.control
let gains = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  save v(ip) v(in) v(vbias) v(xmi.dp)
  op
  let vb = v(vbias)
  let vd = v(xmi.dp)
  set vbtext = "$&vb"
  set vdtext = "$&vd"
  ac lin 1 3.96g 3.96g
  * RF gain to the mixer output, against half the source's open-circuit voltage
  let const.gains[const.k] = mag(v(ip) - v(in)) / 0.5
  let gk = 20*log10(const.gains[const.k])
  echo "dac: code $&const.k VBIAS $vbtext V, transconductor drain $vdtext V, gain $&gk dB"
  setplot const
  let k = k + 1
end
let gains_db = 20*log10(gains)
let steps = gains_db[1,15] - gains_db[0,14]
let span_db = gains_db[15] - gains_db[0]
let step_db = vecmax(abs(steps))
let step_min_db = vecmin(steps)
echo "span_db = $&span_db"
echo "step_db = $&step_db"
echo "step_min_db = $&step_min_db"
.endc
.end
