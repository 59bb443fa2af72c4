#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# noise_all.tcl    added ENC at every corner, four runs at a time
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file normalize [info script]]] .. .. .. lib consize corners.tcl]
set names [lmap c [consize::corners::read [file join [file dirname [file normalize [info script]]] .. .. .. signoff shaper.limits.toml]] {dict get $c name}]
if {[llength $argv]} { set names $argv }

set pending $names
set running {}
while {[llength $pending] || [llength $running]} {
    while {[llength $pending] && [llength $running] < 4} {
        set name [lindex $pending 0]
        set pending [lrange $pending 1 end]
        lappend running [exec tclsh [file join $here noise.tcl] $name > [file join $here build noise_$name.out] 2>@1 &]
    }
    after 1000
    set running [lmap pid $running {expr {[catch {exec kill -0 $pid}] ? [continue] : $pid}}]
}
foreach name $names {
    set fh [open [file join $here build noise_$name.out]]; puts -nonewline [read $fh]; close $fh
}
