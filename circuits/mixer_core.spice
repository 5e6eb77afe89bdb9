* Split-transconductor mixer core

.subckt mixer_core RFG VBIAS LOP LON OUTP OUTN VDD VSS

* gate bias feed
* two cores in parallel give the 150 ohm shunt of the input L-match
XRg VBIAS RFG VSS rppd w=2u l=2.1u b=0

* transconductors
* 32 um at 0.25 mA (code 8, tt) is 8 uA/um, gm/ID near 14 at L=0.13, for gm 3.5 mS;
* out of strong inversion, gm still rises with the DAC current at fast_hot
XMTP DP RFG VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8
XMTN DN RFG VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8

* switches
* 25 uA/um at 0.4 mA (gm/ID 10), so the drop keeps the transconductor drain near 0.35 V at 1.08 V
XMSP OUTP LOP DP VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMSN OUTN LON DN VSS sg13_lv_nmos w=16u l=0.13u ng=4

* loads
* 260 ohm/sq x 3.35 sq plus heads gives about 910 ohm, a 0.23 V drop at 0.25 mA
XRLP VDD OUTP VSS rppd w=2u l=6.7u b=0
XRLN VDD OUTN VSS rppd w=2u l=6.7u b=0

* LO filter
* 0.43 pF with 910 ohm puts the output pole near 400 MHz
XCFP OUTP VSS cap_cmim w=17u l=17u
XCFN OUTN VSS cap_cmim w=17u l=17u

* gate capacitance top-up
* the four transconductor gates give about 0.2 pF at tt, so 96 fF a core and the RFG wire
* bring the node to about 0.41 pF, the value the input match is tuned for
XCRF RFG VSS cap_cmim w=8u l=8u

.ends mixer_core
