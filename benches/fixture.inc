* Board fixture around the macro

* RF coil
* Q of 10 at the middle band, as a series loss
* coil_scale moves the coil within its tolerance, keeping its Q
.param lcoil_nominal=3.3n
.param coil_scale=1
.param lcoil='lcoil_nominal*coil_scale'
.param rcoil='2*3.14159265*3.96e9*lcoil/10'

* pad and ESD capacitance at the RF pin
* none on the board, and swept by make pin-capacitance
.param cpin=0

* RF port
* the deck supplies the RF source at node rfs
Rrf rfs rfp 50
Lcoil rfp rfl {lcoil}
Rcoil rfl rfpin {rcoil}
Cpin rfpin 0 {cpin}

* LO ports
* the deck or board.inc supplies the LO sources at nodes lo0s to lo270s
Rlo0 lo0s lo0 50
Rlo90 lo90s lo90 50
Rlo180 lo180s lo180 50
Rlo270 lo270s lo270 50

* EN and trim drivers
.include drivers.inc

* baseband pin loads
.include pin_loads.inc
