* RC step test deck
* ---------------------------------------------------------------------------
* rc_step.sp    voltage step through an ideal RC
* ---------------------------------------------------------------------------
.param rr = 100k
.param cc = 200f
.param dv = 0.064

* step of dv from 0.8 V at 20 ns
vstep IN  0    pwl(0 0.8 20n 0.8 20.001n {0.8+dv})
rstep IN  OUT  {rr}
cstep OUT 0    {cc}
