# ---------------------------------------------------------------------------
# shaper.tcl    CR-RC shaper: closed forms of the prediction
# ---------------------------------------------------------------------------

namespace eval consize::shaper {
    variable euler 2.718281828459045
}

# Fail unless both time constants are positive.
proc consize::shaper::checkTaus {tau1 tau2} {
    if {![string is double -strict $tau1] || ![string is double -strict $tau2] ||
            $tau1 <= 0 || $tau2 <= 0} {
        error "time constants must be positive ($tau1, $tau2)"
    }
}

# Return the unit CR-RC step response at time t: the CR stage of time
# constant tau1 and the RC stage of tau2 after a unit input step, that is
# tau1 / (tau1 - tau2) (e^(-t/tau1) - e^(-t/tau2)). Within fraction of each
# other it takes (tau1 / tau) (t / tau) e^(-t/tau) at their mean tau, which
# joins the general form to second order in their difference and is
# (t/tau) e^(-t/tau) when they are equal.
proc consize::shaper::response {tau1 tau2 t {fraction 1e-6}} {
    checkTaus $tau1 $tau2
    if {$t <= 0} {
        return 0.0
    }
    if {abs($tau1 - $tau2) < $fraction * max($tau1, $tau2)} {
        set tau [expr {($tau1 + $tau2) / 2.0}]
        return [expr {$tau1 / $tau * $t / $tau * exp(-$t / $tau)}]
    }
    expr {$tau1 / ($tau1 - $tau2) * (exp(-$t / $tau1) - exp(-$t / $tau2))}
}

# Return the time of the peak of the unit CR-RC step response:
# tau1 tau2 ln(tau1 / tau2) / (tau1 - tau2), and tau when the two are equal.
proc consize::shaper::peakTime {tau1 tau2 {fraction 1e-6}} {
    checkTaus $tau1 $tau2
    if {abs($tau1 - $tau2) < $fraction * max($tau1, $tau2)} {
        return [expr {($tau1 + $tau2) / 2.0}]
    }
    expr {$tau1 * $tau2 * log($tau1 / $tau2) / ($tau1 - $tau2)}
}

# Return the peak of the unit CR-RC step response (1/e when the two time
# constants are equal).
proc consize::shaper::peakFactor {tau1 tau2 {fraction 1e-6}} {
    response $tau1 $tau2 [peakTime $tau1 $tau2 $fraction] $fraction
}

# Return the steady output of the CR-RC stage of gain gain for an input
# ramp of slope (V/s): gain slope tau1, of the same sign as the slope.
proc consize::shaper::rampOffset {gain slope tau1} {
    if {$tau1 <= 0} {
        error "tau1 must be positive ($tau1)"
    }
    expr {$gain * $slope * $tau1}
}

# Return the recovery offset referred to charge (C): while the CSA
# discharges Cf at the constant current id, its output falls at id / Cf,
# and the offset over the peak per unit charge is id tau1 / peakFactor,
# which is e tau id when the two time constants are equal.
proc consize::shaper::recoveryOffsetCharge {id tau1 tau2 {fraction 1e-6}} {
    if {$id < 0} {
        error "the discharge current must not be negative ($id)"
    }
    expr {$id * $tau1 / [peakFactor $tau1 $tau2 $fraction]}
}
