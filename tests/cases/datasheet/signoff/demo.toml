# demo: configuration of the datasheet tests

include = "signoff/demo.limits.toml"

[[bench]]
name    = "loop"
deck    = "loop.sp"

[[bench]]
name    = "weights"
command = "true"

[[bench]]
name       = "flow"
command    = "true"
no_corners = "test bench"

[[spec]]
name    = "slack"
figure  = "flow.slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "test row"
about   = "Worst setup slack"
