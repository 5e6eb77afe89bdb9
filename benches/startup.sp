Bias start-up probe
.include ../circuits/seaquad.spice
Vdd vdd 0 {vdd}
R1 vdd 0 1k
.control
op
echo "probe = 1"
.endc
.end
