* bb_coupling placeholder

.subckt bb_coupling INP INN OUTP OUTN VCM WAKE VDD VSS
.ends bb_coupling
