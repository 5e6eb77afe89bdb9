* Baseband coupling

.subckt bb_coupling INP INN OUTP OUTN VCM WAKE VDD VSS

* wake inverter
XMIP WAKEB WAKE VDD VDD sg13_lv_pmos w=4u l=0.13u
XMIN WAKEB WAKE VSS VSS sg13_lv_nmos w=2u l=0.13u

* series capacitors
* 2 pF against the follower gate keeps the loss near 0.2 dB
XCP INP OUTP cap_cmim w=36.5u l=36.5u
XCN INN OUTN cap_cmim w=36.5u l=36.5u

* bias resistors
* 40 kohm with 2 pF puts the corner near 2 MHz, and at bcs and 85 C (0.65 times) it stays under 4 MHz
XRP OUTP VCM VSS rhigh w=0.5u l=14u b=0
XRN OUTN VCM VSS rhigh w=0.5u l=14u b=0

* wake switches
* PMOS carries VCM near VDD, NMOS holds the gates at VSS in power-down;
* at slow_cold VCM (0.77 V) leaves the PMOS little overdrive, and 4u took 60 ns to pull
* the gates up; with 16u they follow VCM within a few ns there (scratch startup run)
XMSPP OUTP WAKEB VCM VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMSPN OUTP WAKE VCM VSS sg13_lv_nmos w=4u l=0.13u
XMSNP OUTN WAKEB VCM VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMSNN OUTN WAKE VCM VSS sg13_lv_nmos w=4u l=0.13u

.ends bb_coupling
