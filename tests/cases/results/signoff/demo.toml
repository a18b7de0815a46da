# Results table test configuration
include = "signoff/demo.limits.toml"

[library]
cells = ["vco_core", "cap_bank"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "cap_bank"
layout = "build/layout/cap_bank.gds"

[[spec]]
name = "lock_count"
figure = "loop.cycles"
min = 24
max = 24
unit = "cycles"
about = "cycles between divided edges, ten cycles on transistors"

[[spec]]
name = "lock_corners"
figure = "loop.freq_error_ppm"
max = 100
unit = "ppm"
about = "frequency error after settling, behavioural oscillator and dividers"
