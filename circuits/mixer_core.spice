* Split-transconductor mixer core

.subckt mixer_core RFG VBIAS LOP LON OUTP OUTN VDD VSS

* gate bias feed
* two cores in parallel give the 150 ohm shunt of the input L-match
XRg VBIAS RFG VSS rppd w=2u l=2.1u b=0

* transconductors
* gm/ID 12 at L=0.13 reads 12.9 uA/um (tt), so 32 um carries 0.4 mA for gm 4.8 mS
XMTP DP RFG VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8
XMTN DN RFG VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8

* switches
* 25 uA/um at 0.4 mA (gm/ID 10), so the drop keeps the transconductor drain near 0.35 V at 1.08 V
XMSP OUTP LOP DP VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMSN OUTN LON DN VSS sg13_lv_nmos w=16u l=0.13u ng=4

* loads
* 260 ohm/sq x 2.2 sq plus heads gives about 610 ohm
XRLP VDD OUTP VSS rppd w=2u l=4.4u b=0
XRLN VDD OUTN VSS rppd w=2u l=4.4u b=0

* LO filter
* 0.66 pF with 610 ohm puts the output pole near 400 MHz
XCFP OUTP VSS cap_cmim w=21u l=21u
XCFN OUTN VSS cap_cmim w=21u l=21u

* gate capacitance top-up
* the four transconductor gates give about 0.2 pF at tt, so 96 fF a core and the RFG wire
* bring the node to about 0.41 pF, the value the input match is tuned for
XCRF RFG VSS cap_cmim w=8u l=8u

.ends mixer_core
