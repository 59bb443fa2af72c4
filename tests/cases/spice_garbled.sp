* spice test: a result line that is not a number
* ---------------------------------------------------------------------------
* spice_garbled.sp    result line that does not parse
* ---------------------------------------------------------------------------

v1  a  0  dc 1.8
r1  a  0  1k

.control
op
echo "gain_dB = 1.2.3"
.endc
.end
