* Top level with the RF core

.subckt top VDD VSS RF
Xcore RF VBIAS VDD VSS rf_core
Xbias VBIAS VDD VSS bias_gen
.ends top
