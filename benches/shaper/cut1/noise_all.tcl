#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# noise_all.tcl    added ENC at every corner, three runs at a time
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file normalize [info script]]] .. .. .. lib consize corners.tcl]
set names [lmap c [consize::corners::read [file join [file dirname [file normalize [info script]]] .. .. .. signoff shaper.limits.toml]] {dict get $c name}]
if {[llength $argv]} { set names $argv }

set pending $names
set running {}
set free [expr {[info exists ::env(SHAPER_CORES)] ? $::env(SHAPER_CORES) : {2 3 4}}]
while {[llength $pending] || [dict size $running]} {
    while {[llength $pending] && [llength $free]} {
        set name [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set core [lindex $free 0]
        set free [lrange $free 1 end]
        dict set running [exec taskset -c $core tclsh [file join $here noise.tcl] $name \
            > [file join $here build noise_$name.out] 2>@1 &] $core
    }
    after 1000
    dict for {pid core} $running {
        if {[catch {exec kill -0 $pid}]} {
            dict unset running $pid
            lappend free $core
        }
    }
}
foreach name $names {
    set fh [open [file join $here build noise_$name.out]]; puts -nonewline [read $fh]; close $fh
}
