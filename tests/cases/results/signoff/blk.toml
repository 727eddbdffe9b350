# test case: the drawn block alone
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85

[library]
cells = ["blk"]
layout = "gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[bench]]
name = "sw"
deck = "benches/sw.sp"

[[spec]]
name = "ron"
figure = "sw.ron_kohm"
max = 2
unit = "kOhm"
about = "On-resistance of one path"
