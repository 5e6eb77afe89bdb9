* rf_core, cut down from the extracted netlist
.subckt rf_core RF VBIAS LO0 LO90 LO180 LO270 ENL IP IN QP QN VDD VSS
X1 VSS rfg net_63_49_2_6 VSS sg13_lv_nmos w=1.6e-05 l=0.13u ng=4
X29 IP loip net_63_49_2_6 VSS sg13_lv_nmos w=1.2e-05 l=0.13u ng=3
X46 xbip_gate xbip_first VSS rppd l=20u w=0.5u b=0
X61 VSS xbip_gate xbip_first VSS sg13_lv_nmos w=8e-06 l=0.13u ng=4
X28 xbin_gate xbin_first VSS rppd l=20u w=0.5u b=0
X67 xbqp_first xbqp_gate VSS rppd l=20u w=0.5u b=0
X99 xbqn_first xbqn_gate VSS rppd l=20u w=0.5u b=0
X90 VDD IP VSS rppd l=3.75u w=2u b=0
X160 rfg VBIAS VSS rppd l=2.1u w=2u b=0
X166 rfg VSS cap_cmim l=4.25u w=4.25u
X174 RF rfg
+ cap_cmim l=36.5u w=36.5u
X262 LO0 xbip_gate cap_cmim l=16u w=16u
Cw1 rfg VSS 1e-15
.ends rf_core
.subckt bias_gen EN T0 T1 T2 T3 VBIAS VCM VSF WAKE ENL VDD VSS
XRS VS VSS VSS rppd w=1u l=28u b=0
.ends bias_gen
