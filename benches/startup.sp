Seaquad bias start-up from EN and during a slow supply ramp

* whole macro at code 0, so VBIAS sees both Rg, RFG, Cblk, the coil and the 50 ohm source
* The LO is held at DC: the buffers still load their rail, and a 10 us run stays cheap.
.param code=0 flo=0
.param tr=1n ven1=0 ven2=0 ven3=0 dip=1
* edge times: 20 ns, 600 ns and 620 ns at full supply, or where the ramp reaches ven1, ven2, ven3
.param tfull1=20n tfull2=600n tfull3=620n
.include circuits/seaquad.spice

* supply, from 0 to full over tr
Vdd vdd 0 pwl(0 0 {tr} {vdd})

* EN driver, following the supply once high; dip=0 leaves out the low pulse
Vens ens 0 pwl(0 0 {max(tfull1,ven1*tr/vdd)} 0 {max(tfull1,ven1*tr/vdd)+0.1n} {vdd*min(max(tfull1,ven1*tr/vdd)/tr,1)}
+ {max(tfull2,ven2*tr/vdd)} {vdd*min(max(tfull2,ven2*tr/vdd)/tr,1)} {max(tfull2,ven2*tr/vdd)+0.1n} {vdd*min(max(tfull2,ven2*tr/vdd)/tr,1)*(1-dip)}
+ {max(tfull3,ven3*tr/vdd)} {vdd*min(max(tfull3,ven3*tr/vdd)/tr,1)*(1-dip)} {max(tfull3,ven3*tr/vdd)+0.1n} {vdd*min(max(tfull3,ven3*tr/vdd)/tr,1)}
+ {max(tr,max(tfull3,ven3*tr/vdd))+1n} {vdd})

* RF source and LO held at rest
Vrf rfs 0 0
Vlo0 lo0s 0 0
Vlo90 lo90s 0 0
Vlo180 lo180s 0 0
Vlo270 lo270s 0 0

.include benches/fixture.inc
Xdut vdd 0 en t0 t1 t2 t3 rfpin lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn seaquad

.control
set wr_singlescale
* EN at full supply, then EN low for 20 ns and high again
save v(xdut.vbias) v(xdut.vcm) v(xdut.vsf) v(xdut.wake) @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids]
tran 0.1n 1200n 0 1n
wrdata start_edge.txt v(xdut.vbias) v(xdut.vcm) v(xdut.vsf) v(xdut.wake) @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids]

* EN rising at 0.7 V of a 10 us ramp
* Each ramp run sets a tighter tolerance after its reset, which clears it. It keeps ngspice
* through EN's edge part-way up the ramp, where at ss with bcs passives the 4 ns step gave
* "timestep too small" at the RF port.
alterparam tr=10u
alterparam ven1=0.7
alterparam ven2=1.5
alterparam ven3=1.6
alterparam dip=0
reset
option reltol=1e-4
save v(xdut.vbias) v(xdut.vcm) v(xdut.vsf) v(xdut.wake) @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids]
tran 1n 10.6u 0 4n
wrdata start_ramp07.txt v(xdut.vbias) v(xdut.vcm) v(xdut.vsf) v(xdut.wake) @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids]

* EN rising at 0.9 V
alterparam ven1=0.9
reset
option reltol=1e-4
save v(xdut.vbias) v(xdut.vcm) v(xdut.vsf) v(xdut.wake) @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids]
tran 1n 10.6u 0 4n
wrdata start_ramp09.txt v(xdut.vbias) v(xdut.vcm) v(xdut.vsf) v(xdut.wake) @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids]

* EN high at 0.7 V, low at 0.8 V, high again at 0.9 V
alterparam ven1=0.7
alterparam ven2=0.8
alterparam ven3=0.9
alterparam dip=1
reset
option reltol=1e-4
save v(xdut.vbias) v(xdut.vcm) v(xdut.vsf) v(xdut.wake) @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids]
tran 1n 10.6u 0 4n
wrdata start_toggle.txt v(xdut.vbias) v(xdut.vcm) v(xdut.vsf) v(xdut.wake) @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids]
.endc
.end
