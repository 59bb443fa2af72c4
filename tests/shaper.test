# ---------------------------------------------------------------------------
# shaper.test    CR-RC closed forms against hand values and ngspice
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

set consize::spice::runRoot [file join [temporaryDirectory] runs]
set electron 1.602176634e-19

# Return 1 when a and b agree within rel.
proc near {a b rel} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

# Return the figures of an ideal CR-RC in ngspice: CR of tau1 (1 pF, R),
# a unity buffer, RC of tau2, after the input wave pwl; the deck prints
# peak_v, peak_s (from the input's start) and end_v.
proc idealCrRc {name tau1 tau2 pwl tEnd} {
    set deck "* ideal CR-RC\n"
    append deck "vin in 0 pwl($pwl)\n"
    append deck "c1 in a 1p\nr1 a 0 [expr {$tau1 / 1e-12}]\n"
    append deck "e1 b 0 a 0 1\n"
    append deck "r2 b out [expr {$tau2 / 1e-12}]\nc2 out 0 1p\n"
    append deck ".control\ntran 0.05n $tEnd 0 0.05n\n"
    append deck "meas tran peak_abs_v max v(out)\n"
    append deck "meas tran peak_at_s max_at v(out)\n"
    append deck "meas tran end_v find v(out) at=[expr {$tEnd * 0.999}]\n"
    append deck "let peak_s = peak_at_s - 10n\nlet peak_v = peak_abs_v\n"
    append deck "print peak_v peak_s end_v\n.endc\n.end\n"
    dict get [consize::spice::run $name $deck] values
}

# closed forms against hand values
test shaper-1.1 {equal time constants: (t/tau) e^(-t/tau), peak 1/e at t = tau} -body {
    list [format %.6f [consize::shaper::response 100e-9 100e-9 100e-9]] \
        [format %.6f [consize::shaper::response 100e-9 100e-9 200e-9]] \
        [format %.4g [consize::shaper::peakTime 100e-9 100e-9]] \
        [format %.6f [consize::shaper::peakFactor 100e-9 100e-9]]
} -result {0.367879 0.270671 1e-07 0.367879}

test shaper-1.2 {tau1 = 2 tau2 and tau2 = 2 tau1: same peak time, unequal peaks} -body {
    # peak at 100 50 ln 2 / 50 = 69.315 ns; 2 (1/2 - 1/4) = 0.5 and -1 (1/4 - 1/2) = 0.25
    list [format %.3f [expr {[consize::shaper::peakTime 100e-9 50e-9] * 1e9}]] \
        [format %.3f [expr {[consize::shaper::peakTime 50e-9 100e-9] * 1e9}]] \
        [format %.6f [consize::shaper::peakFactor 100e-9 50e-9]] \
        [format %.6f [consize::shaper::peakFactor 50e-9 100e-9]]
} -result {69.315 69.315 0.500000 0.250000}

test shaper-1.3 {continuous across the switch-over to the equal form} -body {
    set worst 0.0
    foreach t {20e-9 100e-9 300e-9} {
        set a [consize::shaper::response 100e-9 [expr {100e-9 * (1 - 0.999e-6)}] $t]
        set b [consize::shaper::response 100e-9 [expr {100e-9 * (1 - 1.001e-6)}] $t]
        set worst [expr {max($worst, abs($a - $b))}]
    }
    expr {$worst < 1e-8}
} -result 1

test shaper-1.4 {recovery offset referred to charge: e tau I_d, 424.2 e- at 0.25 nA and 100 ns} -body {
    # 2.718282 * 100e-9 * 0.25e-9 / 1.602177e-19 = 424.15 e-
    set q [consize::shaper::recoveryOffsetCharge 0.25e-9 100e-9 100e-9]
    list [format %.2f [expr {$q / $electron}]] \
        [format %.2f [expr {[consize::shaper::recoveryOffsetCharge 0.5e-9 100e-9 100e-9] / $electron}]]
} -result {424.15 848.31}

test shaper-1.5 {a time constant that is not positive, or not a number, fails} -body {
    list [catch {consize::shaper::peakTime 0 100e-9}] [catch {consize::shaper::response 1e-7 -1e-7 1e-7}] \
        [catch {consize::shaper::peakFactor 1e-7 fast}] [catch {consize::shaper::rampOffset 1 1 0}] \
        [catch {consize::shaper::recoveryOffsetCharge -1e-9 1e-7 1e-7}]
} -result {1 1 1 1 1}

# closed forms against an ideal CR-RC simulated by ngspice
test shaper-2.1 {equal time constants: peak time and peak of a 1 V step} -body {
    set v [idealCrRc crrc_equal 100e-9 100e-9 {0 0 10n 0 10.05n 1} 1e-6]
    list [near [dict get $v peak_s] [consize::shaper::peakTime 100e-9 100e-9] 0.01] \
        [near [dict get $v peak_v] [consize::shaper::peakFactor 100e-9 100e-9] 0.005]
} -result {1 1}

test shaper-2.2 {tau1 = 2 tau2 and tau2 = 2 tau1 against the simulation} -body {
    set result {}
    foreach {tau1 tau2} {100e-9 50e-9 50e-9 100e-9} {
        set v [idealCrRc crrc_[expr {round($tau1 * 1e9)}] $tau1 $tau2 {0 0 10n 0 10.05n 1} 1e-6]
        lappend result [near [dict get $v peak_s] [consize::shaper::peakTime $tau1 $tau2] 0.01] \
            [near [dict get $v peak_v] [consize::shaper::peakFactor $tau1 $tau2] 0.005]
    }
    set result
} -result {1 1 1 1}

test shaper-2.3 {the ramp's steady offset against the simulation, and its sign} -body {
    # a falling ramp of 0.25 nA / 10.3 fF = 24.27 mV/us from 10 ns for 3 us
    set slope [expr {-0.25e-9 / 10.3e-15}]
    set v [idealCrRc crrc_ramp 100e-9 100e-9 "0 0.8 10n 0.8 3.01u [expr {0.8 + $slope * 3e-6}]" 3e-6]
    set predicted [consize::shaper::rampOffset 1.0 $slope 100e-9]
    list [format %.4f [expr {$predicted * 1e3}]] [near [dict get $v end_v] $predicted 0.005]
} -result {-2.4272 1}

cleanupTests
