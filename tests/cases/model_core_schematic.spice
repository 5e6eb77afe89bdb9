* rf_core as drawn in the schematic, with its mixer cores as instances
.subckt rf_core RF VBIAS LO0 LO90 LO180 LO270 ENL IP IN QP QN VDD VSS
XCBLK RF RFG cap_cmim w=36.5u l=36.5u
XMI RFG VBIAS LOIP LOIN IP IN VDD VSS mixer_core
XMQ RFG VBIAS LOQP LOQN QP QN VDD VSS mixer_core
.ends rf_core
