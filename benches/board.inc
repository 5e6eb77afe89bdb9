* Evaluation board around the macro

* LO level
* 0 dBm available into 50 ohm, so the open-circuit amplitude is twice the matched one
.param alo='2*sqrt(2*50*1e-3)'

* supply
Vdd vdd 0 {vdd}

* LO sources
* Each phase starts at its own zero crossing, a quarter period after the one before, so
* that the coupling capacitors of each pair start balanced.
Vlo0 lo0s 0 dc 0 sin(0 {alo} {flo} 0 0 0)
Vlo90 lo90s 0 dc 0 sin(0 {alo} {flo} {0.25/flo} 0 0)
Vlo180 lo180s 0 dc 0 sin(0 {alo} {flo} {0.5/flo} 0 0)
Vlo270 lo270s 0 dc 0 sin(0 {alo} {flo} {0.75/flo} 0 0)

.include fixture.inc

* macro
Xdut vdd 0 en t0 t1 t2 t3 rfpin lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn seaquad
