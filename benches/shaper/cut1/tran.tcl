#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# tran.tcl    pulse decks of the shaper, one a charge
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] sizes.tcl]

set name    [lindex $argv 0]
set charges [lrange $argv 1 end]
set corners [consize::corners::read $shapercut::limits]
set corner  [consize::corners::find $corners $name]
set t0      $shapercut::t0
set cf      $shapercut::csa_cf
set rate    [expr {$shapercut::discharge / $cf}]

foreach qe $charges {
    set step [expr {$qe * 1.602176634e-19 / $cf}]
    set ramp [expr {$step / $rate}]
    set stop [expr {max(4e-6, $t0 + $ramp + 3e-6)}]
    set deck [file join $shapercut::here build tran_${name}_$qe.sp]
    file mkdir [file dirname $deck]
    set f [open $deck w]
    puts $f [shapercut::common $corner $sizes]
    puts $f [shapercut::source_line $qe]
    puts $f "
.control
tran 0.5n $stop 0 2n
meas tran base_v   find v(OUT) at=[expr {$t0 - 1e-9}]
meas tran low_v    min  v(OUT) from=$t0 to=[expr {$t0 + 1e-6}]
meas tran tlow_s   min_at v(OUT) from=$t0 to=[expr {$t0 + 1e-6}]
let amp_v          = base_v - low_v
let step_v         = $step
let peak_gain      = amp_v / step_v
let peak_ns        = (tlow_s - $t0) * 1e9
meas tran over_v   max  v(OUT) from=[expr {$t0 + 0.3e-6}] to=$stop
let undershoot_pct = (over_v - base_v) / amp_v * 100
meas tran mid_v    find v(OUT) at=[expr {$t0 + min(1.5e-6, 0.6 * $ramp)}]
let offset_v       = mid_v - base_v
let offset_e       = offset_v / amp_v * $qe
wrdata build/wave_${name}_$qe.txt v(OUT) v(xshaper.sum)
print step_v amp_v peak_gain peak_ns undershoot_pct offset_v offset_e
.endc
.end"
    close $f
    puts $deck
}
