# ---------------------------------------------------------------------------
# predict.test    CSA prediction arithmetic and its inputs
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

set consize::spice::runRoot [file join [temporaryDirectory] runs]
set designText [viewFile [file join $root design csa.tcl]]
set csaText [viewFile [file join $root cells csa sizes.tcl]]

# Return the error message of script, or "no error".
proc errorOf {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# Return 1 when a and b agree within rel.
proc near {a b rel} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

# Write text with the string map applied to a file in the test folder;
# fail if nothing changed.
proc variant {name text map} {
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "variant $name: the map changed nothing"
    }
    makeFile $changed $name
}

# ENC arithmetic
test predict-enc-hand {white series ENC of one input device against a hand calculation} -body {
    # gm 100 uS, C_T 300 fF, tau 100 ns, 300 K, gamma 2/3:
    # sv = 4 k 300 (2/3) / 1e-4 = 1.104519e-16 V^2/Hz
    # ENC = e C_T sqrt(sv / (8 tau)) / q = 2.718282 * 3e-13 * 1.175010e-5 / 1.602177e-19 = 59.806 e-
    set sv [expr {4 * 1.380649e-23 * 300 * 2.0 / 3.0 / 1e-4}]
    set enc [consize::csa::encSeriesWhite $sv 300e-15 100e-9]
    list [format %.2f $enc] [near $enc 59.806 0.001]
} -result {59.81 1}

test predict-enc-doubled-capacitance {twice C_T gives twice the series ENC} -body {
    set a [consize::csa::encSeriesWhite 1e-16 300e-15 100e-9]
    set b [consize::csa::encSeriesWhite 1e-16 600e-15 100e-9]
    format %.6f [expr {$b / $a}]
} -result 2.000000

test predict-enc-flicker-one-over-f {flicker with exponent 1: the weighted integral is K/2} -body {
    set kv 1e-12
    set enc [consize::csa::encSeriesFlicker $kv 300e-15 1.0 100e-9]
    set hand [expr {sqrt(exp(2) * 300e-15 * 300e-15 * $kv / 2) / 1.602176634e-19}]
    near $enc $hand 0.002
} -result 1

test predict-enc-flicker-exponent {a flicker exponent below 1 raises the ENC at 100 ns} -body {
    set a [consize::csa::encSeriesFlicker 1e-12 300e-15 1.0 100e-9]
    set b [consize::csa::encSeriesFlicker 1e-12 300e-15 0.84 100e-9]
    expr {$b > 2 * $a}
} -result 1

test predict-enc-parallel-hand {white parallel ENC against e^2 si tau / 8} -body {
    # si = 2 q 0.25 nA = 8.01088e-29 A^2/Hz
    # ENC = 2.718282 sqrt(8.01088e-29 * 1e-7 / 8) / q = 2.718282 * 1.000681e-18 / 1.602177e-19 = 16.978 e-
    set si [expr {2 * 1.602176634e-19 * 0.25e-9}]
    list [format %.2f [consize::csa::encParallelWhite $si 100e-9]] \
        [near [consize::csa::encParallelThrough $si 100e-9 {apply {w {expr {1.0}}}}] \
            [consize::csa::encParallelWhite $si 100e-9] 0.002]
} -result {16.98 1}

test predict-integral-remembered {an integral asked again has the same bits, also past the greatest count} -body {
    set f {apply {{x e} {expr {pow($x, 2 - $e) / pow(1 + $x * $x, 2)}}}}
    set saved $consize::csa::integralsMax
    set consize::csa::integralsMax 2
    array unset consize::csa::integrals
    set first [consize::csa::integrateLog $f 0.9]
    set result [list [expr {[binary format d $first] eq [binary format d [consize::csa::integrateLog $f 0.9]]}]]
    consize::csa::integrateLog $f 0.8
    lappend result [array size consize::csa::integrals]
    consize::csa::integrateLog $f 0.7
    lappend result [array size consize::csa::integrals] \
        [expr {[binary format d $first] eq [binary format d [consize::csa::integrateLog $f 0.9]]}]
    set consize::csa::integralsMax $saved
    set result
} -result {1 2 1 1}

test predict-feedback-transfer-limits {feedback transfers at low and high frequency} -body {
    set args {7e-9 3e-15 7e-9 8e-15}
    list [format %.3f [consize::csa::feedbackTransfer pair {*}$args 1.0]] \
        [format %.3f [consize::csa::feedbackTransfer tail {*}$args 1.0]] \
        [format %.3f [consize::csa::feedbackTransfer diode {*}$args 1.0]] \
        [format %.3f [consize::csa::feedbackTransfer pair {*}$args 1e12]] \
        [format %.3f [consize::csa::feedbackTransfer diode {*}$args 1e12]] \
        [format %.3f [consize::csa::feedbackTransfer sink {*}$args 1e6]]
} -result {1.000 0.000 1.000 1.000 0.000 1.000}

# rise time
test predict-rise-one-pole {one pole: 10-90% rise is ln(9) tau} -body {
    format %.4f [expr {[consize::csa::riseTwoPole 10e-9 0] / 10e-9}]
} -result 2.1972

test predict-rise-equal-poles {two equal poles: 10-90% rise is 3.358 tau} -body {
    format %.3f [expr {[consize::csa::riseTwoPole 10e-9 10e-9] / 10e-9}]
} -result 3.358

test predict-rise-pole-order {the rise does not depend on which pole is named first} -body {
    set a [consize::csa::riseTwoPole 10e-9 2e-9]
    set b [consize::csa::riseTwoPole 2e-9 10e-9]
    near $a $b 1e-6
} -result 1

# worst corner
set rows {
    {corner tt enc_e 70.0 rise_ns 25.0}
    {corner ss_hot enc_e 88.0 rise_ns 34.0}
    {corner tt_cold enc_e 64.0 rise_ns 26.0}
}
test predict-worst-both-orders {the worst corner is found whatever the order of the rows} -body {
    list [consize::csa::worst $rows enc_e max] [consize::csa::worst [lreverse $rows] enc_e max] \
        [consize::csa::worst $rows enc_e min] [consize::csa::worst [lreverse $rows] enc_e min]
} -result {{ss_hot 88.0} {ss_hot 88.0} {tt_cold 64.0} {tt_cold 64.0}}

test predict-worst-bad-sense {a sense other than max or min is an error} -body {
    errorOf {consize::csa::worst $rows enc_e worst}
} -result {sense 'worst' is not max or min}

# acceptance verdict
test predict-verdict-limit {an error just past 20% is a miss, just inside it is met} -body {
    list [consize::csa::verdict 20.1 20] [consize::csa::verdict -20.1 20] \
        [consize::csa::verdict 19.9 20] [consize::csa::verdict -19.9 20]
} -result {missed missed met met}

# design file
test predict-design-reads {the committed design file reads} -body {
    dict get [consize::csa::readDesign [file join $root design csa.tcl]] detector_capacitance
} -result 200e-15

test predict-design-missing-key {a missing key is an error that names it} -body {
    set path [variant design_missing.tcl $designText {"shaping_time             100e-9" ""}]
    errorOf {consize::csa::readDesign $path}
} -match glob -result {*design_missing.tcl: missing key 'shaping_time'}

test predict-design-garbled-value {a garbled value is an error that names its key} -body {
    set path [variant design_garbled.tcl $designText {"200e-15" "200x-15"}]
    errorOf {consize::csa::readDesign $path}
} -match glob -result {*key 'detector_capacitance' must be a positive number, not '200x-15'}

test predict-design-unknown-key {an unknown key is an error} -body {
    set path [variant design_unknown.tcl $designText {"polarity                 electrons" "polarity electrons kit nokit"}]
    errorOf {consize::csa::readDesign $path}
} -match glob -result {*unknown key 'kit'}

test predict-design-not-a-dict {a design file that is not key value pairs is an error} -body {
    set path [variant design_odd.tcl $designText {"polarity                 electrons" "polarity"}]
    errorOf {consize::csa::readDesign $path}
} -match glob -result {*design_odd.tcl: does not parse as a dict: *}

test predict-design-missing-file {a missing design file is an error} -body {
    errorOf {consize::csa::readDesign [file join [temporaryDirectory] none.tcl]}
} -match glob -result {*none.tcl: no such design file}

# sign-off values
test predict-values-garbled {a values file with a garbled value is an error} -body {
    set path [makeFile "row,where,value,unit,netlist\nrise_corners,tt,2x5,ns,layout\n" values.csv]
    errorOf {consize::csa::readValues $path}
} -match glob -result {*values.csv: line 2: value '2x5' is not a number}

test predict-values-quoted {a quoted field with a comma reads as one field} -body {
    set path [makeFile "row,where,value,unit,netlist\nbaseline_spread,\"tt, sigma of 40 samples\",0.013,V,layout\n" quoted.csv]
    dict keys [consize::csa::readValues $path]
} -result {{baseline_spread {tt, sigma of 40 samples}}}

test predict-values-missing {a missing values file is an error} -body {
    errorOf {consize::csa::readValues [file join [temporaryDirectory] none.csv]}
} -match glob -result {*none.csv: no such file*}

# the model on the committed cell
set design [consize::csa::readDesign [file join $root design csa.tcl]]
set csa [consize::sizes::read [file join $root cells csa sizes.tcl]]
set bias [consize::sizes::read [file join $root cells csa_bias sizes.tcl]]
set tt [consize::corners::find [consize::corners::read] tt]

test predict-currents {the bias ratios give the input device 7 IREF and the load IREF} -body {
    set c [consize::csa::currents $csa $bias $design 1.1e-6]
    list [format %.3g [dict get $c {csa m1}]] [format %.3g [dict get $c {csa m8}]] \
        [format %.3g [dict get $c {csa m3}]] [format %.3g [dict get $c {csa mft}]]
} -result {7.7e-06 1.1e-06 4.4e-06 5e-10}

test predict-off-grid-device {a device whose unit is off the tables' grid fails} -body {
    set changed [dict replace $csa devices [dict replace [dict get $csa devices] m1 \
        [dict replace [dict get $csa devices m1] wf 3e-6]]]
    errorOf {consize::csa::predict [file join $root build tables] $tt $changed $bias $design}
} -match glob -result {tt: m1: wf 3e-6 is not on the grid*}

test predict-missing-table {a missing table fails} -body {
    errorOf {consize::csa::predict [file join [temporaryDirectory] no_tables] $tt $csa $bias $design}
} -match glob -result {*no table for * at tt_27*}

test predict-unequal-mirror {a mirror of unequal units is an error} -body {
    set changed [dict replace $csa devices [dict replace [dict get $csa devices] m8 \
        [dict replace [dict get $csa devices m8] l 1e-6]]]
    string equal [errorOf {consize::csa::currents $changed $bias $design 1.1e-6}] \
        "mirror mpd -> m8: unequal units (l [dict get $bias devices mpd l] and 1e-6)"
} -result 1

test predict-headroom {a device pushed out of saturation fails loudly} -body {
    set tight [dict replace $design baseline_level 0.55]
    errorOf {consize::csa::predict [file join $root build tables] $tt $csa $bias $tight}
} -match regexp -result {^tt: (m6|m3|m4).*(out of saturation|cannot keep VDS|leaves saturation)}

file delete -force $consize::spice::runRoot
cleanupTests
