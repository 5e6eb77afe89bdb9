* sf_buffer placeholder

.subckt sf_buffer INP INN OUTP OUTN VSF VDD VSS
.ends sf_buffer
