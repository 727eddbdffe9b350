# test case: locked rows of a small front end
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "an analog block"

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

[[spec]]
name = "gain"
figure = "chain.gain_db"
min = 35.5
max = 40.5
unit = "dB"
about = "Chopped gain"

[[spec]]
name = "noise"
figure = "noise.en_nv"
max = 60
unit = "nV/rtHz"
about = "Input noise at 10 Hz"

[[spec]]
name = "offset"
figure = "offset.vos_uv"
max = 25
unit = "uV"
samples = 4
about = "Input offset, mismatch"

[[spec]]
name = "shift"
figure = "offset.dvos_uv"
max = 30
unit = "uV"
samples = 4
about = "Offset shift, mismatch"

[[spec]]
name = "spread"
figure = "offset.vos_uv"
min = -25
max = 25
unit = "uV"
samples = 4
statistic = "3sigma"
about = "Input offset, mean and 3 sigma"

[[spec]]
name = "drift"
figure = "chain.f0_err_pct"
max = 2
unit = "%"
at = {temp = [0, 50]}
about = "Lock error at 0 and 50 C"

[[spec]]
name = "logic"
figure = "logic.errors"
max = 0
corners = ["tt"]
reason = "a digital bench on which no corner bears"
about = "Logic bench errors"

[[spec]]
name = "lost"
figure = "chain.lost"
max = 1
about = "A figure the bench never printed"

[[spec]]
name = "typ"
figure = "offset.vos_uv"
max = 5
unit = "uV"
corners = ["tt"]
stretch = true
about = "Input offset, no mismatch (stretch)"

[[spec]]
name = "ripple"
figure = "ripple.ripple_uv"
max = 5
unit = "uV"
corners = ["tt"]
stretch = true
about = "Shift with ripple on VDD (stretch)"
