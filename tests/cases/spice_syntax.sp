* spice test: an instance of a model that is not there
* ---------------------------------------------------------------------------
* spice_syntax.sp    unknown subcircuit
* ---------------------------------------------------------------------------

v1  a  0  dc 1.8
x1  a  0  nokit_resistor

.control
op
.endc
.end
