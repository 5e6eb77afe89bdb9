* RF core

.include mixer_core.spice
.include lo_buffer.spice

.subckt rf_core RF VBIAS LO0 LO90 LO180 LO270 ENL IP IN QP QN VDD VSS

* DC block
* 2 pF recharges VBIAS quickly at each wake and matches with a 3.0 nH coil
XCBLK RF RFG cap_cmim w=36.5u l=36.5u

* mixer cores
XMI RFG VBIAS LOIP LOIN IP IN VDD VSS mixer_core
XMQ RFG VBIAS LOQP LOQN QP QN VDD VSS mixer_core

* LO buffers
XBIP LO0 ENL LOIP VDD VSS lo_buffer
XBIN LO180 ENL LOIN VDD VSS lo_buffer
XBQP LO90 ENL LOQP VDD VSS lo_buffer
XBQN LO270 ENL LOQN VDD VSS lo_buffer

.ends rf_core
