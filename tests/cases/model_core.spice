* rf_core, extracted, two branches of one core
.subckt rf_core RF VBIAS LO0 LO90 LO180 LO270 ENL IP IN QP QN VDD VSS
X1 VSS rfg net_a VSS sg13_lv_nmos w=1.6e-05 l=0.13u ng=4 ad=4.24e-12 as=3.04e-12 pd=2.612e-05 ps=1.752e-05 pre_layout=0
X2 net_b rfg VSS VSS sg13_lv_nmos w=1.6e-05 l=0.13u ng=4 ad=4.24e-12 as=3.04e-12 pd=2.612e-05 ps=1.752e-05 pre_layout=0
X3 VSS rfg net_c VSS sg13_lv_nmos w=1.6e-05 l=0.13u ng=4 ad=4.24e-12 as=3.04e-12 pd=2.612e-05 ps=1.752e-05 pre_layout=0
X4 IP loip net_a VSS sg13_lv_nmos w=1.2e-05 l=0.13u ng=3 ad=2.88e-12 as=2.88e-12 pd=1.744e-05 ps=1.744e-05 pre_layout=0
X5 net_b loip IP VSS sg13_lv_nmos w=1.2e-05 l=0.13u ng=3 ad=2.88e-12 as=2.88e-12 pd=1.744e-05 ps=1.744e-05 pre_layout=0
X6 IN loin net_c VSS sg13_lv_nmos w=1.2e-05 l=0.13u
+ ng=3 ad=2.88e-12 as=2.88e-12 pd=1.744e-05 ps=1.744e-05 pre_layout=0
X7 VDD IP VSS rppd l=3.75u w=2u b=0
Cw0 net_a VSS 3.6e-15
.ends
