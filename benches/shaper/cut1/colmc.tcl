#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# colmc.tcl    baseline spread within one mismatched column
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] sizes.tcl]

set name    [lindex $argv 0]
set seed    [lindex $argv 1]
set corners [consize::corners::read $shapercut::limits]
set corner  [consize::corners::find $corners $name]
set here    $shapercut::here
set deck    [file join $here build colmc_${name}_$seed.sp]
set f [open $deck w]
puts $f [shapercut::common $corner $sizes 1 $seed 1]
puts $f [shapercut::source_line 0]
set names [list v(OUT)]
for {set k 1} {$k < $shapercut::columns} {incr k} { lappend names v(out$k) }
puts $f ".control\nop\nprint [join $names { }]\n.endc\n.end"
close $f
catch {exec ngspice -b $deck 2>@1} text
set values [regexp -all -inline {v\(out\d*\) = (\S+)} $text]
set list {}
foreach {match value} $values { lappend list $value }
set n [llength $list]
set mean [expr {[tcl::mathop::+ {*}$list] / $n}]
set sum 0
foreach v $list { set sum [expr {$sum + ($v - $mean)**2}] }
puts [format "%-8s seed %d  pixels %d  mean = %.4f  sigma_within_column = %.4f" \
    $name $seed $n $mean [expr {sqrt($sum / ($n - 1))}]]
