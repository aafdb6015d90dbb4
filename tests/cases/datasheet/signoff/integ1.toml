kind = "analog"
kit = "sky130"

[library]
cells = ["ota1", "integ1"]
schematic = "netlist/{cell}.spice"
layout = ""

[[cell]]
name = "ota1"
layout = "build/layout/ota1.gds"
extracted = "build/extracted/ota1.spice"

[[bench]]
name = "ota1"
deck = "benches/ota1_drawn.sp"

[[spec]]
name = "ota1_gain_drawn"
figure = "ota1.dc_gain_db"
min = 60
unit = "dB"
about = "OTA1 DC gain, drawn"
