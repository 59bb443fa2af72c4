* spice test: meas results with their trailing fields
* ---------------------------------------------------------------------------
* spice_meas.sp    triangle of 1 V over 200 ns
* ---------------------------------------------------------------------------

v1  a  0  pwl(0 0 100n 1 200n 0)
r1  a  0  1k

.control
tran 1n 200n
meas tran peak_v max v(a) from=0 to=200n
meas tran low_v min v(a) from=0 to=200n
meas tran swing_v pp v(a) from=0 to=200n
meas tran mean_v avg v(a) from=0 to=200n
meas tran area_vs integ v(a) from=0 to=200n
meas tran edge_s trig v(a) val=0.1 rise=1 targ v(a) val=0.9 rise=1
meas tran peak_at_s max_at v(a) from=0 to=200n
meas tran half_v find v(a) at=50n
meas tran quarter_s when v(a)=0.25 rise=1
.endc
.end
