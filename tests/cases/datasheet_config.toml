include = "signoff/demo.limits.toml"

[[cell]]
name = "rf_core"
schematic = "circuits/rf_core.spice"
extracted = "build/extracted/rf_core_fingers.spice"

[[cell]]
name = "bias_gen"
schematic = "circuits/bias_gen.spice"

[[bench]]
name = "gain"
command = "python3 -m demo.gain"
cell = ["rf_core", "bias_gen"]

[[bench]]
name = "s11"
deck = "benches/rf.sp"

[[bench]]
name = "baseband"
deck = "benches/bb.sp"

[[bench]]
name = "model"
command = "python3 -m demo.model"
cell = ["rf_core", "bias_gen"]

[[spec]]
name = "ratio"
figure = "baseband.ratio"
min = 0.95
max = 1.05
about = "Ratio of two widths"

[[spec]]
name = "gain_mismatch_3sigma"
figure = "gain.gain_db"
min = 2.0
unit = "dB"
samples = 3
statistic = "3sigma"
corners = ["tt"]
about = "Conversion gain with mismatch, mean less 3 sigma"

[[spec]]
name = "s11_mismatch_3sigma"
figure = "s11.s11_db"
max = -7.0
unit = "dB"
samples = 3
statistic = "3sigma"
corners = ["tt"]
about = "Input reflection with mismatch, mean plus 3 sigma"
