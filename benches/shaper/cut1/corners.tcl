#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# corners.tcl    pulse figures and supply current at the 15 corners
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file normalize [info script]]] .. .. .. lib consize corners.tcl]
set corners [consize::corners::read [file join [file dirname [file normalize [info script]]] .. .. .. signoff shaper.limits.toml]]

foreach corner $corners {
    set name [dict get $corner name]
    exec tclsh [file join $here op.tcl] $name
    set log [file join $here build op_$name.log]
    catch {exec ngspice -b [file join $here build op_$name.sp] > $log 2>@1}
    set f [open $log]; set text [read $f]; close $f
    regexp {idd_ua = (\S+)} $text -> idd
    regexp {v\(out\) = (\S+)} $text -> out
    puts [format "%-8s idd_ua = %.3f  baseline_v = %.4f" $name $idd $out]
    puts [exec tclsh [file join $here run.tcl] $name]
}
