* Split-transconductor mixer core

.subckt mixer_core RFG VBIAS LOP LON OUTP OUTN VDD VSS

* gate bias feed
* two cores in parallel give the 150 ohm shunt of the input L-match
XRg VBIAS RFG VSS rppd w=2u l=2.1u b=0

* transconductors
* gm/ID 12 at L=0.13 reads 12.9 uA/um (tt), so 32 um carries 0.4 mA for gm 4.8 mS
* two units a branch, A B B A, each with its own switch unit on a drain node of its own
* (DP1, DP2), which keeps that node a short strap; the kit also draws a length offset once
* an instance, unscaled by area, so each unit is an instance of its own
XMTP1 DP1 RFG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMTP2 DP2 RFG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMTN1 DN1 RFG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMTN2 DN2 RFG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4

* switches
* 17 uA/um at 0.4 mA (gm/ID 11.5): the lower 1/gm refills DP sooner after each LO edge, which
* flattens the gain over the bands; fingers of 4 um match the transconductor's for the layout
XMSP1 OUTP LOP DP1 VSS sg13_lv_nmos w=12u l=0.13u ng=3
XMSP2 OUTP LOP DP2 VSS sg13_lv_nmos w=12u l=0.13u ng=3
XMSN1 OUTN LON DN1 VSS sg13_lv_nmos w=12u l=0.13u ng=3
XMSN2 OUTN LON DN2 VSS sg13_lv_nmos w=12u l=0.13u ng=3

* loads
* 260 ohm/sq x 1.9 sq plus heads gives about 525 ohm, low enough that every process corner
* trims to code 5 to 7, where the transconductor current keeps the band tilt small
XRLP VDD OUTP VSS rppd w=2u l=3.75u b=0
XRLN VDD OUTN VSS rppd w=2u l=3.75u b=0

* LO filter
* 0.66 pF with 525 ohm puts the output pole near 460 MHz
XCFP OUTP VSS cap_cmim w=21u l=21u
XCFN OUTN VSS cap_cmim w=21u l=21u

* gate capacitance top-up
* 28 fF a core; with the four gates and the drawn RFG wiring (about 40 fF) the node comes to
* about 0.33 pF (ss), and a larger node raises the Q of the input match and tilts the gain
* down towards 4.488 GHz
XCRF RFG VSS cap_cmim w=4.25u l=4.25u

.ends mixer_core
