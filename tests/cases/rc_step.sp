* rc_step: ideal RC step for the measure tests. OUT follows a 64 mV step from 0.8 V at 20 ns
* through R into C; tau = R*C = 100k * 200f = 20 ns, so the 10-90% rise is ln(9)*tau = 43.94 ns.
* The tests replace the {rr} and {cc} values and the step height {dv}.
.param rr = 100k
.param cc = 200f
.param dv = 0.064
vstep IN 0 pwl(0 0.8 20n 0.8 20.001n {0.8+dv})
rstep IN OUT {rr}
cstep OUT 0 {cc}
