* Bias generator

.subckt bias_gen EN T0 T1 T2 T3 VBIAS VCM VSF WAKE ENL VDD VSS

* enable buffer
XMEBP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMEBN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMELP ENL ENB VDD VDD sg13_lv_pmos w=4u l=0.13u
XMELN ENL ENB VSS VSS sg13_lv_nmos w=2u l=0.13u

* beta-multiplier core
* Units that always conduct together are one instance of 1u/1u fingers. The kit scales
* each instance's mismatch by its whole gate area, so the group's spread is that of the
* separate units, and the simulator evaluates one device instead of several.
* three 1u/1u fingers at about 3.4 uA each sit near gm/ID 15, so gm follows 1/RS
XMB1 VN VN VSS VSS sg13_lv_nmos w=3u l=1u ng=3
* K = 4 in the same fingers
XMB2 VM2 VN VS VSS sg13_lv_nmos w=12u l=1u ng=12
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
* ten 1u/1u fingers carry the PTAT and CTAT parts, about 40 uA at tt
* VND also feeds the VSF and VCM mirrors and the VCM boost, about 80 um2 of gate, so it
* carries twice the current it needed for the DAC alone; at 20 uA VCM started 15 ns
* after EN at slow_cold
XMPR VND VP VDD VDD sg13_lv_pmos w=12u l=1u ng=2
XMPC3 VND Z VDD VDD sg13_lv_pmos w=12u l=1u ng=2
XMND VND VND VSS VSS sg13_lv_nmos w=10u l=1u ng=10
XMOFFND VND ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* DAC switch gates
* each gate swings from VSS to Y, so the switches also hold the unit drains near a fixed
* voltage and the units copy VND whatever VDD; the switches are 4u a unit, so that every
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

* trim DAC, I0 = 15 fingers and bits of 2, 4, 8 and 16 fingers
* conversion gain goes as about I^0.8 at code 0 and I^0.6 at code 15; on the drawn core the
* drain nodes also cost gain at code 0, where the switches' 1/gm is highest, so
* Ilsb/I0 = 2/15 keeps the first step under 1 dB and the span over 6.4 dB at every corner
* The bits need no gating by EN: with VND and Y clamped low every unit is off.
* each bit's units share one drain and switch, so each bit is one instance of unit fingers
* A unit is two of the reference's 1u/1u fingers, so the replica can be two fingers wide;
* with one 1u unit and one 4u replica finger the first step spread to 1.2 dB in 20 samples.
* 2u fingers carried 8 % more than twice a 1u finger and moved the untrimmed gain 0.3 dB.
XMU0 DD0 VND VSS VSS sg13_lv_nmos w=15u l=1u ng=15
XMS0 VPD Y DD0 VSS sg13_lv_nmos w=30u l=0.13u ng=15
XMU1 DD1 VND VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMS1 VPD G0 DD1 VSS sg13_lv_nmos w=4u l=0.13u
XMU2 DD2 VND VSS VSS sg13_lv_nmos w=4u l=1u ng=4
XMS2 VPD G1 DD2 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMU3 DD3 VND VSS VSS sg13_lv_nmos w=8u l=1u ng=8
XMS3 VPD G2 DD3 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMU4 DD4 VND VSS VSS sg13_lv_nmos w=16u l=1u ng=16
XMS4 VPD G3 DD4 VSS sg13_lv_nmos w=32u l=0.13u ng=8

* DAC output mirror
* four 6u/0.5u fingers carry 166 uA at code 15 (tt) with 0.49 V across them
XMPD VPD VPD VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4
XMPO RB0 VPD VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4

* VBIAS replica
* two 4u fingers of the 32u/8-finger transconductor, so 1:4 in current
* the main branch carries the same series switches as the boost branches
* 16u drops 0.12 V (tt); a quarter of that dropped 0.25 V and squeezed the DAC mirror at 1.08 V
XMWS0 RB0 ENB VBIAS VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMR0 RD0 VBIAS VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMRS0 VBIAS ENL RD0 VSS sg13_lv_nmos w=8u l=0.13u ng=2

* wake boost of VBIAS
* three and a half times the main branch in the same fingers, so VBIAS keeps its value at 4.5
* times the current
XMPW RB1 VPD VDD VDD sg13_lv_pmos w=84u l=0.5u ng=14
XMWS1 RB1 WAKEB VBIAS VDD sg13_lv_pmos w=56u l=0.13u ng=14
XMR1 RD1 VBIAS VSS VSS sg13_lv_nmos w=28u l=0.13u ng=7
XMRS1 VBIAS WAKE RD1 VSS sg13_lv_nmos w=28u l=0.13u ng=7

* VBIAS decoupling
* 2.4 pF is under 25 ohm at the lowest band edge
XCVB VBIAS VSS cap_cmim w=40u l=40u

* bias mirror for VSF and VCM
* kept off VP, because the VCM boost gates would slow the multiplier loop to tens of ns
* fed from the DAC reference, whose CTAT part halves the spread that the multiplier's own
* mismatch puts on the replica current and VCM
XMN VPC VND VSS VSS sg13_lv_nmos w=8u l=1u ng=8
* 8u/0.5u fingers at about 11 uA sit near gm/ID 13, long enough for a 2 % mirror and with
* saturation under 0.15 V, which the VCM source needs at 1.08 V
XMPC VPC VPC VDD VDD sg13_lv_pmos w=24u l=0.5u ng=3
XMOFFM VPC ENL VDD VDD sg13_lv_pmos w=1u l=0.13u

* VSF sink reference
* 32 uA into 4.2u at L=0.5 sets the 50u sink to 0.48 mA at tt; 3.5u gave 0.56 mA, because
* the 0.5 um mirror passes more current to VSF than the shorter one did
XMPS VSF VPC VDD VDD sg13_lv_pmos w=24u l=0.5u ng=3
XMSF VSF VSF VSS VSS sg13_lv_nmos w=4.2u l=0.5u

* VCM replica
* VCM is a follower's gate-source voltage, a resistor drop and a sink's drain voltage, each
* made by a copy of the part it stands for: 64 uA into 7.8u is the follower's current
* density, and a sink at VSF twice the replica current's width sits just below saturation
* 48u keeps the source saturated with 0.13 V across it at slow_cold, where VCM is 0.95 V
XMPM VCM VPC VDD VDD sg13_lv_pmos w=48u l=0.5u ng=6
XMFC0 VCM VCM FC0 VSS sg13_lv_nmos w=7.8u l=0.13u ng=3
XRC0 FC0 FS0 VSS rppd w=2u l=37.5u b=0
XMCS0 FS0 ENL FK0 VSS sg13_lv_nmos w=4u l=0.13u
XMKC0 FK0 VSF VSS VSS sg13_lv_nmos w=12u l=0.5u ng=2

* wake boost of VCM
* twelve times the replica, to recharge the four 2 pF coupling capacitors while WAKE is high
* a copy of VCM with its own replica at VC1, joined to VCM by one transmission gate, so that
* WAKE and WAKEB, which move a few hundred ps apart, part two nodes at one voltage
* Its source has a mirror of its own, because 384u on VPC slowed VSF and VCM past 40 ns. The
* mirror keeps the main one's L and density, so both lose the same current to their drain
* voltage; at L=0.2 the copy sat 50 mV under VCM.
XMNW VPW VND VSS VSS sg13_lv_nmos w=24u l=1u ng=24
XMPWD VPW VPW VDD VDD sg13_lv_pmos w=72u l=0.5u ng=9
XMOFFW VPW ENL VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPCW VC1 VPW VDD VDD sg13_lv_pmos w=576u l=0.5u ng=72
XMFC1 VC1 VC1 FC1 VSS sg13_lv_nmos w=93.6u l=0.13u ng=36
XRC1 FC1 FS1 VSS rppd w=24u l=37.5u b=0
XMCS1 FS1 WAKE FK1 VSS sg13_lv_nmos w=48u l=0.13u ng=12
XMKC1 FK1 VSF VSS VSS sg13_lv_nmos w=144u l=0.5u ng=24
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
