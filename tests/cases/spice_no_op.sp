* spice test: a node with no operating point
* ---------------------------------------------------------------------------
* spice_no_op.sp    no solution: a bounded sink against a larger source
* ---------------------------------------------------------------------------

* The sink saturates at 1 mA while 2 mA is forced in, so Newton, gmin stepping
* and source stepping all fail; ngspice then reports a false root near 1e9 V.
i1  0  x  dc 2m
b1  x  0  i = 1m * tanh(v(x))

.control
op
let vx_V = v(x)
print vx_V
.endc
.end
