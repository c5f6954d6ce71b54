# ------------------------------------------------------------------------------
# macro.toml  small configuration for the datasheet generator's tests
# ------------------------------------------------------------------------------
[library]
cells = ["kb_ref", "kb_core"]

[[cell]]
name   = "kb_core"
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
name   = "settle_rise"
figure = "settle.fast_rise_ns"
max    = 250
unit   = "ns"

[[spec]]
name    = "lp_rise"
figure  = "settle.lp_rise_ns"
stretch = true
unit    = "ns"

[[spec]]
name   = "iref_trim"
figure = "trim.iref_err_pct"
min    = -3
max    = 3
unit   = "%"
at     = {temp = 27, vdd = [1.62, 1.8]}

[[spec]]
name   = "startup"
figure = "startup.t_start_us"
max    = 20
unit   = "us"
at     = {tramp = ["1u", "1m"]}

[[spec]]
name    = "iq_total"
figure  = "iq.iq_ua"
max     = 50
unit    = "uA"
corners = ["tt"]
at      = {vin = [0.8, 1.2]}

[[spec]]
name    = "settle_fall_mismatch"
figure  = "settle.fast_fall_ns"
max     = 250
unit    = "ns"
samples = 3
corners = ["tt", "slow"]

[[spec]]
name    = "iref_trim_mismatch"
figure  = "trim.iref_err_pct"
min     = -3
max     = 3
unit    = "%"
samples = 3
at      = {temp = 27}

[[spec]]
name      = "offset_3sigma"
figure    = "offset.vos_mv"
min       = -15
max       = 15
unit      = "mV"
samples   = 4
statistic = "3sigma"
stretch   = true

[[spec]]
name    = "core_area"
figure  = "kb_core.area_um2"
stretch = true
unit    = "um2"

[[spec]]
name    = "model_settle"
figure  = "model.settle_err_pct"
max     = 15
unit    = "%"
corners = ["tt"]
