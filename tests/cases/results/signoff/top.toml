# test case: a front end with one block drawn twice over
include = "signoff/top.limits.toml"

[library]
cells = ["blk", "pad", "ctl"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "blk"
layout = "gds/blk.gds"
extracted = "pex/blk.spice"

[[cell]]
name = "pad"
layout = "gds/pad.gds"

[[bench]]
name = "chain"
deck = "benches/chain.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "offset"
command = "tclsh benches/offset.tcl"
cell = ["blk", "pad", "ctl"]

[[bench]]
name = "ripple"
deck = "benches/ripple.sp"

[[bench]]
name = "logic"
command = "tclsh model/logic.tcl"
no_corners = "a digital bench"

[[spec]]
name = "power"
figure = "chain.p_uw"
max = 40
unit = "uW"
corners = ["tt"]
reason = "the power is stated at typical"
about = "Supply power"
