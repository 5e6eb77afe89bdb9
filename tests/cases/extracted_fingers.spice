* core, extracted by Magic
.subckt core A B G OUT VSS
X0 A G OUT VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 OUT G A VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.4p ps=2.5u w=4u l=0.13u pre_layout=0
X2 A G OUT VSS sg13_lv_nmos ad=2p pd=9u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 A B OUT VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X4 A G OUT VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X5 A VSS cap_cmim l=8u w=8u
Cw0 A OUT 1.5e-15
.ends core
