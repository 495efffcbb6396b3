kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["p12", "n4"]
schematic = "tests/cases/merge/fingers.sp"
layout = "build/merge_cases/{cell}.gds"
parasitics = "c"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = -40
