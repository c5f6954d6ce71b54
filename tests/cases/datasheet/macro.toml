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

[[spec]]
name   = "wake_fast"
figure = "disturb.wake_fast_ns"
max    = 250
unit   = "ns"
at     = {vin = [0.8, 1.0, 1.2]}

[[spec]]
name   = "kick_down_fast"
figure = "disturb.kick_down_fast_ns"
max    = 250
unit   = "ns"
at     = {vin = [0.8, 1.0, 1.2]}

[[spec]]
name   = "kick_up_fast"
figure = "disturb.kick_up_fast_ns"
max    = 250
unit   = "ns"
at     = {vin = [0.8, 1.0, 1.2]}

[[spec]]
name    = "wake_fast_mismatch"
figure  = "disturb.wake_fast_ns"
max     = 250
unit    = "ns"
samples = 3
corners = ["slow"]
at      = {vin = 1.0}

[[spec]]
name   = "vin_kick_settle"
figure = "settle.vin_kick_mv"
max    = 50
unit   = "mV"

[[spec]]
name   = "vin_kick_disturb"
figure = "disturb.vin_kick_mv"
max    = 50
unit   = "mV"
at     = {vin = [0.8, 1.0, 1.2]}

[[spec]]
name   = "rest_tail_ratio"
figure = "iq.rest_tail_ratio"
max    = 1.2

[[spec]]
name    = "rest_tail_ratio_mismatch"
figure  = "iq.rest_tail_ratio"
max     = 1.2
samples = 3
corners = ["tt", "slow"]

[[spec]]
name    = "tail_vssl"
figure  = "iq.itail_ua"
min     = 3.8
max     = 4.2
unit    = "uA"
corners = ["tt"]
at      = {vssl = [-0.02, 0.02]}

[[spec]]
name    = "settle_vssl"
figure  = "settle.fast_settle_ns"
max     = 250
unit    = "ns"
corners = ["slow"]
at      = {vssl = [-0.02, 0.02]}

[[spec]]
name   = "step_charge"
figure = "settle.fast_charge_pc"
max    = 5
unit   = "pC"

[[spec]]
name   = "mode_charge_ratio"
figure = "settle.mode_charge_ratio"
max    = 0.7

[[spec]]
name    = "mode_peak_ratio_mismatch"
figure  = "settle.mode_peak_ratio"
min     = 3
samples = 3
