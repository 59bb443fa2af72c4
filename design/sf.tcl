# ---------------------------------------------------------------------------
# sf.tcl    specification inputs of the source-follower buffer
# ---------------------------------------------------------------------------
# SI units unless the name says otherwise

# pixel node and column line
pixel_capacitance        100e-15
column_capacitance       200e-15

# supply and reset level
supply                   1.8
reset_level              0.8

# reset device held in saturation by the bench's current sink
reset_current            0.5e-6
reset_vsd                0.4

# follower bias from the column periphery
follower_current         0.25e-6

# step on the reset device's source, gate and well
step                     0.05

# time constants aimed at (the LePix fit of 5.6: about 200 and 38 ns)
tau1_target              200e-9
tau2_target              38e-9

# least follower gain at every corner
follower_gain_min        0.75

# time constants closer than this fraction use the equal-tau form
equal_tau_fraction       1e-3
