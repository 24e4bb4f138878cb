# Hand-written rows for the crossing results tests
name = "crossings"

[[spec]]
name   = "phase_margin"
figure = "loop.dm_pm_deg"
min    = 60
unit   = "deg"

[[spec]]
name   = "cmfb_stability"
figure = "loop.cm_pm_deg"
min    = 45
unit   = "deg"

[[spec]]
name   = "noise"
figure = "noise.vn_uvrms"
max    = 500
unit   = "uV"
