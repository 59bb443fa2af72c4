# ---------------------------------------------------------------------------
# amp.toml    sign-off configuration of the datasheet tests
# ---------------------------------------------------------------------------
include = "signoff/amp.limits.toml"

[library]
cells = ["csa", "csa_bias"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.spice"

[[cell]]
name = "csa"
parasitics = "rc"

[spice]
options = "rshunt=1e12 reltol=1e-4"

[[bench]]
name = "pulse"
deck = "benches/amp/pulse.sp"

# ---- every corner of the sampled rows ------------------------------------------

[[spec]]
name = "gain_corners"
figure = "pulse.gain_mv_per_fc"
min = 80
max = 120
unit = "mV/fC"
about = "charge gain at every corner"
cell = "csa"

[[spec]]
name = "rise_corners"
figure = "pulse.rise_ns"
max = 40
unit = "ns"
about = "rise time at every corner"
cell = "csa"
