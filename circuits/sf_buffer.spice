* Baseband source followers

.subckt sf_buffer INP INN OUTP OUTN VSF VDD VSS

* followers
* gm/ID 13.5 at 8 uA/um and 0.48 mA, gm about 6.5 mS
XMFP VDD INP OUTP VSS sg13_lv_nmos w=60u l=0.13u ng=15
XMFN VDD INN OUTN VSS sg13_lv_nmos w=60u l=0.13u ng=15

* current sinks
* gm/ID 10 at L=0.5, saturated from about 0.15 V
XMKP OUTP VSF VSS VSS sg13_lv_nmos w=50u l=0.5u ng=10
XMKN OUTN VSF VSS VSS sg13_lv_nmos w=50u l=0.5u ng=10

.ends sf_buffer
