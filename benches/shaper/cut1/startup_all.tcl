#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# startup_all.tcl    bias start-up at every corner, two ramp times
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file normalize [info script]]] .. .. .. lib consize corners.tcl]
foreach corner [consize::corners::read [file join [file dirname [file normalize [info script]]] .. .. .. signoff shaper.limits.toml]] {
    foreach ramp {1e-6 10e-6} {
        puts [exec tclsh [file join $here startup.tcl] [dict get $corner name] $ramp]
    }
}
