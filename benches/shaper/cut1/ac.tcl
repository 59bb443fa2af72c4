#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# ac.tcl    small-signal transfer of the shaper at one corner
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] sizes.tcl]

set name    [lindex $argv 0]
set corners [consize::corners::read $shapercut::limits]
set corner  [consize::corners::find $corners $name]
set deck    [file join $shapercut::here build ac_$name.sp]
set f [open $deck w]
puts $f [shapercut::common $corner $sizes]
puts $f "vsrc     src      0      dc 0.8 ac 1"
puts $f {
.control
ac dec 20 10k 100meg
let gain = mag(v(OUT))
meas ac gain_max max gain

wrdata build/ac_tt.txt gain vp(OUT)
meas ac g1meg find gain at=1e6
meas ac g100k find gain at=1e5
meas ac g10k find gain at=1e4
print gain_max
.endc
.end}
close $f
puts $deck
