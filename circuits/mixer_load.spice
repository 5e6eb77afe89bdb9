* Mixer load

.subckt mixer_load OUT VDD VSS

* load resistor
* 1.9 squares of rppd plus its heads, about 525 ohm
XRL VDD OUT VSS rppd w=2u l=3.75u b=0

* LO filter
* pole near 460 MHz with the load
XCF OUT VSS cap_cmim w=21u l=21u

.ends mixer_load
