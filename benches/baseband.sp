Seaquad baseband high-pass corner

* bias_gen, one bb_coupling and one sf_buffer, driven as by the mixer: each side from the
* supply through the rppd load and the 0.66 pF LO filter of mixer_core, with the pin loads
.include circuits/bias_gen.spice
.include circuits/bb_coupling.spice
.include circuits/sf_buffer.spice

Vdd vdd 0 {vdd}

* EN high and trim code 8 through 100 ohm drivers
Ven ens 0 {vdd}
Ren ens en 100
Vt3 t3s 0 {vdd}
Rt0 0 t0 100
Rt1 0 t1 100
Rt2 0 t2 100
Rt3 t3s t3 100
Xbias en t0 t1 t2 t3 vbias vcm vsf wake enl vdd 0 bias_gen

* differential drive, half a volt on each side
Vsp sp 0 dc {vdd} ac 0.5
Vsn sn 0 dc {vdd} ac 0.5 180
XRLP sp ip 0 rppd w=2u l=4.4u b=0
XRLN sn in 0 rppd w=2u l=4.4u b=0
XCFP ip 0 cap_cmim w=21u l=21u
XCFN in 0 cap_cmim w=21u l=21u

Xcpl ip in gp gn vcm wake vdd 0 bb_coupling
Xsf gp gn bbp bbn vsf vdd 0 sf_buffer
Rbp bbp 0 10k
Rbn bbn 0 10k
Cbp bbp 0 1p
Cbn bbn 0 1p

.control
save v(bbp) v(bbn) v(wake)
op
let wake_v = v(wake)
echo "baseband: WAKE at the operating point $&wake_v V"
ac dec 40 10k 1g
let g = db(mag(v(bbp) - v(bbn)))
let gmax = vecmax(g)
let edge = gmax - 3
meas ac hp_hz when g = edge cross = 1
let hp_mhz = hp_hz / 1e6
echo "baseband: passband gain $&gmax dB"
echo "hp_mhz = $&hp_mhz"
.endc
.end
