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

# wiring of the layout at IN, from its R+C extraction: the net addition to Cf
# (the extracted gain at tt against the schematic's, 97.94 and 98.18 mV/fC)
# and the rest of IN (33.4 fF less the IN to OUT coupling)
feedback_parasitic       0.03e-15
input_parasitic          33.1e-15

# wiring of the layout at OUT to the supplies, from its R+C extraction (OUT
# to VSS 10.6 fF, to VDD 4.0 fF)
output_parasitic         14.6e-15

# limits of the rows and the margin the sizing keeps on each
enc_limit                120
rise_limit               40e-9
gain_min_mv_per_fc       80
gain_max_mv_per_fc       120
idd_limit                10e-6
enc_margin               0.15
rise_margin              0.10
gain_margin              0.03
idd_margin               0.05

# the closed-loop pole at least this many times slower than the folding
# node's, so that the step does not overshoot the gain (phase margin about
# 76 degrees at 4)
pole_ratio_min           4

# injection capacitor and the input row of the layout
injection_capacitance    4.0e-15
input_units_max          20
mim_row_max              20e-6

# rows of matched units with a dummy at each end: the feedback pair's row
# beside the load, tail and cascode, and each sink row beside the feedback
# mirror
pair_row_max             12e-6
sink_row_max             18e-6
