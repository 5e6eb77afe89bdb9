* top, extracted by Magic
.subckt top A Y VSS
X0 Y A VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=2p pd=6u as=1p ps=5u w=4u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=1p pd=5u as=3p ps=7u w=4u l=0.13u pre_layout=0
X4 xp_mid A VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X5 net A VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X6 net A VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X7 net A VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X8 net A VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X9 xq_mid A VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
.ends top
