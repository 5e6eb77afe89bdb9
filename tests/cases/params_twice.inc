* Stimulus that sets the LO twice

.param flo_test=3.96e9 ftone=100e6 prf=-30 code_untrimmed=8
.param flo_test=4.488e9
