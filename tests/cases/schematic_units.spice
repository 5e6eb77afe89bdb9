* units drawn as instances

.subckt pair IN OUT VSS
XM1 OUT IN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM2 OUT IN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMB MID IN VSS VSS sg13_lv_nmos w=4u
+ l=0.13u
.ends pair

.subckt top A Y VSS
XP A Y VSS pair
XQ A NET VSS pair
.ends top
