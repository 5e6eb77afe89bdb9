* Bias generator

.subckt bias_gen EN T0 T1 T2 T3 VBIAS VCM VSF WAKE ENL VDD VSS

* enable buffer
XMEBP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMEBN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMELP ENL ENB VDD VDD sg13_lv_pmos w=4u l=0.13u
XMELN ENL ENB VSS VSS sg13_lv_nmos w=2u l=0.13u

* beta-multiplier core
* three 1u/1u units at about 3.4 uA each sit near gm/ID 15, so gm follows 1/RS
XMB1A VN VN VSS VSS sg13_lv_nmos w=1u l=1u
XMB1B VN VN VSS VSS sg13_lv_nmos w=1u l=1u
XMB1C VN VN VSS VSS sg13_lv_nmos w=1u l=1u
* K = 4 in repeated units
XMB2A VM2 VN VS VSS sg13_lv_nmos w=1u l=1u
XMB2B VM2 VN VS VSS sg13_lv_nmos w=1u l=1u
XMB2C VM2 VN VS VSS sg13_lv_nmos w=1u l=1u
XMB2D VM2 VN VS VSS sg13_lv_nmos w=1u l=1u
XMB2E VM2 VN VS VSS sg13_lv_nmos w=1u l=1u
XMB2F VM2 VN VS VSS sg13_lv_nmos w=1u l=1u
XMB2G VM2 VN VS VSS sg13_lv_nmos w=1u l=1u
XMB2H VM2 VN VS VSS sg13_lv_nmos w=1u l=1u
XMB2I VM2 VN VS VSS sg13_lv_nmos w=1u l=1u
XMB2J VM2 VN VS VSS sg13_lv_nmos w=1u l=1u
XMB2K VM2 VN VS VSS sg13_lv_nmos w=1u l=1u
XMB2L VM2 VN VS VSS sg13_lv_nmos w=1u l=1u
* rppd like the mixer load, so the gain gm RL tracks over process
XRS VS VSS VSS rppd w=1u l=28u b=0
* M2's drain sat on VP and followed VDD, and its DIBL cost 7 % of the current from 1.2 to
* 1.08 V; the cascode holds it near Y minus a gate-source voltage
XMCAS VP Y VM2 VSS sg13_lv_nmos w=2u l=2u
* PMOS mirror; its output sits at VN, so its drain-source voltage moves with VDD, and L=1
* (W=6 for gm/ID near 8) keeps its channel-length modulation small
XMPA VP VP VDD VDD sg13_lv_pmos w=6u l=1u
XMPB VN VP VDD VDD sg13_lv_pmos w=6u l=1u
XCVP VP VDD cap_cmim w=5u l=5u

* start-up
* SU rises while EN is high and VN is still low, and MST then pulls the mirror on
XMSUP SU ENB VDD VDD sg13_lv_pmos w=0.3u l=3u
XMSUN SU VN VSS VSS sg13_lv_nmos w=4u l=0.5u
XMSUD SU ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMST VP SU VSS VSS sg13_lv_nmos w=1u l=0.13u

* power-down clamps
XMOFFP VP ENL VDD VDD sg13_lv_pmos w=1u l=0.13u
XMOFFN VN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFFD VPD ENL VDD VDD sg13_lv_pmos w=1u l=0.13u
XMOFFB VBIAS ENB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMOFFC VCM ENB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMOFFS VSF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* CTAT reference
* MC1's gate-source voltage at the PTAT current falls 0.22 mV/K (0.353 V at -40 C, 0.325 V
* at 85 C, tt), and MC2 forces it across the rppd; the current adds to the PTAT one at VND,
* so that the transconductor's gm rather than its current holds over temperature
XMPP Y VP VDD VDD sg13_lv_pmos w=6u l=1u
XMC1 Y X VSS VSS sg13_lv_nmos w=4u l=1u
XRC X VSS VSS rppd w=0.5u l=70u b=0
XMC2 Z Y X VSS sg13_lv_nmos w=4u l=1u
XMPC2 Z Z VDD VDD sg13_lv_pmos w=6u l=1u
XMOFFZ Z ENL VDD VDD sg13_lv_pmos w=1u l=0.13u
XMOFFY Y ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* DAC reference
* five units carry the PTAT and CTAT parts, about 20 uA at tt
XMPR VND VP VDD VDD sg13_lv_pmos w=6u l=1u
XMPC3 VND Z VDD VDD sg13_lv_pmos w=6u l=1u
XMND0 VND VND VSS VSS sg13_lv_nmos w=1u l=1u
XMND1 VND VND VSS VSS sg13_lv_nmos w=1u l=1u
XMND2 VND VND VSS VSS sg13_lv_nmos w=1u l=1u
XMND3 VND VND VSS VSS sg13_lv_nmos w=1u l=1u
XMND4 VND VND VSS VSS sg13_lv_nmos w=1u l=1u
XMOFFND VND ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* DAC switch gates
* each gate swings from VSS to Y, so the switches also hold the unit drains near a fixed
* voltage and the units copy VND whatever VDD; the switches are 2u a unit, so that every
* unit drain sits at the same voltage
XMTI0P TB0 T0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMTI0N TB0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMTG0P G0 TB0 Y VDD sg13_lv_pmos w=0.5u l=0.13u
XMTG0N G0 TB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMTI1P TB1 T1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMTI1N TB1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMTG1P G1 TB1 Y VDD sg13_lv_pmos w=0.5u l=0.13u
XMTG1N G1 TB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMTI2P TB2 T2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMTI2N TB2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMTG2P G2 TB2 Y VDD sg13_lv_pmos w=0.5u l=0.13u
XMTG2N G2 TB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMTI3P TB3 T3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMTI3N TB3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMTG3P G3 TB3 Y VDD sg13_lv_pmos w=0.5u l=0.13u
XMTG3N G3 TB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* trim DAC, I0 = 7 units and bits of 1, 2, 4 and 8 units
* conversion gain goes as about I^0.8 at code 0 and I^0.6 at code 15, so Ilsb/I0 = 1/7
* keeps the first step under 1 dB and the span over 6.4 dB at every corner
* The bits need no gating by EN: with VND and Y clamped low every unit is off.
XMU00 DD0 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU01 DD0 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU02 DD0 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU03 DD0 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU04 DD0 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU05 DD0 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU06 DD0 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMS0 VPD Y DD0 VSS sg13_lv_nmos w=14u l=0.13u ng=7
XMU10 DD1 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMS1 VPD G0 DD1 VSS sg13_lv_nmos w=2u l=0.13u
XMU20 DD2 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU21 DD2 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMS2 VPD G1 DD2 VSS sg13_lv_nmos w=4u l=0.13u
XMU30 DD3 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU31 DD3 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU32 DD3 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU33 DD3 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMS3 VPD G2 DD3 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMU40 DD4 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU41 DD4 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU42 DD4 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU43 DD4 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU44 DD4 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU45 DD4 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU46 DD4 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMU47 DD4 VND VSS VSS sg13_lv_nmos w=1u l=1u
XMS4 VPD G3 DD4 VSS sg13_lv_nmos w=16u l=0.13u ng=4

* DAC output mirror
* two 6u/0.5u units carry 83 uA at code 15 (tt) with 0.49 V across them
XMPD1 VPD VPD VDD VDD sg13_lv_pmos w=6u l=0.5u
XMPD2 VPD VPD VDD VDD sg13_lv_pmos w=6u l=0.5u
XMPO1 RB0 VPD VDD VDD sg13_lv_pmos w=6u l=0.5u
XMPO2 RB0 VPD VDD VDD sg13_lv_pmos w=6u l=0.5u

* VBIAS replica
* one 4u finger of the 32u/8-finger transconductor, so 1:8 in current
* the main branch carries the same series switches as the boost branches
* 8u drops 0.12 V (tt); 2u dropped 0.25 V and squeezed the DAC mirror at 1.08 V
XMWS0 RB0 ENB VBIAS VDD sg13_lv_pmos w=8u l=0.13u ng=2
XMR0 RD0 VBIAS VSS VSS sg13_lv_nmos w=4u l=0.13u
XMRS0 VBIAS ENL RD0 VSS sg13_lv_nmos w=4u l=0.13u

* wake boost of VBIAS
* seven times the main branch in the same fingers, so VBIAS keeps its value at eight times the current
XMPW RB1 VPD VDD VDD sg13_lv_pmos w=84u l=0.5u ng=14
XMWS1 RB1 WAKEB VBIAS VDD sg13_lv_pmos w=56u l=0.13u ng=14
XMR1 RD1 VBIAS VSS VSS sg13_lv_nmos w=28u l=0.13u ng=7
XMRS1 VBIAS WAKE RD1 VSS sg13_lv_nmos w=28u l=0.13u ng=7

* VBIAS decoupling
* 2.4 pF is under 25 ohm at the lowest band edge
XCVB VBIAS VSS cap_cmim w=40u l=40u

* bias mirror for VSF and VCM
* kept off VP, because the VCM boost gates would slow the multiplier loop to tens of ns
XMN0 VPC VN VSS VSS sg13_lv_nmos w=1u l=1u
XMN1 VPC VN VSS VSS sg13_lv_nmos w=1u l=1u
XMN2 VPC VN VSS VSS sg13_lv_nmos w=1u l=1u
XMN3 VPC VN VSS VSS sg13_lv_nmos w=1u l=1u
XMN4 VPC VN VSS VSS sg13_lv_nmos w=1u l=1u
XMN5 VPC VN VSS VSS sg13_lv_nmos w=1u l=1u
XMN6 VPC VN VSS VSS sg13_lv_nmos w=1u l=1u
XMN7 VPC VN VSS VSS sg13_lv_nmos w=1u l=1u
XMPC0 VPC VPC VDD VDD sg13_lv_pmos w=2u l=0.2u
XMPC1 VPC VPC VDD VDD sg13_lv_pmos w=2u l=0.2u
XMOFFM VPC ENL VDD VDD sg13_lv_pmos w=1u l=0.13u

* VSF sink reference
* 35 uA into 3.5u at L=0.5 sets the 50u sink to 0.5 mA
XMPS0 VSF VPC VDD VDD sg13_lv_pmos w=2u l=0.2u
XMPS1 VSF VPC VDD VDD sg13_lv_pmos w=2u l=0.2u
XMSF VSF VSF VSS VSS sg13_lv_nmos w=3.5u l=0.5u

* VCM follower replica
* 35 uA into 2.6u is the follower's current density, and the resistor adds the sink's
* saturation voltage plus about 0.1 V. With 8 kohm the sink kept only 0.1 V at slow_cold
* and -15 dBm, so it is 14.6 kohm; the PMOS source runs out of headroom near VDD
XMPM0 VCM0 VPC VDD VDD sg13_lv_pmos w=2u l=0.2u
XMPM1 VCM0 VPC VDD VDD sg13_lv_pmos w=2u l=0.2u
* a 24th of the boost switch, so both branches lose the same drain voltage
XMWC0 VCM0 ENB VCM VDD sg13_lv_pmos w=1.33u l=0.13u
XMFC0 VCM VCM FC0 VSS sg13_lv_nmos w=2.6u l=0.13u
XRC0 FC0 FS0 VSS rppd w=1u l=55u b=0
XMCS0 FS0 ENL VSS VSS sg13_lv_nmos w=2u l=0.13u

* wake boost of VCM
* 24 times the replica, to recharge the four 2 pF coupling capacitors while WAKE is high
* a copy of VCM with its own replica at VC1, joined to VCM by one transmission gate, so that
* WAKE and WAKEB, which move a few hundred ps apart, part two nodes at one voltage
XMPCW VCM1 VPC VDD VDD sg13_lv_pmos w=96u l=0.2u ng=24
XMWC VCM1 ENB VC1 VDD sg13_lv_pmos w=32u l=0.13u ng=8
XMFC1 VC1 VC1 FC1 VSS sg13_lv_nmos w=62.4u l=0.13u ng=24
XRC1 FC1 FS1 VSS rppd w=24u l=55u b=0
XMCS1 FS1 WAKE VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12
* VCM sits near VDD, so the PMOS carries it; the small NMOS only offsets the PMOS charge
XMTCN VC1 WAKE VCM VSS sg13_lv_nmos w=24u l=0.13u ng=6
XMTCP VC1 WAKEB VCM VDD sg13_lv_pmos w=96u l=0.13u ng=24
XMOFFC1 VC1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* VCM and VSF decoupling
XCVC VCM VSS cap_cmim w=15u l=15u
XCVS VSF VSS cap_cmim w=10u l=10u

* wake timer
* 0.69 RC with 1 pF and 87 kohm of rppd gives about 60 ns; EN low empties the capacitor in a few ns
XMTP TR ENB VDD VDD sg13_lv_pmos w=1u l=0.13u
XRT TR TC VSS rppd w=0.5u l=165u b=0
XCT TC VSS cap_cmim w=26u l=26u
XMTD TC ENB VSS VSS sg13_lv_nmos w=2u l=0.13u

* WAKE drivers
XMW1P W1 TC VDD VDD sg13_lv_pmos w=2u l=0.13u
XMW1N W1 TC VSS VSS sg13_lv_nmos w=1u l=0.13u
XMW2P WAKEB W1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XMW2N WAKEB W1 VSS VSS sg13_lv_nmos w=4u l=0.13u
XMW3P WAKE WAKEB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XMW3N WAKE WAKEB VSS VSS sg13_lv_nmos w=4u l=0.13u

.ends bias_gen
