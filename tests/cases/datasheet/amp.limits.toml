# Specification of the datasheet tests (cell csa on the made-up kit nokit).

kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27

# ---- binding rows -------------------------------------------------------------

[[spec]]
name = "gain"
figure = "pulse.gain_mv_per_fc"
min = 80
max = 120
unit = "mV/fC"
about = "charge gain, # not a comment"
cell = "csa"
samples = 3

[[spec]]
name = "inl"
figure = "inl.inl_pct"
max = 1.0
unit = "% of full scale"
about = "integral non-linearity"
cell = "csa"

[[spec]]
name = "rise"
figure = "pulse.rise_ns"
max = 40
unit = "ns"
about = "10 to 90% rise time"
cell = "csa"
samples = 3

[[spec]]
name = "width"
figure = "csa.width_um"
max = 40
unit = "um"
about = "cell width"

[[spec]]
name = "height"
figure = "csa.height_um"
max = 40
unit = "um"
about = "cell height"

[[spec]]
name = "va_gain"
figure = "va.gain_err_pct"
max = 10
unit = "%"
about = "model gain against the transistor bench"
cell = "csa"
corners = ["tt"]
reason = "the model is fitted at tt"

# ---- stretch rows -------------------------------------------------------------

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 40
unit = "dB"
about = "supply rejection at 1 MHz"
cell = "csa"
stretch = true

[[spec]]
name = "baseline_spread"
figure = "op.baseline_v"
max = 0.005
unit = "V"
about = "sigma of the output baseline"
cell = "csa"
samples = 3
statistic = "sigma"
stretch = true
