# ---------------------------------------------------------------------------
# shaper_bench.test    the shaper benches' measures and INL script
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize
source [file join $root tests benchlib.tcl]

set pulseBench   [file join $root benches shaper pulse.inc]
set noiseBench   [file join $root benches shaper noise.sp]
set startupBench [file join $root benches shaper startup.sp]
set post         [file join $root benches shaper pulse_post.tcl]

# Return the error message of script, or "no error".
proc errorOf {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# Return the block's lines with the loop's charge put in for $q.
proc blockFor {bench name q} {
    lmap line [measureBlock $bench $name] { string map [list {$q} $q] $line }
}

# ---------------------------------------------------------------------------
# INL over the largest peak
# ---------------------------------------------------------------------------

# Worked values: xs 1 2 3, ys 1 2 4: slope 1.5, intercept -2/3; deviations +1/6, -1/3, +1/6.
test shaper_bench-1.1 {negative worst deviation: 100 (1/3) / 4} -body {
    format %.4f [consize::inl::inlOfLargestPct {1 2 3} {1 2 4}]
} -result 8.3333

# Worked values: ys 1 3 4: deviations -1/6, +1/3, -1/6.
test shaper_bench-1.2 {positive worst deviation: 100 (1/3) / 4} -body {
    format %.4f [consize::inl::inlOfLargestPct {1 2 3} {1 3 4}]
} -result 8.3333

test shaper_bench-1.3 {the points in reversed order give the same INL} -body {
    list [format %.4f [consize::inl::inlOfLargestPct {3 2 1} {4 2 1}]] \
        [format %.4f [consize::inl::inlOfLargestPct {3 2 1} {4 3 1}]]
} -result {8.3333 8.3333}

# Worked values: ys 1 5 4: slope 1.5, intercept 1/3; deviations -5/6, +5/3, -5/6. The
# largest peak (5) is not that of the largest charge (4): 100 (5/3) / 5 = 33.333, where
# the amplitude at the largest charge would give 41.667.
test shaper_bench-1.4 {the greatest peak is the divisor, wherever it lies, in either order} -body {
    list [format %.3f [consize::inl::inlOfLargestPct {1 2 3} {1 5 4}]] \
        [format %.3f [consize::inl::inlOfLargestPct {3 2 1} {4 5 1}]] \
        [format %.3f [consize::inl::inlOfLargestPct {1 2 3} {4 5 1}]]
} -result {33.333 33.333 33.333}

# One point of a straight line raised or lowered by delta: its deviation from the refitted
# line is delta (1 - h), h = 1/n + (x - mean)^2 / Sxx its leverage.
proc bumped {k delta} {
    set charges {500 1000 2000 4000 8000 12000 16000 20000}
    set peaks [lmap q $charges { expr {0.024 * $q} }]
    lset peaks $k [expr {[lindex $peaks $k] + $delta}]
    list $charges $peaks
}
proc deltaFor {k pct} {
    set charges {500 1000 2000 4000 8000 12000 16000 20000}
    set n [llength $charges]
    set mean [expr {[tcl::mathop::+ {*}$charges] / double($n)}]
    set sxx 0.0
    foreach q $charges { set sxx [expr {$sxx + ($q - $mean) ** 2}] }
    set h [expr {1.0 / $n + ([lindex $charges $k] - $mean) ** 2 / $sxx}]
    expr {$pct / 100.0 * 0.024 * 20000 / (1 - $h)}
}

test shaper_bench-1.5 {just past the 2% limit gives above 2, just inside it below, either sign} -body {
    set past [consize::inl::inlOfLargestPct {*}[bumped 3 [deltaFor 3 2.001]]]
    set inside [consize::inl::inlOfLargestPct {*}[bumped 3 [deltaFor 3 1.999]]]
    set pastLow [consize::inl::inlOfLargestPct {*}[bumped 3 [expr {-[deltaFor 3 2.001]}]]]
    puts "inl_pct: [format %.5f $past], [format %.5f $inside], [format %.5f $pastLow] (hand 2.001, 1.999, 2.001)"
    list [expr {$past > 2.0}] [expr {$inside < 2.0}] [expr {$pastLow > 2.0}] [format %.4f $past]
} -result {1 1 1 2.0010}

test shaper_bench-1.6 {a straight line has no INL} -body {
    format %.9f [consize::inl::inlOfLargestPct {*}[bumped 0 0.0]]
} -result 0.000000000

test shaper_bench-1.7 {fewer peaks than charges fail} -body {
    errorOf {consize::inl::inlOfLargestPct {500 1000 2000} {11.1 23.4}}
} -result {3 charges but 2 values of amplitude}

test shaper_bench-1.8 {a garbled peak fails and names its charge} -body {
    errorOf {consize::inl::inlOfLargestPct {500 1000 2000} {11.1 nan 47.9}}
} -result {amplitude at 1000 e- is not a number: 'nan'}

test shaper_bench-1.9 {peaks that are all negative fail} -body {
    errorOf {consize::inl::inlOfLargestPct {500 1000 2000} {-11.1 -23.4 -47.9}}
} -result {inl: the largest amplitude is not positive (-11.1)}

# ---------------------------------------------------------------------------
# the post script on a run log
# ---------------------------------------------------------------------------

# Run the post script on text as run.log; return {exit-code output}.
proc runPost {name text} {
    set dir [makeDirectory post_$name]
    set f [open [file join $dir run.log] w]
    puts -nonewline $f $text
    close $f
    set code [catch {exec env SIGNOFF_DIR=$dir tclsh $::post 2>@1} out]
    list $code [string trim [string map {"child process exited abnormally" ""} $out]]
}

set runLog [viewFile shaper_pulse_run.txt [file join $root tests cases]]

# Second calculation (numpy polyfit on the same eight peaks): 0.195789%.
test shaper_bench-2.1 {post: the INL of a tt run log against a second calculation} -body {
    runPost tt $runLog
} -result {0 {inl_pct = 0.195789}}

test shaper_bench-2.2 {post: a run log without the 8 ke- peak fails} -body {
    runPost missing [regsub -line {^peak_mv_q8000 = .*$} $runLog ""]
} -result {1 {pulse_post: no peak at 8000 e- in the run log}}

test shaper_bench-2.3 {post: a garbled peak fails} -body {
    runPost garbled [regsub -line {^peak_mv_q500 = .*$} $runLog "peak_mv_q500 = 1.1x03e+01"]
} -result {1 {pulse_post: peak_mv_q500: '1.1x03e+01' is not a number}}

test shaper_bench-2.4 {post: no run log fails} -body {
    set dir [makeDirectory post_none]
    file delete -force [file join $dir run.log]
    list [catch {exec env SIGNOFF_DIR=$dir tclsh $::post 2>@1} out] [string match "*no run log*" $out]
} -result {1 1}

test shaper_bench-2.5 {post: a mismatch sample's log (working point only) prints nothing} -body {
    runPost sample "baseline_v = 1.3553515572e+00\nidd_ua = 1.1871592257e+00\nmismatch sample: working point only\n"
} -result {0 {}}

test shaper_bench-2.6 {post: a corner's log without peaks and without the sample line fails} -body {
    runPost corner "baseline_v = 1.3553515572e+00\nidd_ua = 1.1871592257e+00\n"
} -result {1 {pulse_post: no peak at 500 e- in the run log}}

test shaper_bench-2.7 {post: without SIGNOFF_DIR it fails} -body {
    list [catch {exec env -u SIGNOFF_DIR tclsh $::post 2>@1} out] \
        [string match "*SIGNOFF_DIR is not set*" $out]
} -result {1 1}

# ---------------------------------------------------------------------------
# pulse measures on an ideal inverting CR-RC
# ---------------------------------------------------------------------------

# The pulse bench's peak and gain blocks for 4 ke- on shaper_crrc.sp with map; returns the
# ngspice output.
proc crrcRun {name map} {
    set control [concat {{tran 0.5n 220n 0 2n}} [blockFor $::pulseBench peak 4000] \
        [measureBlock $::pulseBench gain] {{print peak_mv_q4000 peak_gain peak_ns}}]
    measureRun $name [caseText shaper_crrc.sp $map] $control
}

# Closed forms: the input step of 62.2 mV rises in 0.1 ns, so the peak lies 0.05 ns after
# peakTime from the start of the step; the output peak is gain 62.2 mV peakFactor.
test shaper_bench-3.1 {peak time and gain of CR-RC 120/80 ns against the closed forms} -body {
    set out [crrcRun crrc {}]
    set time [expr {[consize::shaper::peakTime 120e-9 80e-9] * 1e9 + 0.05}]
    set factor [consize::shaper::peakFactor 120e-9 80e-9]
    list [near peak_ns [printed $out peak_ns] $time 0.02] \
        [near peak_gain [printed $out peak_gain] [expr {1.5 * $factor}] 0.002] \
        [near peak_mv_q4000 [printed $out peak_mv_q4000] [expr {1.5 * 62.2 * $factor}] 0.002]
} -result {1 1 1}

test shaper_bench-3.2 {the time constants in the other order: the same peak time, the gain of the closed form} -body {
    set out [crrcRun crrc_swapped {{.param tau1 = 120n} {.param tau1 = 80n}
        {.param tau2 = 80n} {.param tau2 = 120n}}]
    set time [expr {[consize::shaper::peakTime 80e-9 120e-9] * 1e9 + 0.05}]
    set factor [consize::shaper::peakFactor 80e-9 120e-9]
    list [near peak_ns [printed $out peak_ns] $time 0.02] \
        [near peak_gain [printed $out peak_gain] [expr {1.5 * $factor}] 0.002]
} -result {1 1}

test shaper_bench-3.3 {equal time constants of 60 ns: peak at tau, gain 1.5 / e} -body {
    set out [crrcRun crrc_equal {{.param tau1 = 120n} {.param tau1 = 60n}
        {.param tau2 = 80n} {.param tau2 = 60n}}]
    list [near peak_ns [printed $out peak_ns] 60.05 0.02] \
        [near peak_gain [printed $out peak_gain] [expr {1.5 / exp(1)}] 0.002]
} -result {1 1}

# A pulse that rises instead of falling has no dip below the baseline: the gain comes out
# near zero, not 1.5 times the peak factor.
test shaper_bench-3.4 {a non-inverting pulse gives no gain} -body {
    set out [crrcRun crrc_rising {{v = 1.35 - {gain}} {v = 1.35 + {gain}}}]
    expr {abs([printed $out peak_gain]) < 0.01}
} -result 1

# ---------------------------------------------------------------------------
# undershoot, offset and the working point
# ---------------------------------------------------------------------------

# Return the output of the undershoot and offset blocks on shaper_undershoot.sp with map,
# the 20 ke- peak set to 480 mV.
proc rampRun {name map} {
    set control [concat {{set peak_20ke_mv = 480} {tran 0.5n 13.0u 0 50n}} \
        [measureBlock $::pulseBench undershoot] [measureBlock $::pulseBench offset] \
        {{print undershoot_pct offset_e}}]
    measureRun $name [caseText shaper_undershoot.sp $map] $control
}

# Hand values: 6 mV above the baseline over 480 mV is 1.25%, and 20000 e- times 6/480 is
# 250 e-; the 40 mV spike after the end of the ramp is left out.
test shaper_bench-4.1 {undershoot and offset above the baseline against hand values} -body {
    set out [rampRun ramp_above {}]
    list [near undershoot_pct [printed $out undershoot_pct] 1.25 0.002] \
        [near offset_e [printed $out offset_e] 250 0.002]
} -result {1 1}

# The output stays 6 mV below its baseline: the largest value after the peak is the held
# level, -1.25%, and the offset -250 e-.
test shaper_bench-4.2 {an output that stays below the baseline gives negative figures} -body {
    set out [rampRun ramp_below {{.param back = 1.356} {.param back = 1.344}}]
    list [near undershoot_pct [printed $out undershoot_pct] -1.25 0.002] \
        [near offset_e [printed $out offset_e] -250 0.002]
} -result {1 1}

# Hand values: 1.8 V over 1.5 MOhm is 1.2 uA, over 28.125 kOhm 64 uA, of which 1/64 is 1 uA.
test shaper_bench-4.3 {working point: supply current with 1/64 of the bias cell, baseline} -body {
    set control [concat {op} [measureBlock $pulseBench {working point}] {{print baseline_v idd_ua}}]
    set out [measureRun supplies [caseText shaper_supplies.sp {}] $control]
    list [near idd_ua [printed $out idd_ua] 2.2 1e-6] [near baseline_v [printed $out baseline_v] 1.35 1e-6]
} -result {1 1}

# ---------------------------------------------------------------------------
# added ENC
# ---------------------------------------------------------------------------

# Return the noise command of the noise bench.
proc noiseLine {} {
    set f [open $::noiseBench r]
    set text [read $f]
    close $f
    if {![regexp -line {^noise v\(OUT\) vcsa .*$} $text line]} { error "no noise line in the noise bench" }
    return $line
}

# Hand value: kT/C of 1 pF at 27 C is 64.374 uV rms; the band of 100 Hz to 1 GHz leaves out
# 0.050% of its power around the 159 kHz pole, so 64.358 uV.
test shaper_bench-5.1 {enc block: integrated noise of 1 MOhm and 1 pF against kT/C} -body {
    set control [concat [list [noiseLine]] {{set peak_text = 2.0}} \
        [measureBlock $noiseBench enc] {{print onoise_uv enc_added_e}}]
    set out [measureRun rc_noise [caseText shaper_rc_noise.sp {}] $control]
    set kt [expr {1.380649e-23 * 300.15}]
    set hand [expr {sqrt($kt / 1e-12) * 1e6 * sqrt(1 - 5.013e-4)}]
    list [near onoise_uv [printed $out onoise_uv] $hand 0.01] \
        [near enc_added_e [printed $out enc_added_e] [expr {$hand / 2.0}] 0.01]
} -result {1 1}

test shaper_bench-5.2 {enc block: peak of one electron on the CR-RC against the closed form} -body {
    set control [concat {{tran 0.5n 220n 0 2n}} [measureBlock $noiseBench {peak of one electron}] \
        {{print peak_uv_per_e}}]
    set out [measureRun crrc_electron [caseText shaper_crrc.sp {}] $control]
    set hand [expr {1.5 * 62.2e-3 * [consize::shaper::peakFactor 120e-9 80e-9] / 4000 * 1e6}]
    near peak_uv_per_e [printed $out peak_uv_per_e] $hand 0.002
} -result 1

test shaper_bench-5.3 {enc block without the peak fails} -body {
    set control [concat [list [noiseLine]] [measureBlock $noiseBench enc] {{print enc_added_e}}]
    measureRun rc_noise_nopeak [caseText shaper_rc_noise.sp {}] $control
} -returnCodes error -match glob -result {rc_noise_nopeak: ngspice: Error*}

# ---------------------------------------------------------------------------
# start-up settling
# ---------------------------------------------------------------------------

# Return the output of the settle block on shaper_startup.sp with map, final value 70 mV.
proc startupRun {name map} {
    set control [concat {{set final_text = 0.07} {tran 0.1u 200u 0 1u}} \
        [measureBlock $::startupBench settle]]
    measureRun $name [caseText shaper_startup.sp $map] $control
}

# Hand value: from 77 mV at 41 us straight to 70 mV at 141 us, 2% above (71.4 mV) is
# passed at 41 + 100 (5.6 / 7) = 121 us, 120 us after the 1 us ramp.
test shaper_bench-6.1 {settling from above against the hand value} -body {
    near settle_us [printed [startupRun settle_above {}] settle_us] 120 0.005
} -result 1

# From 63 mV at 41 us to 70 mV at 141 us: 2% below (68.6 mV) at 121 us.
test shaper_bench-6.2 {settling from below against the hand value} -body {
    near settle_us [printed [startupRun settle_below {{.param top = 0.077} {.param top = 0.063}}] \
        settle_us] 120 0.005
} -result 1

# End 1.9% above: 71.4 mV is passed at 41 + 100 (5.6 / 5.67) = 139.77 us.
test shaper_bench-6.3 {a core that ends 1.9% away has settled} -body {
    near settle_us [printed [startupRun settle_inside {{.param final = 0.07} {.param final = 0.07133}}] \
        settle_us] 138.77 0.005
} -result 1

test shaper_bench-6.4 {a core that ends 2.1% away prints no settling time} -body {
    set out [startupRun settle_past {{.param final = 0.07} {.param final = 0.07147}}]
    list [errorOf {printed $out settle_us}] [string match "*prints no settling time*" $out]
} -result {{no settle_us printed} 1}

# The deviation never falls to 2%, so the measure finds nothing and the run fails.
test shaper_bench-6.5 {a core that never starts fails the run} -body {
    startupRun settle_dead {{.param top = 0.077} {.param top = 0} {.param final = 0.07} {.param final = 0}}
} -returnCodes error -match glob -result {settle_dead: ngspice: Error: measure*settled_s*}

# ---------------------------------------------------------------------------
# the two pulse decks
# ---------------------------------------------------------------------------

# Return {step capacitance, included files} of a pulse deck.
proc deckParts {name} {
    set text [viewFile $name [file join $::root benches shaper]]
    if {![regexp -line {^\.param step_capacitance = (\S+)$} $text -> capacitance]} {
        error "$name: no step_capacitance"
    }
    list $capacitance [regexp -all -inline -line {^\.include \S+$} $text]
}

test shaper_bench-7.1 {pulse and pulse_hi share pulse.inc, at 10.3 and 8.7 fF} -body {
    list [deckParts pulse.sp] [deckParts pulse_hi.sp]
} -result {{10.3f {{.include pulse.inc}}} {8.7f {{.include pulse.inc}}}}

cleanupTests
