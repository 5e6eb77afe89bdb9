* Tester stimulus

* production test point
.param flo_test=3.96e9 ftone=100e6 prf=-30 code_untrimmed=8

* RF open-circuit amplitude for prf dBm available from 50 ohm
.param arf='2*sqrt(2*50*1e-3*pwr(10, prf/10))'
