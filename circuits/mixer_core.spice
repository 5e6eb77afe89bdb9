* Split-transconductor mixer core

.include mixer_load.spice

.subckt mixer_core RFG VBIAS LOP LON OUTP OUTN VDD VSS

* gate bias feed
* two cores in parallel give the 150 ohm shunt of the input L-match
XRg VBIAS RFG VSS rppd w=2u l=2.1u b=0

* transconductors
* gm/ID 12 at 12.9 uA/um, 0.4 mA and 4.8 mS a branch
* Each drawn unit of two fingers is an instance of its own on a drain node of its own
* (DP1 to DP4), because the kit draws its length offset once an instance, unscaled by area.
XMTP1 DP1 RFG VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMTP2 DP2 RFG VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMTP3 DP3 RFG VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMTP4 DP4 RFG VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMTN1 DN1 RFG VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMTN2 DN2 RFG VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMTN3 DN3 RFG VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMTN4 DN4 RFG VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

* switches
* gm/ID 11.5, so DP refills quickly after each LO edge
* One unit of two 3 um fingers stands over each transconductor unit, its source on that
* unit's drain node.
XMSP1 OUTP LOP DP1 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMSP2 OUTP LOP DP2 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMSP3 OUTP LOP DP3 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMSP4 OUTP LOP DP4 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMSN1 OUTN LON DN1 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMSN2 OUTN LON DN2 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMSN3 OUTN LON DN3 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMSN4 OUTN LON DN4 VSS sg13_lv_nmos w=6u l=0.13u ng=2

* loads
XLP OUTP VDD VSS mixer_load
XLN OUTN VDD VSS mixer_load

* gate capacitance top-up
* A larger RFG node raises the Q of the input match and tilts the gain down towards the
* high band.
XCRF RFG VSS cap_cmim w=4.25u l=4.25u

.ends mixer_core
