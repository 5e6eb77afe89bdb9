Seaquad input match, LO at each band centre, three tones a band

* tones at -240, +100 and +240 MHz from the LO, off the LO leakage
* The post's 20 ns Hann window puts its first null at 100 MHz, on the LO leakage next to
* the +100 MHz tone. It opens at 5 ns, once the match has rung down: windows from 5 to
* 10 ns read the same S11 within 0.05 dB (design notes).
.include benches/stimulus.inc
.param code=code_untrimmed flo=3.432e9
.include circuits/seaquad.spice
.include benches/board.inc
Vrf1 rfs rf1 dc 0 sin(0 {arf} {flo-240e6})
Vrf2 rf1 rf2 dc 0 sin(0 {arf} {flo+ftone})
Vrf3 rf2 0 dc 0 sin(0 {arf} {flo+240e6})
Ven ens 0 {vdd}

.control
save v(rfp) v(rfs)
tran 2p 25n 0 8p
let coil_nh = @lcoil[inductance] * 1e9
let coil_ohm = @rcoil[resistance]
let pin_ff = @cpin[capacitance] * 1e15
echo "s11: coil $&coil_nh nH with $&coil_ohm ohm, $&pin_ff fF at the pin"
wrdata s11_band0.txt v(rfp) v(rfs)

* middle band
alterparam flo=3.96e9
reset
save v(rfp) v(rfs)
tran 2p 25n 0 7p
wrdata s11_band1.txt v(rfp) v(rfs)

* high band
alterparam flo=4.488e9
reset
save v(rfp) v(rfs)
tran 2p 25n 0 6p
wrdata s11_band2.txt v(rfp) v(rfs)
.endc
.end
