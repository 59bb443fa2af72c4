#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl    pulse runs at one corner, peaks and INL
# ---------------------------------------------------------------------------

set here    [file dirname [file normalize [info script]]]
set corner  [lindex $argv 0]
set charges [lrange $argv 1 end]
if {$charges eq ""} { set charges {500 1000 2000 4000 8000 12000 16000 20000} }

set decks [exec tclsh [file join $here tran.tcl] $corner {*}$charges]

# three ngspice runs at a time, one each on cores 2 to 4
set pending $decks
set running {}
set free [expr {[info exists ::env(SHAPER_CORES)] ? $::env(SHAPER_CORES) : {2 3 4}}]
while {[llength $pending] || [dict size $running]} {
    while {[llength $pending] && [llength $free]} {
        set deck [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set core [lindex $free 0]
        set free [lrange $free 1 end]
        set log [file rootname $deck].log
        dict set running [exec taskset -c $core ngspice -b $deck > $log 2>@1 &] $core
    }
    after 200
    dict for {pid core} $running {
        if {[catch {exec kill -0 $pid}]} {
            dict unset running $pid
            lappend free $core
        }
    }
}

# figures of each charge
set peaks {}
foreach qe $charges {
    set log [file join $here build tran_${corner}_$qe.log]
    set f [open $log]; set text [read $f]; close $f
    set row [dict create qe $qe]
    foreach key {step_v amp_v peak_gain peak_ns undershoot_pct offset_v offset_e} {
        if {[regexp "\\m$key\\s+=\\s+(\\S+)" $text -> value]} { dict set row $key $value }
    }
    lappend peaks $row
    puts [format "%-8s %6d e-  step %7.4f V  peak %7.4f V  gain %6.3f  t %6.1f ns  under %6.2f %%  offset %8.2f e-" \
        $corner $qe [dict get $row step_v] [dict get $row amp_v] [dict get $row peak_gain] \
        [dict get $row peak_ns] [dict get $row undershoot_pct] [dict get $row offset_e]]
}

# least-squares line of peak against charge
if {[llength $peaks] > 2} {
    set n 0; set sx 0; set sy 0; set sxx 0; set sxy 0
    foreach row $peaks {
        set x [dict get $row qe]; set y [dict get $row amp_v]
        incr n
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]; set sxy [expr {$sxy + $x*$y}]
    }
    set slope [expr {($n*$sxy - $sx*$sy) / ($n*$sxx - $sx*$sx)}]
    set offset [expr {($sy - $slope*$sx) / $n}]
    set worst 0; set full 0
    foreach row $peaks {
        set y [dict get $row amp_v]
        set full [expr {max($full, $y)}]
        set worst [expr {max($worst, abs($y - $offset - $slope*[dict get $row qe]))}]
    }
    puts [format "%-8s inl_pct = %.3f" $corner [expr {100*$worst/$full}]]
}
