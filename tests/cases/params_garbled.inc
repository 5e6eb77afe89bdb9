* Stimulus with a value that is not a number

.param flo_test=3.96e9 ftone=1OOe6 prf=-30 code_untrimmed=8
