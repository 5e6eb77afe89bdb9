* bias_gen placeholder

.subckt bias_gen EN T0 T1 T2 T3 VBIAS VCM VSF WAKE ENL VDD VSS
.ends bias_gen
