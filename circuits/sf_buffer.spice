* Baseband source followers

.subckt sf_buffer INP INN OUTP OUTN VSF VDD VSS

* followers
* gm/ID 12 at L=0.13 reads 12.9 uA/um, so 40u at 0.5 mA gives about 6 mS before body effect
XMFP VDD INP OUTP VSS sg13_lv_nmos w=40u l=0.13u ng=10
XMFN VDD INN OUTN VSS sg13_lv_nmos w=40u l=0.13u ng=10

* current sinks
* gm/ID 10 at L=0.5 reads 10 uA/um; a saturation voltage near 0.15 V leaves room for the swing
XMKP OUTP VSF VSS VSS sg13_lv_nmos w=50u l=0.5u ng=10
XMKN OUTN VSF VSS VSS sg13_lv_nmos w=50u l=0.5u ng=10

.ends sf_buffer
