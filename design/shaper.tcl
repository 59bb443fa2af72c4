# ---------------------------------------------------------------------------
# shaper.tcl    specification inputs of the CR-RC shaper
# ---------------------------------------------------------------------------
# SI units unless the name says otherwise

# the CSA's output as the benches reproduce it: a step of charge over
# csa_capacitance with the CSA's rise (10 to 90%), then a discharge ramp.
# The ramp is slower than the CSA's own discharge (about 0.4 nA). The peak
# sees it only from the end of the rise, the undershoot over the whole recovery.
csa_capacitance          10.3e-15
csa_output_resistance    252e3
csa_rise                 25e-9
discharge_current        0.25e-9
input_level              0.8

# output
shaper_baseline          1.35
load_capacitance         10e-15

# wiring of the layout from its R+C extraction (signoff run signoff/shaper.toml,
# netlists/shaper.spice): sum to IN (beside Cc), sum to OUT (beside Cfs), the rest of
# sum and of OUT to the supplies and bias lines
coupling_parasitic       7.2e-15
feedback_parasitic       3.8e-15
sum_parasitic            9.6e-15
output_parasitic         20.8e-15

# The extracted cell peaks later than the model with the wiring above: by 1.077 on the mean
# of the 15 corners, 1.061 to 1.095 (signoff run signoff/shaper.toml on c6f212c, 90.3 to
# 128.3 ns against 84.1 to 118.7 ns predicted), from the resistance of the long gates and
# the chains' inner capacitance, which the model does not hold. The prediction's peak time
# is scaled by it.
extraction_peak_ratio    1.077

# supply and column
supply                   1.8
column_pixels            64

# charge of the peak figures, and when the ramp's offset is read
charge_electrons         4000
offset_time              1.5e-6

# band of the noise integral
noise_low                100
noise_high               1e9

# limits of the rows and the margin the sizing keeps on each: the peak time
# and the project's peak gain window for the chain (1.32 to 1.66 V/V)
peak_min                 80e-9
peak_max                 120e-9
peak_margin              0.03
gain_min                 1.32
gain_max                 1.66
gain_margin              0.02
enc_limit                40
enc_margin               0.08
idd_limit                2e-6
idd_margin               0.075
saturation_margin        0.0

# MIM unit of the banks Cc, Cfs and CL
mim_side                 2e-6
