#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# startup.tcl    bias start-up from a zero start with a supply ramp
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] sizes.tcl]

set name    [lindex $argv 0]
set ramp    [expr {[llength $argv] > 1 ? [lindex $argv 1] : 10e-6}]
set corners [consize::corners::read $shapercut::limits]
set corner  [consize::corners::find $corners $name]
set here    $shapercut::here
set deck    [file join $here build startup_$name.sp]
set wave    [file join $here build startup_$name.txt]
set follow  [expr {[llength $argv] > 2 ? [lindex $argv 2] : 400e-6}]
set stop    [expr {$ramp + $follow}]

# Both supplies ramp from 0 V and every node starts at 0 V (uic).
set text [shapercut::common $corner $sizes]
set text [string map [list \
    "vdds     vdds     0      \{vdd\}" "vdds     vdds     0      pwl(0 0 $ramp \{vdd\})" \
    "vddb     vddb     0      \{vdd\}" "vddb     vddb     0      pwl(0 0 $ramp \{vdd\})" \
    "vvbs     VBS      0      $shapercut::vbs" \
    "vvbs     VBS      0      pwl(0 0 $ramp $shapercut::vbs)"] $text]
set f [open $deck w]
puts $f $text
puts $f [shapercut::source_line 0]
puts $f "
.ic v(xbias.VBN)=0 v(xbias.VBP)=0 v(VGN)=0 v(VTN)=0 v(VSP)=0 v(VCN)=0 v(VCP)=0 v(xbias.su)=0
.ic v(OUT)=0 v(xshaper.sum)=0 v(INC)=0
.control
tran 50n $stop 0 200n uic
let core_a = v(xbias.r2)
wrdata $wave core_a v(OUT) v(VGN) v(xbias.su)
.endc
.end"
close $f
catch {exec ngspice -b $deck > [file rootname $deck].log 2>@1}

# settling of the core current: last time it lies 2% away from its final value
set fh [open $wave]; set rows [split [string trim [read $fh]] \n]; close $fh
set final [lindex [lindex $rows end] 1]
set out   [lindex [lindex $rows end] 3]
set settle $ramp
foreach row $rows {
    lassign $row t v
    if {abs($v - $final) > 0.02 * abs($final)} { set settle $t }
}
puts [format "%-8s ramp_us = %.1f  core_v = %.4f  settle_after_ramp_us = %.2f  out_v = %.4f" \
    $name [expr {$ramp * 1e6}] $final [expr {max(0, $settle - $ramp) * 1e6}] $out]
