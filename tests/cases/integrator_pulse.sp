* ideal integrator test deck
* ---------------------------------------------------------------------------
* integrator_pulse.sp    1 ns charge pulse into an ideal capacitor
* ---------------------------------------------------------------------------
.param qe = 4000
.param cc = 10f

* OUT is held at 0.8 V through 1e15 Ohm, a 10 s time constant, so that
* nothing discharges within the run.
vbias BIAS 0    0.8
rbias BIAS OUT  1e15
cint  OUT  0    {cc}

* charge pulse, edges 0.1 ns
iq    0    OUT  pwl(0 0 20n 0 20.1n {qe*1.602176634e-19/1n} 21n {qe*1.602176634e-19/1n} 21.1n 0)
