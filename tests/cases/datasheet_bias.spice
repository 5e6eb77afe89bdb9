* Bias generator of the datasheet tests

.subckt bias_gen EN T0 VBIAS VDD VSS
XM1 VBIAS VBIAS VSS VSS sg13_lv_nmos w=1u l=1u
.ends bias_gen
