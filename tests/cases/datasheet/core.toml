# ------------------------------------------------------------------------------
# core.toml  small drawn-core configuration for the datasheet tests
# ------------------------------------------------------------------------------
[library]
cells  = ["kb_core"]
layout = "build/kb_core.gds"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.62
temp    = 0

[[spec]]
name   = "core_settle"
figure = "settle.fast_settle_ns"
max    = 250
unit   = "ns"
