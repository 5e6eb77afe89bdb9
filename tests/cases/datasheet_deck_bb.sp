Baseband without the RF core

.include circuits/bias_gen.spice
Xbias en t0 vbias vdd 0 bias_gen
Rload out 0 10k
.end
