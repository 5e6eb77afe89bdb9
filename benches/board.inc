* Evaluation board around the macro

* LO level
* 0 dBm available into 50 ohm, so the open-circuit amplitude is twice the matched one
.param alo='2*sqrt(2*50*1e-3)'

* RF coil
* Q of 10 at the middle band, as a series loss
* 3.0 nH keeps the gate voltage flat over the bands, with S11 worst at the 3.192 GHz edge
.param lcoil=3.0n
.param rcoil='2*3.14159265*3.96e9*lcoil/10'

* supply
Vdd vdd 0 {vdd}

* RF port
* the deck supplies Vrf (one tone or several) at node rfs
Rrf rfs rfp 50
Lcoil rfp rfl {lcoil}
Rcoil rfl rfpin {rcoil}

* LO ports
* Each phase starts at its own zero crossing, a quarter period after the one before. Started
* with phase offsets, LO90 and LO270 began at -0.63 and +0.63 V, which left the Q pair's
* coupling capacitors unbalanced and a differential drift that took 100 ns to decay.
Vlo0 lo0s 0 dc 0 sin(0 {alo} {flo} 0 0 0)
Vlo90 lo90s 0 dc 0 sin(0 {alo} {flo} {0.25/flo} 0 0)
Vlo180 lo180s 0 dc 0 sin(0 {alo} {flo} {0.5/flo} 0 0)
Vlo270 lo270s 0 dc 0 sin(0 {alo} {flo} {0.75/flo} 0 0)
Rlo0 lo0s lo0 50
Rlo90 lo90s lo90 50
Rlo180 lo180s lo180 50
Rlo270 lo270s lo270 50

* EN and trim drivers
* the deck supplies Ven; the trim bits follow the param code
Ren ens en 100
Vt0 t0s 0 {vdd*(code - 2*floor(code/2))}
Vt1 t1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 t2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 t3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Rt0 t0s t0 100
Rt1 t1s t1 100
Rt2 t2s t2 100
Rt3 t3s t3 100

* baseband pin loads
Rbip bbip 0 10k
Rbin bbin 0 10k
Rbqp bbqp 0 10k
Rbqn bbqn 0 10k
Cbip bbip 0 1p
Cbin bbin 0 1p
Cbqp bbqp 0 1p
Cbqn bbqn 0 1p

* macro
Xdut vdd 0 en t0 t1 t2 t3 rfpin lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn seaquad
