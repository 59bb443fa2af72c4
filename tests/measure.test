# ---------------------------------------------------------------------------
# measure.test  bench measure blocks on ideal circuits
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set pulseBench [file join $root benches csa pulse.sp]
set noiseBench [file join $root benches csa noise.sp]

source [file join $root tests benchlib.tcl]

# Control lines for the pulse bench's gain and rise blocks after a transient, printing rise_ns.
proc riseControl {} {
    concat {{tran 0.1n 420n 0 0.1n} {let qc = 4000*1.602176634e-19}} \
        [measureBlock $::pulseBench gain] [measureBlock $::pulseBench rise] {{print rise_ns}}
}

# Control lines for the pulse bench's gain block after a transient, printing gain_mv_per_fc.
proc gainControl {} {
    concat {{tran 0.1n 420n 0 0.1n} {let qc = 4000*1.602176634e-19}} \
        [measureBlock $::pulseBench gain] {{print gain_mv_per_fc}}
}


test measure-1.1 {rise: RC step, tau = 20 ns, rise_ns = ln(9) tau = 43.94 ns within 2%} -body {
    set out [measureRun rise_nominal [caseText rc_step.sp {}] [riseControl]]
    near rise_ns [printed $out rise_ns] [expr {log(9) * 20.0}] 0.02
} -result 1

test measure-1.2 {rise: tau for a hand value of 40.0*1.01 ns gives above the 40 ns limit} -body {
    set cc [format %.6g [expr {40.0 * 1.01e-9 / log(9) / 100e3}]]
    set out [measureRun rise_limit [caseText rc_step.sp [list "cc = 200f" "cc = $cc"]] \
        [riseControl]]
    set v [printed $out rise_ns]
    puts "rise_ns: measured $v, limit 40"
    expr {$v > 40}
} -result 1

test measure-1.3 {rise: extracting a block named nosuch fails} -body {
    measureBlock $pulseBench nosuch
} -returnCodes error -match glob -result {*pulse.sp: no measure block 'nosuch'}

test measure-1.4 {rise: OUT that never rises makes the measure fail and print no rise_ns} -body {
    set out [runDeck rise_flat [caseText rc_step.sp {"dv = 0.064" "dv = 0"}] [riseControl]]
    puts "rise_ns printed: [regexp {rise_ns\s*=} $out], measure failed: [regexp {failed} $out]"
    list [regexp {rise_ns\s*=} $out] [regexp {t10_s .*failed} $out] \
        [catch {measureRun rise_flat [caseText rc_step.sp {"dv = 0.064" "dv = 0"}] [riseControl]}]
} -result {0 1 1}

test measure-2.1 {gain: 4000 e into an ideal 10 fF gives 100 mV/fC within 1%} -body {
    set out [measureRun gain_nominal [caseText integrator_pulse.sp {}] [gainControl]]
    near gain_mv_per_fc [printed $out gain_mv_per_fc] 100.0 0.01
} -result 1

test measure-2.2 {gain: C for a hand value of 120*1.01 mV/fC gives above 120} -body {
    set cc [format %.6g [expr {1e-12 / (120 * 1.01)}]]
    set out [measureRun gain_high [caseText integrator_pulse.sp [list "cc = 10f" "cc = $cc"]] \
        [gainControl]]
    set v [printed $out gain_mv_per_fc]
    puts "gain_mv_per_fc: measured $v, limit 120 (hand [expr {120 * 1.01}])"
    expr {$v > 120}
} -result 1

test measure-2.3 {gain: C for a hand value of 80*0.99 mV/fC gives below 80} -body {
    set cc [format %.6g [expr {1e-12 / (80 * 0.99)}]]
    set out [measureRun gain_low [caseText integrator_pulse.sp [list "cc = 10f" "cc = $cc"]] \
        [gainControl]]
    set v [printed $out gain_mv_per_fc]
    puts "gain_mv_per_fc: measured $v, limit 80 (hand [expr {80 * 0.99}])"
    expr {$v < 80}
} -result 1

# Control lines: noise at OUT, the noise bench's enc block up to vn_v, then ngspice's own
# integrated noise at crd (the ideal CR-RC output).
proc encControl {block} {
    concat {{noise v(OUT) iq dec 20 1e3 1e9 1} {setplot previous}} $block {{print vn_v}} \
        {{noise v(crd) iq dec 20 1e3 1e9 1} {print onoise_total}}
}

test measure-3.1 {enc: the block's CR-RC weighted integral equals ngspice's total at crd within 2%} \
    -body {
    set block [blockUpTo [measureBlock $noiseBench enc] "let vn_v"]
    set out [measureRun enc_integral [caseText crrc_noise.sp {}] [encControl $block]]
    near vn_v [printed $out vn_v] [printed $out onoise_total] 0.02
} -result 1

test measure-3.2 {enc: a block without its integ line makes ngspice error and the run fail} -body {
    set block [blockUpTo [measureBlock $noiseBench enc] "let vn_v"]
    set garbled [lsearch -all -inline -not -glob $block "*integ(*"]
    if {[llength $garbled] != [llength $block] - 1} { error "no single integ line to drop" }
    measureRun enc_garbled [caseText crrc_noise.sp {}] [encControl $garbled]
} -returnCodes error -match glob -result {enc_garbled: ngspice: Error: *vn2*}

# ---------------------------------------------------------------------------
# enc just past its limit
# ---------------------------------------------------------------------------

# noise, enc blocks and the bench's peak for one electron
proc encRatioControl {} {
    concat {{noise v(OUT) iq dec 20 1e3 1e9 1} {setplot previous}} \
        [measureBlock $::noiseBench enc] [measureBlock $::noiseBench peak] \
        [measureBlock $::noiseBench "enc, the ratio"] {{print enc_e}}
}

# White current 4kT/rn into an integrator of C, through H = s tau/(1+s tau)^2: the output
# variance is (4kT/rn)/C^2 * integral of tau^2/(1+(2 pi f tau)^2)^2 df = (4kT/rn) tau/(8 C^2),
# and the CR-RC peak for one electron is q/(C e), so ENC = (e/q) sqrt(kT tau/(2 rn)).
set encTau 100e-9
set encQ   1.602176634e-19

# kT at 27 C, ngspice's default
set encKT  [expr {1.380649e-23 * 300.15}]

# hand ENC of rn
proc encHand {rn} {
    expr {exp(1) / $::encQ * sqrt($::encKT * $::encTau / (2 * $rn))}
}

# rn for a hand ENC
proc encResistance {enc} {
    format %.6g [expr {$::encKT * $::encTau / (2 * ($enc * $::encQ / exp(1)) ** 2)}]
}

test measure-3.3 {enc: rn for a hand value of 120*1.02 e- gives above 120, within 3% of hand} -body {
    set rn [encResistance [expr {120 * 1.02}]]
    set out [measureRun enc_high [caseText integrator_noise.sp [list "rn = 4meg" "rn = $rn"]] \
        [encRatioControl]]
    set v [printed $out enc_e]
    set close [near enc_e $v [encHand $rn] 0.03]
    puts "enc_e: rn $rn, limit 120"
    list $close [expr {$v > 120}]
} -result {1 1}

test measure-3.4 {enc: rn for a hand value of 120*0.98 e- gives below 120} -body {
    set rn [encResistance [expr {120 * 0.98}]]
    set out [measureRun enc_low [caseText integrator_noise.sp [list "rn = 4meg" "rn = $rn"]] \
        [encRatioControl]]
    set v [printed $out enc_e]
    puts "enc_e: measured $v, limit 120 (hand [encHand $rn], rn $rn)"
    expr {$v < 120}
} -result 1

# ---------------------------------------------------------------------------
# body-noise stand-in of the noise bench
# ---------------------------------------------------------------------------

# op voltage and output noise density of tests/cases/body_noise.sp
proc bodyNoiseControl {} {
    list {op} {let a_v = v(a)} {print a_v} {noise v(a) i1 lin 3 1k 3k} {setplot previous} \
        {let vn_v_per_rthz = onoise_spectrum[0]} {print vn_v_per_rthz}
}

test measure-4.1 {body noise: noisy R beside a noiseless -R leaves 1 V on 1 MOhm and adds 4kT/R} \
    -body {
    set out [measureRun body_noise [caseText body_noise.sp {}] [bodyNoiseControl]]
    set hand [expr {sqrt(4 * $::encKT / 100e3) * 1e6}]
    list [near a_v [printed $out a_v] 1.0 1e-6] [near vn_v_per_rthz [printed $out vn_v_per_rthz] $hand 0.001]
} -result {1 1}

test measure-4.2 {body noise: R of 96.1k gives a density 2% above the hand value at 100k, outside 1%} \
    -body {
    set out [measureRun body_noise_off [caseText body_noise.sp {{rb = 100k} {rb = 96.1k}}] [bodyNoiseControl]]
    set hand [expr {sqrt(4 * $::encKT / 100e3) * 1e6}]
    near vn_v_per_rthz [printed $out vn_v_per_rthz] $hand 0.01
} -result 0

test measure-4.3 {body noise: a garbled -R value makes ngspice error and the run fail} -body {
    measureRun body_noise_garbled [caseText body_noise.sp {{-rb} {-rbx}}] [bodyNoiseControl]
} -returnCodes error -match glob -result {*Undefined parameter*rbx*}

removeDirectory measure
cleanupTests
