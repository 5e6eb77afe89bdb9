Seaquad DSB noise figure, an estimate from .noise

* noise is taken at the operating point with the LO stopped
* ngspice has no periodic noise analysis and its devices are silent in transient
.param code=8 flo=3.96e9 frf=4.06e9 prf=-30
.param arf='2*sqrt(2*50*1e-3*pwr(10, prf/10))'
.include circuits/seaquad.spice
.include benches/board.inc
Vrf rfs 0 dc 0 ac 1 sin(0 {arf} {frf})
Ven ens 0 {vdd}

.control
* output noise density at the baseband tone
noise v(bbip,bbin) Vrf lin 1 100meg 100meg
setplot noise1
wrdata noise.txt onoise_spectrum

* conversion gain of the same deck
setplot const
save v(bbip) v(bbin)
tran 2p 30n 0 10p
let vi = v(bbip)-v(bbin)
wrdata gain.txt vi vi
.endc
.end
