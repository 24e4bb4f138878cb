# demo: corners and rows for the datasheet tests

kind = "models"
kit  = "sky130"

[models]
no_liberty = "test configuration"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.71
temp    = -20
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.89
temp    = 85
res     = "low"
cap     = "low"

[[spec]]
name   = "offset"
figure = "loop.offset_mv"
max    = 1.0
unit   = "mV"
at     = {mode = [0, 1]}
about  = "Output offset, both modes"

[[spec]]
name   = "margin"
figure = "loop.pm_deg"
min    = 60
unit   = "deg"
about  = "Phase margin"

[[spec]]
name    = "carry"
figure  = "weights.dnl_lsb"
max     = 0.5
unit    = "LSB"
samples = 3
about   = "Carry DNL, every seed"
