* Baseband source followers

.subckt sf_buffer INP INN OUTP OUTN VSF VDD VSS

* followers
* 60u at 0.48 mA reads gm/ID 13.5 (8 uA/um), so gm is about 6.5 mS before body effect; the
* lower density takes 20 mV off the gate-source voltage at slow_cold, which VCM needs
XMFP VDD INP OUTP VSS sg13_lv_nmos w=60u l=0.13u ng=15
XMFN VDD INN OUTN VSS sg13_lv_nmos w=60u l=0.13u ng=15

* current sinks
* gm/ID 10 at L=0.5 reads 10 uA/um; a saturation voltage near 0.15 V leaves room for the swing
XMKP OUTP VSF VSS VSS sg13_lv_nmos w=50u l=0.5u ng=10
XMKN OUTN VSF VSS VSS sg13_lv_nmos w=50u l=0.5u ng=10

.ends sf_buffer
