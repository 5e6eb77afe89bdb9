* Stimulus with known values

.param flo_test=3.96e9 ftone=100e6 prf=-30 code_untrimmed=8
.param arf='2*sqrt(2*50*1e-3*pwr(10, prf/10))'
