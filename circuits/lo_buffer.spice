* LO buffer

.subckt lo_buffer IN ENL OUT VDD VSS

* enable inverter
XMENP ENB ENL VDD VDD sg13_lv_pmos w=1u l=0.13u
XMENN ENB ENL VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* header and rail decoupling
* 40u holds the rail within 30 mV at slow_hot
XMHD RAIL ENB VDD VDD sg13_lv_pmos w=40u l=0.13u ng=13
XCRAIL RAIL VSS cap_cmim w=26u l=26u

* input coupling
* 0.38 pF against about 40 fF of gate passes 90 % of the LO
XCIN IN GATE cap_cmim w=16u l=16u

* self-biased first stage
* PMOS at 2.5 times the NMOS puts the trip point near mid-rail
XRFB FIRST GATE VSS rppd w=0.5u l=20u b=0
XM1P FIRST GATE RAIL VDD sg13_lv_pmos w=20u l=0.13u ng=10
XM1N FIRST GATE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4

* output driver
XM2P OUT FIRST RAIL VDD sg13_lv_pmos w=25u l=0.13u ng=13
XM2N OUT FIRST VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5

* output hold
XMPD OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends lo_buffer
