#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# mismatch.tcl    baseline and supply current over mismatch samples
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] sizes.tcl]

set name    [lindex $argv 0]
set count   [lindex $argv 1]
set corners [consize::corners::read $shapercut::limits]
set corner  [consize::corners::find $corners $name]
set here    $shapercut::here
set values  {}
set currents {}

# one operating point a fixed seed
for {set seed 1} {$seed <= $count} {incr seed} {
    set deck [file join $here build mc_${name}_$seed.sp]
    set f [open $deck w]
    puts $f [shapercut::common $corner $sizes 1 $seed]
    puts $f [shapercut::source_line 0]
    puts $f {
.control
op
let idd_ua = -i(vdds)*1e6 - i(vddb)*1e6/64
print v(OUT) idd_ua
.endc
.end}
    close $f
    catch {exec ngspice -b $deck 2>@1} text
    regexp {v\(out\) = (\S+)} $text -> out
    regexp {idd_ua = (\S+)} $text -> idd
    lappend values $out
    lappend currents $idd
}

# mean and sigma
proc stats {list} {
    set n [llength $list]
    set mean [expr {[tcl::mathop::+ {*}$list] / $n}]
    set sum 0
    foreach v $list { set sum [expr {$sum + ($v - $mean)**2}] }
    list $mean [expr {sqrt($sum / ($n - 1))}] [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]
}
lassign [stats $values] mean sigma low high
puts [format "%-8s baseline_v mean = %.4f  sigma = %.4f  min = %.4f  max = %.4f" $name $mean $sigma $low $high]
lassign [stats $currents] mean sigma low high
puts [format "%-8s idd_ua     mean = %.3f  sigma = %.3f  max = %.3f" $name $mean $sigma $high]
