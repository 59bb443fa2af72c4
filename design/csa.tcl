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
