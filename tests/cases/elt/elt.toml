# One enclosed-gate unit of each size, for extraction on their own
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -40

[library]
cells = ["elt_pair_unit", "elt_tail_unit"]
layout = "build/gds/{cell}.gds"
schematic = "tests/cases/elt/{cell}.spice"
