* spice test: a divider with one result line
* ---------------------------------------------------------------------------
* spice_rc.sp    divider operating point
* ---------------------------------------------------------------------------

v1  a  0  dc 1.8
r1  a  b  1k
r2  b  0  2k

.control
op
let vb_V = v(b)
print vb_V
.endc
.end
