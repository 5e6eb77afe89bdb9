* Board fixture around the macro

* RF coil
* Q of 10 at the middle band, as a series loss
* 3.0 nH keeps the gate voltage flat over the bands, with S11 worst at the 3.192 GHz edge
.param lcoil=3.0n
.param rcoil='2*3.14159265*3.96e9*lcoil/10'

* RF port
* the deck supplies the RF source at node rfs
Rrf rfs rfp 50
Lcoil rfp rfl {lcoil}
Rcoil rfl rfpin {rcoil}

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
