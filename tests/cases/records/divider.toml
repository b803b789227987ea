kind = "analog"
kit = "sky130"

[[cell]]
name = "load"
schematic = "tests/cases/records/load.spice"
layout = ""

[[bench]]
name = "divider"
deck = "tests/cases/records/divider.sp"

[[bench]]
name = "broken"
deck = "tests/cases/records/broken.sp"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.7
temp = -40

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.9
temp = -40
