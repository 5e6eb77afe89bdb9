Seaquad baseband high-pass corner

* bias_gen, one bb_coupling and one sf_buffer, driven as by the mixer: each side from a
* source in place of the supply through the mixer's own load, with the board's pin loads
.include benches/stimulus.inc
.param code=code_untrimmed
.include circuits/bias_gen.spice
.include circuits/bb_coupling.spice
.include circuits/sf_buffer.spice
.include circuits/mixer_load.spice

Vdd vdd 0 {vdd}

* EN high and the trim code
Ven ens 0 {vdd}
.include benches/drivers.inc
Xbias en t0 t1 t2 t3 vbias vcm vsf wake enl vdd 0 bias_gen

* differential drive, half a volt on each side
Vsp sp 0 dc {vdd} ac 0.5
Vsn sn 0 dc {vdd} ac 0.5 180
XLP ip sp 0 mixer_load
XLN in sn 0 mixer_load

Xcpl ip in gp gn vcm wake vdd 0 bb_coupling
Xsf gp gn bbip bbin vsf vdd 0 sf_buffer
.include benches/pin_loads.inc

.control
save v(bbip) v(bbin) v(wake)
op
let wake_v = v(wake)
echo "baseband: WAKE at the operating point $&wake_v V"
ac dec 40 10k 1g
let g = db(mag(v(bbip) - v(bbin)))
let gmax = vecmax(g)
let edge = gmax - 3
meas ac hp_hz when g = edge cross = 1
let hp_mhz = hp_hz / 1e6
echo "baseband: passband gain $&gmax dB"
echo "hp_mhz = $&hp_mhz"
.endc
.end
