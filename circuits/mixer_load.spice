* Mixer load

.subckt mixer_load OUT VDD VSS

* load resistor
* 1.9 squares of rppd plus its heads, about 525 ohm
XRL VDD OUT VSS rppd w=2u l=3.75u b=0

* LO filter
* With the load and the output's own capacitance the pole lies near 810 MHz (640 MHz at
* slow_cold). A smaller capacitor passes more LO ripple to the followers, which then slew
* into the pin load and lose gain.
XCF OUT VSS cap_cmim w=14u l=14u

.ends mixer_load
