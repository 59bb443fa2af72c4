#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# op.tcl    operating point deck of the shaper
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] sizes.tcl]

set name    [lindex $argv 0]
set corners [consize::corners::read $shapercut::limits]
set corner  [consize::corners::find $corners $name]
set deck    [file join $shapercut::here build op_$name.sp]
file mkdir [file dirname $deck]
set f [open $deck w]
puts $f [shapercut::common $corner $sizes]
puts $f [shapercut::source_line 0]
puts $f {
.control
op
show all
print v(OUT) v(INC) v(xshaper.sum) v(xshaper.a1) v(xshaper.a3) v(xshaper.ts)
print v(xbias.VBN) v(xbias.VBP) v(VGN) v(VTN) v(VSP) v(VCN) v(VCP) v(xbias.su) v(xbias.r2)
let idd_shaper_ua = -i(vdds)*1e6
let idd_bias_ua   = -i(vddb)*1e6
let idd_ua        = idd_shaper_ua + idd_bias_ua/64
print idd_shaper_ua idd_bias_ua idd_ua
.endc
.end}
close $f
puts $deck
