# Typed-in limits of the results table's test configuration
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "range_low"
figure = "blocks.fmin_ghz"
max = 2.34
unit = "GHz"
about = "lowest frequency of the lowest band (transistors, extracted bank once drawn)"

[[spec]]
name = "range_high"
figure = "blocks.fmax_ghz"
min = 2.46
unit = "GHz"
about = "highest frequency of the highest band (transistors)"

[[spec]]
name = "swing"
figure = "blocks.swing_v"
min = 0.45
max = 0.55
unit = "V"
about = "tank swing after calibration (transistors)"

[[spec]]
name = "bandwidth"
figure = "blocks.bw_mhz"
min = 0.7
max = 1.4
unit = "MHz"
about = "closed-loop bandwidth (model)"

[[spec]]
name = "jitter"
figure = "blocks.jitter_ps"
max = 2.5
unit = "ps"
corners = ["ss"]
reason = "slow corner only"
about = "rms jitter (model estimate)"

[[spec]]
name = "ref_spur"
figure = "pump.spur_dbc"
max = -40
unit = "dBc"
corners = ["ss"]
samples = 2
reason = "slow corner only"
about = "reference spur (pump bench with oscillator gain)"

[[spec]]
name = "ref_spur_stretch"
figure = "pump.spur_dbc"
max = -45
unit = "dBc"
corners = ["ss"]
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "RTL"

[[spec]]
name = "slack_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "one run"
