#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# noise.tcl    added ENC of the shaper at one corner
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] sizes.tcl]

set name    [lindex $argv 0]
set mode    [expr {[llength $argv] > 1 ? [lindex $argv 1] : "column"}]
set corners [consize::corners::read $shapercut::limits]
set corner  [consize::corners::find $corners $name]
set here    $shapercut::here
set suffix  [expr {$mode eq "column" ? "" : "_$mode"}]
set deck    [file join $here build noise_$name$suffix.sp]
set f [open $deck w]
# Noise analysis does not run with KLU in ngspice 45, so this deck
# uses the sparse solver.
puts $f [string map {".options klu" ".options sparse"} \
    [shapercut::common $corner $sizes 0 1 [expr {$mode eq "column"}]]]

# The lumped bench puts the load of the 63 other pixels on each bias
# line as one capacitor (SHAPER_LINE_CAPS, line and farad pairs).
if {$mode eq "lumped"} {
    foreach {line value} $::env(SHAPER_LINE_CAPS) {
        puts $f [format "cline%-4s %-8s 0      %s" $line $line $value]
    }
}
puts $f "vsrc     src      0      dc 0.8 ac 1"
puts $f {
.control
noise v(OUT) vsrc dec 20 100 1g 1
setplot noise2
let onoise_v = onoise_total
print onoise_v
print all > DEVFILE
setplot noise1
let low = onoise_spectrum
.endc
.end}
close $f
set fh [open $deck]; set text [read $fh]; close $fh
set fh [open $deck w]
puts $fh [string map [list DEVFILE [file join $here build noise_dev_$name$suffix.txt]] $text]
close $fh

# output noise over the peak of one electron from the 4 ke- pulse run
set log [file join $here build noise_$name$suffix.log]
catch {exec ngspice -b $deck > $log 2>@1}
set fh [open $log]; set text [read $fh]; close $fh
regexp {onoise_v = (\S+)} $text -> noise
set fh [open [file join $here build tran_${name}_4000.log]]; set text [read $fh]; close $fh
regexp {amp_v = (\S+)} $text -> amp
puts [format "%-8s %-7s onoise_v = %.3e  enc_added_e = %.1f" $name $mode $noise [expr {$noise / ($amp / 4000.0)}]]
