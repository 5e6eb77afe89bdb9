# Limits of a small configuration for the datasheet tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 2.0
unit = "dB"
about = "Conversion gain"

[[spec]]
name = "gain_mismatch"
figure = "gain.gain_db"
min = 2.0
unit = "dB"
samples = 3
corners = ["tt"]
about = "Conversion gain with mismatch"

[[spec]]
name = "s11"
figure = "s11.s11_db"
max = -7.0
unit = "dB"
about = "Input reflection, worst |S11| of the bands"

[[spec]]
name = "s11_mismatch"
figure = "s11.s11_db"
max = -7.0
unit = "dB"
samples = 3
corners = ["tt"]
about = "Input reflection with mismatch"

[[spec]]
name = "trim_window"
figure = "gain.trim_db"
min = 4.25
max = 5.75
unit = "dB"
corners = ["tt"]
at = {temp = 27, vdd = 1.2}
about = "Gain after trim"

[[spec]]
name = "hp"
figure = "baseband.hp_mhz"
max = 4.125
unit = "MHz"
about = "High-pass corner"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
about = "Model against transistors"

[[spec]]
name = "iip3"
figure = "twotone.iip3_dbm"
min = -5.0
unit = "dBm"
stretch = true
about = "Input IP3"
