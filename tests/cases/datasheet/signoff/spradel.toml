include = "signoff/spradel.limits.toml"

[library]
cells = ["ota1", "integ1", "bias"]
schematic = "netlist/{cell}.spice"

[[cell]]
name = "ota1"
layout = "build/layout/ota1.gds"
extracted = "build/extracted/ota1.spice"

[[cell]]
name = "integ1"
layout = "build/layout/integ1.gds"
extracted = "build/extracted/integ1.spice"

[[bench]]
name = "ota1"
deck = "benches/ota1.sp"

[[bench]]
name = "ron"
deck = "benches/ron.sp"

[[spec]]
name = "switch_ron"
figure = "ron.ron_ohm"
max = 300
unit = "Ohm"
about = "Switch on-resistance"

[[spec]]
name = "threshold"
figure = "ron.threshold_mv"
min = 345
max = 375
unit = "mV"
about = "Comparator threshold"

[[spec]]
name = "ron_stretch"
figure = "ron.ron_ohm"
max = 100
unit = "Ohm"
stretch = true
about = "Switch on-resistance, stretch"
