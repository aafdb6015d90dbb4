# Small modulator limits
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "ota1_gain"
figure = "ota1.dc_gain_db"
min = 60
unit = "dB"
about = "OTA1 DC gain (extracted)"

[[spec]]
name = "sndr_peak"
figure = "model.sndr_peak_db"
min = 68
unit = "dB"
about = "Peak SNDR (model)"
