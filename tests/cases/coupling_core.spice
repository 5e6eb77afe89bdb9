* rf_core, extracted by Magic, with its fingers merged
.subckt rf_core RF VBIAS LO0 LO90 LO180 LO270 ENL IP IN QP QN VDD VSS
X1 IP loip net_1 VSS sg13_lv_nmos w=6e-06 l=0.13u ng=2 ad=1p as=1p pd=5u ps=5u pre_layout=0
Cfringe_X1_a loip IP 4e-15
Cfringe_X1_b loip net_1 4e-15
X2 IN loin net_2 VSS sg13_lv_nmos w=6e-06 l=0.13u ng=2 ad=1p as=1p pd=5u ps=5u pre_layout=0
Cfringe_X2_a loin IN 4e-15
Cw0 IP loip 0.6f
Cw1 loip IP 0.4f
Cw2 IN loin 1.05e-15
Cw3 IP loin 0.3f
Cw4 loip IN 0.36f
Cw5 IP IN 2.5f
Cw6 QP loqp 1f
Cw7 QN loqn 1.02f
Cw8 QP loqn 0.5f
Cw9 QN loqp 0.51f
Cw10 loqp VSS 6f
X3 IP VSS cap_cmim l=21u w=21u
.ends rf_core
