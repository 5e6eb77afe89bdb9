Input match of the whole macro

.include circuits/top.spice
Vdd vdd 0 1.2
Xdut vdd 0 rfpin
+ top
.end
