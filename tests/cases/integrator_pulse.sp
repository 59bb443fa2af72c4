* integrator_pulse: ideal integrator for the measure tests. A 1 ns current pulse of qe electrons
* (edges 0.1 ns, as in benches/csa/pulse.sp) into an ideal capacitor cc at OUT, held at 0.8 V
* by 1e15 ohm (time constant 10 s: no discharge within the 420 ns run).
* Expected gain: 1/cc, 100 mV/fC at cc = 10 fF. The tests replace the {cc} value.
.param qe = 4000
.param cc = 10f
vbias BIAS 0 0.8
rbias BIAS OUT 1e15
cint OUT 0 {cc}
iq 0 OUT pwl(0 0 20n 0 20.1n {qe*1.602176634e-19/1n} 21n {qe*1.602176634e-19/1n} 21.1n 0)
