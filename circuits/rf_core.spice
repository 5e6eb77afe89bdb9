* RF core

.include mixer_core.spice
.include lo_buffer.spice

.subckt rf_core RF VBIAS LO0 LO90 LO180 LO270 ENL IP IN QP QN VDD VSS

* DC block
* 2 pF keeps the VBIAS recharge short at every wake and still matches with a 3.0 nH coil
XCBLK RF RFG cap_cmim w=36.5u l=36.5u

* mixer cores, mirrored about the RF feed
XMI RFG VBIAS LOIP LOIN IP IN VDD VSS mixer_core
XMQ RFG VBIAS LOQP LOQN QP QN VDD VSS mixer_core

* LO buffers
XBIP LO0 ENL LOIP VDD VSS lo_buffer
XBIN LO180 ENL LOIN VDD VSS lo_buffer
XBQP LO90 ENL LOQP VDD VSS lo_buffer
XBQN LO270 ENL LOQN VDD VSS lo_buffer

* estimated wire loads
* about 0.15 fF per um of routing: RFG 150 um to both cores, LO pins 100 um,
* switch gates 60 um, mixer outputs 40 um to the core edge
XWRFG RFG VSS cparasitic c=22f
XWLO0 LO0 VSS cparasitic c=15f
XWLO90 LO90 VSS cparasitic c=15f
XWLO180 LO180 VSS cparasitic c=15f
XWLO270 LO270 VSS cparasitic c=15f
XWGIP LOIP VSS cparasitic c=9f
XWGIN LOIN VSS cparasitic c=9f
XWGQP LOQP VSS cparasitic c=9f
XWGQN LOQN VSS cparasitic c=9f
XWIP IP VSS cparasitic c=6f
XWIN IN VSS cparasitic c=6f
XWQP QP VSS cparasitic c=6f
XWQN QN VSS cparasitic c=6f

.ends rf_core
