# ---------------------------------------------------------------------------
# inl.test      INL, recovery and calibration arithmetic of the inl bench
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize
source [file join $root tests benchlib.tcl]

set inlBench  [file join $root benches csa inl.sp]
set post      [file join $root benches csa inl_post.tcl]

# Return the error message of script, or "no error".
proc errorOf {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# ---------------------------------------------------------------------------
# least-squares line and worst deviation
# ---------------------------------------------------------------------------

# Worked values: xs 1 2 3, ys 1 2 4: slope 1.5, intercept -2/3; deviations +1/6, -1/3, +1/6.
test inl-1.1 {fit: slope and intercept against a hand calculation} -body {
    lassign [consize::inl::fit {1 2 3} {1 2 4}] slope intercept
    list [format %.6f $slope] [format %.6f $intercept]
} -result {1.500000 -0.666667}

test inl-1.2 {worst deviation negative: -1/3 at x = 2, and INL 100 (1/3) / 4} -body {
    lassign [consize::inl::worstDeviation {1 2 3} {1 2 4}] x d
    list $x [format %.6f $d] [format %.4f [consize::inl::inlPct {1 2 3} {1 2 4}]]
} -result {2 -0.333333 8.3333}

# Worked values: ys 1 3 4: slope 1.5, intercept -1/3; deviations -1/6, +1/3, -1/6.
test inl-1.3 {worst deviation positive: +1/3 at x = 2, and INL 100 (1/3) / 4} -body {
    lassign [consize::inl::worstDeviation {1 2 3} {1 3 4}] x d
    list $x [format %.6f $d] [format %.4f [consize::inl::inlPct {1 2 3} {1 3 4}]]
} -result {2 0.333333 8.3333}

test inl-1.4 {the points in reversed order give the same worst deviation and INL} -body {
    lassign [consize::inl::worstDeviation {3 2 1} {4 2 1}] x d
    list $x [format %.6f $d] [format %.4f [consize::inl::inlPct {3 2 1} {4 2 1}]]
} -result {2 -0.333333 8.3333}

# One point of a straight line raised by delta: its deviation from the refitted line is
# delta (1 - h), h = 1/n + (x - mean)^2 / Sxx its leverage.
proc bumped {k delta} {
    set charges {500 1000 2000 4000 8000 12000 16000 20000}
    set amplitudes [lmap q $charges { expr {0.0156 * $q} }]
    lset amplitudes $k [expr {[lindex $amplitudes $k] + $delta}]
    list $charges $amplitudes
}
proc deltaFor {k pct} {
    set charges {500 1000 2000 4000 8000 12000 16000 20000}
    set n [llength $charges]
    set mean [expr {[tcl::mathop::+ {*}$charges] / double($n)}]
    set sxx 0.0
    foreach q $charges { set sxx [expr {$sxx + ($q - $mean) ** 2}] }
    set h [expr {1.0 / $n + ([lindex $charges $k] - $mean) ** 2 / $sxx}]
    expr {$pct / 100.0 * 0.0156 * 20000 / (1 - $h)}
}

test inl-1.5 {a set just past 1% gives above 1, just inside it below} -body {
    set past [consize::inl::inlPct {*}[bumped 3 [deltaFor 3 1.001]]]
    set inside [consize::inl::inlPct {*}[bumped 3 [deltaFor 3 0.999]]]
    puts "inl_pct: [format %.5f $past] and [format %.5f $inside] (hand 1.001 and 0.999)"
    list [expr {$past > 1.0}] [expr {$inside < 1.0}] [format %.4f $past]
} -result {1 1 1.0010}

test inl-1.6 {a straight line has no INL} -body {
    format %.9f [consize::inl::inlPct {*}[bumped 0 0.0]]
} -result 0.000000000

test inl-1.7 {fewer values than charges fail} -body {
    errorOf {consize::inl::inlPct {500 1000 2000} {7.7 15.5}}
} -result {3 charges but 2 values of amplitude}

test inl-1.8 {a garbled amplitude fails and names its charge} -body {
    errorOf {consize::inl::inlPct {500 1000 2000} {7.7 x15.5 31.1}}
} -result {amplitude at 1000 e- is not a number: 'x15.5'}

test inl-1.9 {a charge given twice fails} -body {
    errorOf {consize::inl::inlPct {500 500 2000} {7.7 7.7 31.1}}
} -result {a charge is given twice: 500 500 2000}

# ---------------------------------------------------------------------------
# recovery
# ---------------------------------------------------------------------------

# Worked values: charges 2, 4, 6 ke-, times 3000, 4600, 6000 ns: slope 0.75 ns/e-, intercept
# 1533.3 ns; deviations -33.3, +66.7, -33.3 ns; 66.7 / 6000 = 1.111%.
test inl-2.1 {recovery non-linearity against a hand calculation} -body {
    format %.4f [consize::inl::recoveryPct {2000 4000 6000} {3000 4600 6000}]
} -result 1.1111

test inl-2.2 {recovery: the times in reversed order give the same figure} -body {
    format %.4f [consize::inl::recoveryPct {6000 4000 2000} {6000 4600 3000}]
} -result 1.1111

# Ramp back from 0.9 V at 21 ns to 0.8 V at 5021 ns: 0.81 V at 21 + 0.9 * 5000 = 4521 ns;
# up through 0.81 V at 20.1 ns; 4500.9 ns over the threshold.
test inl-2.3 {recovery block: the time over 10 mV of a ramp against a hand value within 0.1%} -body {
    set control [concat {{tran 1n 6000n 0 20n} {meas tran base_v find v(OUT) at=19n}} \
        [measureBlock $inlBench recovery] {{print recovery_ns_q2000}}]
    set control [string map {{$q} 2000} $control]
    set out [measureRun recovery_ramp [caseText recovery_ramp.sp {}] $control]
    near recovery_ns [printed $out recovery_ns_q2000] 4500.9 0.001
} -result 1

test inl-2.4 {recovery block: OUT that never falls back makes the measure fail} -body {
    set control [concat {{tran 1n 6000n 0 20n} {meas tran base_v find v(OUT) at=19n}} \
        [measureBlock $inlBench recovery] {{print recovery_ns_q2000}}]
    set control [string map {{$q} 2000} $control]
    set text [string map {"5021n 0.8 6000n 0.8" "5021n 0.85 6000n 0.85"} [caseText recovery_ramp.sp {}]]
    measureRun recovery_stuck $text $control
} -returnCodes error -match glob -result {recovery_stuck: ngspice: Error: *down_s*}

# ---------------------------------------------------------------------------
# calibration, C = N e / V
# ---------------------------------------------------------------------------

# Worked values: 1619 e- give 25 mV, a 0.1 V step 40 mV, so 1619 e- is a 62.5 mV step:
# C = 1619 * 1.602176634e-19 / 0.0625 = 2.593924e-16 / 0.0625 = 4.150278e-15 F.
test inl-3.1 {the inl bench's calibration block without its step amplitude fails} -body {
    set control [concat {{set cal_charge = 25.0}} [measureBlock $inlBench calibration] {{print cinj_f}}]
    measureRun inl_calibration_missing [caseText injection_ac.sp {}] [concat {op} $control]
} -returnCodes error -match glob -result {inl_calibration_missing: ngspice: Error: *}

test inl-3.2 {the inl bench's calibration block gives the hand value} -body {
    set control [concat {{let cal_step_mv = 40.0} {set cal_charge = 25.0}} \
        [measureBlock $inlBench calibration] {{print cinj_f}}]
    set out [measureRun inl_calibration [caseText injection_ac.sp {}] [concat {op} $control]]
    near cinj_f [printed $out cinj_f] 4.150278e-15 1e-5
} -result 1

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

set runLog [viewFile inl_run.txt [file join $root tests cases]]

# Second calculation (numpy polyfit on the same numbers): 0.0328535% and 2.79090%.
test inl-4.1 {post: the figures of a tt run log against a second calculation} -body {
    runPost tt $runLog
} -result {0 {inl_pct = 0.0328535
recovery_nonlin_pct = 2.7909}}

test inl-4.2 {post: a run log without the 8 ke- amplitude fails} -body {
    runPost missing [regsub -line {^amp_mv_q8000 = .*$} $runLog ""]
} -result {1 {inl_post: no amplitude at 8000 e- in the run log}}

test inl-4.3 {post: a garbled amplitude fails} -body {
    runPost garbled [string map {"amp_mv_q500 = 7.7721000000e+00" "amp_mv_q500 = nan"} $runLog]
} -result {1 {inl_post: amp_mv_q500: 'nan' is not a number}}

test inl-4.4 {post: no run log fails} -body {
    set dir [makeDirectory post_none]
    file delete -force [file join $dir run.log]
    list [catch {exec env SIGNOFF_DIR=$dir tclsh $::post 2>@1} out] [string match "*no run log*" $out]
} -result {1 1}

cleanupTests
