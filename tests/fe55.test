# ---------------------------------------------------------------------------
# fe55.test     calibration and AC blocks of the fe55 bench
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchlib.tcl]

set fe55Bench [file join $root benches csa fe55.sp]

# ---------------------------------------------------------------------------
# calibration, C = N e / V
# ---------------------------------------------------------------------------

# Worked values: 1619 e- give 25 mV, a 0.1 V step 40 mV, so 1619 e- is a 62.5 mV step:
# C = 1619 * 1.602176634e-19 / 0.0625 = 2.593924e-16 / 0.0625 = 4.150278e-15 F.
test fe55-1.1 {calibration block: the hand value} -body {
    set control [concat {{let step_mv = 40.0} {set fe55_amplitude = 25.0}} \
        [measureBlock $fe55Bench calibration] {{print cinj_cal_f}}]
    set out [measureRun fe55_calibration [caseText injection_ac.sp {}] [concat {op} $control]]
    near cinj_cal_f [printed $out cinj_cal_f] 4.150278e-15 1e-5
} -result 1

test fe55-1.2 {calibration block: no step amplitude fails} -body {
    set control [concat {{set fe55_amplitude = 25.0}} \
        [measureBlock $fe55Bench calibration] {{print cinj_cal_f}}]
    measureRun fe55_calibration_missing [caseText injection_ac.sp {}] [concat {op} $control]
} -returnCodes error -match glob -result {fe55_calibration_missing: ngspice: Error: *}

# ---------------------------------------------------------------------------
# AC block: the charge into a held IN
# ---------------------------------------------------------------------------

# Worked values for injection_string.sp: units C = 12 fF, inner plates Cp = 0.5 fF, p = Cp/C
# = 1/24; INJ at 1 V, IN and OUT held. At cib, C v(cia) = (2C + Cp) v(cib); at cia,
# C = (2C + Cp) v(cia) - C v(cib). So v(cib) = 1 / ((2 + p)^2 - 1) = 576/1825 V and
# v(cia) = (2 + p) v(cib) = 1176/1825 V.
# Into IN: C v(cib) = 6912/1825 fF = 3.787397 fF (an ideal string: 4 fF).
# Into INJ: C (1 - v(cia)) = 7788/1825 fF = 4.267397 fF, the 0.48 fF more being Cp (v(cia) +
# v(cib)) into the inner plates, plus 0.5 fF from INJ to the held OUT: 4.767397 fF.
# A free OUT would move by 0.5/30.5 V and add 10 fF times that, 0.164 fF, into IN.
set intoIn  3.787397e-15
set intoInj 4.767397e-15

# Control lines: the calibration as given, the bench's AC block, its four figures printed.
proc acControl {calibrated} {
    concat [list "set cinj_cal = $calibrated"] \
        [measureBlock $::fe55Bench "injection capacitance"] \
        {{print cinj_ac_f} {print cinj_inj_side_f} {print cinj_err_signed_pct} {print cinj_err_pct}}
}

# Run the AC block on the string deck against a calibration of factor times the charge
# into IN; return the deck's output.
proc stringRun {name factor} {
    set calibrated [format %.9e [expr {$factor * $::intoIn}]]
    measureRun $name [caseText injection_string.sp {}] [acControl $calibrated]
}

test fe55-2.1 {AC block: the charge into IN and into INJ against the ladder within 0.1%} -body {
    set out [stringRun fe55_string 1.0]
    list [near cinj_ac_f [printed $out cinj_ac_f] $intoIn 1e-3] \
        [near cinj_inj_side_f [printed $out cinj_inj_side_f] $intoInj 1e-3]
} -result {1 1}

test fe55-2.2 {AC block: a calibration 10% high and 10% low, the error's sign and size} -body {
    set high [stringRun fe55_high 1.1]
    set low [stringRun fe55_low 0.9]
    lmap out [list $high $low] {
        list [format %.3f [printed $out cinj_err_signed_pct]] [format %.3f [printed $out cinj_err_pct]]
    }
} -result {{10.000 10.000} {-10.000 10.000}}

test fe55-2.3 {AC block: 3.01% past the calibration each way reads above 3, 2.99% below} -body {
    set result {}
    foreach {name factor} {fe55_past_high 1.0301 fe55_past_low 0.9699
            fe55_inside_high 1.0299 fe55_inside_low 0.9701} {
        set v [printed [stringRun $name $factor] cinj_err_pct]
        puts "$name: cinj_err_pct = $v"
        lappend result [format %.2f $v] [expr {$v > 3}]
    }
    set result
} -result {3.01 1 3.01 1 2.99 0 2.99 0}

test fe55-2.4 {AC block: a deck without the hold of IN fails} -body {
    set text [caseText injection_string.sp {
        "chold_in   IN        hold_in   {hold_f}\n" ""
        "vhold_in   hold_in   0         0 ac 0\n" ""}]
    measureRun fe55_no_hold $text [acControl 4e-15]
} -returnCodes error -match glob -result {fe55_no_hold: ngspice: Error: *}

test fe55-2.5 {AC block: no calibration fails} -body {
    set control [lrange [acControl 4e-15] 1 end]
    measureRun fe55_no_calibration [caseText injection_string.sp {}] $control
} -returnCodes error -match glob -result {fe55_no_calibration: ngspice: Error: *cinj_cal*}

test fe55-2.6 {AC block: a garbled calibration fails} -body {
    measureRun fe55_garbled [caseText injection_string.sp {}] [acControl nan]
} -returnCodes error -match glob -result {fe55_garbled: ngspice: Error: *nan*}

cleanupTests
