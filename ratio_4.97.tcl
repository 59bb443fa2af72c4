# ---------------------------------------------------------------------------
# csa.tcl    specification inputs of the csa
# ---------------------------------------------------------------------------
# SI units unless the name says otherwise

# detector and load
detector_capacitance     200e-15
load_capacitance         20e-15
polarity                 electrons

# shaping, charge and gain
shaping_time             100e-9
rise_charge_electrons    4000
charge_gain_mv_per_fc    100

# supply and current
supply                   1.8
supply_low               1.71
current_budget           10e-6
column_pixels            64

# periphery DAC levels
baseline_level           0.8
injection_level          0.9

# reference currents
reference_current        1.10e-6
reference_tolerance      0.05
feedback_current         0.5e-9

# saturation margin kept on every device
saturation_margin        0.05

# wiring of the layout at IN, from its extraction: the IN to OUT coupling
# (added to Cf) and the rest of IN
feedback_parasitic       0.5e-15
input_parasitic          29e-15

# limits of the rows and the margin the sizing keeps on each
enc_limit                120
rise_limit               40e-9
gain_min_mv_per_fc       80
gain_max_mv_per_fc       120
idd_limit                10e-6
enc_margin               0.15
rise_margin              0.25
gain_margin              0.03
idd_margin               0.05

# the closed-loop pole at least this many times slower than the folding
# node's, so that the step does not overshoot the gain (phase margin about
# 76 degrees at 4)
pole_ratio_min           4.97

# injection capacitor and the input row of the layout
injection_capacitance    4.0e-15
input_units_max          20
mim_row_max              20e-6
