# ---------------------------------------------------------------------------
# inl.tcl    INL and recovery linearity of the inl bench
# ---------------------------------------------------------------------------

namespace eval consize::inl {}

# Return the least-squares line {slope intercept} of ys against xs.
proc consize::inl::fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "fit: needs two or more points and as many values as charges ($n and [llength $ys])"
    }
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} { error "fit: every charge is the same" }
    set slope [expr {$sxy / $sxx}]
    list $slope [expr {$my - $slope * $mx}]
}

# Return the deviation of largest magnitude of ys from their least-squares
# line against xs, with its sign: {x deviation}; the first of equal
# magnitudes is kept.
proc consize::inl::worstDeviation {xs ys} {
    lassign [fit $xs $ys] slope intercept
    set worst {}
    foreach x $xs y $ys {
        set d [expr {$y - ($slope * $x + $intercept)}]
        if {$worst eq "" || abs($d) > abs([lindex $worst 1])} {
            set worst [list $x $d]
        }
    }
    return $worst
}

# Return the INL in percent: the worst deviation of the amplitudes from
# their least-squares line in charge, over the amplitude at the largest
# charge.
proc consize::inl::inlPct {charges amplitudes} {
    checkNumbers $charges $amplitudes amplitude
    set top [lindex $amplitudes [lsearch -exact $charges [tcl::mathfunc::max {*}$charges]]]
    if {$top <= 0} { error "inl: the amplitude at the largest charge is not positive ($top)" }
    lassign [worstDeviation $charges $amplitudes] x d
    expr {100.0 * abs($d) / $top}
}

# Return the INL in percent over the largest amplitude: the worst deviation
# of the amplitudes from their least-squares line in charge, over the
# greatest of them (the shaper's peaks).
proc consize::inl::inlOfLargestPct {charges amplitudes} {
    checkNumbers $charges $amplitudes amplitude
    set largest [tcl::mathfunc::max {*}$amplitudes]
    if {$largest <= 0} { error "inl: the largest amplitude is not positive ($largest)" }
    lassign [worstDeviation $charges $amplitudes] x d
    expr {100.0 * abs($d) / $largest}
}

# Return the recovery non-linearity in percent: the worst deviation of the
# times over threshold from their least-squares line in charge, over the
# longest time.
proc consize::inl::recoveryPct {charges times} {
    checkNumbers $charges $times "time over threshold"
    set longest [tcl::mathfunc::max {*}$times]
    if {$longest <= 0} { error "recovery: the longest time is not positive ($longest)" }
    lassign [worstDeviation $charges $times] x d
    expr {100.0 * abs($d) / $longest}
}

# Return 1 when value is a plain decimal number (not nan or inf).
proc consize::inl::isNumber {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Fail unless charges and values are lists of numbers of one length, the
# charges distinct.
proc consize::inl::checkNumbers {charges values what} {
    if {[llength $charges] != [llength $values]} {
        error "[llength $charges] charges but [llength $values] values of $what"
    }
    foreach q $charges v $values {
        if {![isNumber $q]} { error "charge '$q' is not a number" }
        if {![isNumber $v]} { error "$what at $q e- is not a number: '$v'" }
    }
    if {[llength [lsort -unique -real $charges]] != [llength $charges]} {
        error "a charge is given twice: $charges"
    }
}

# Return the figures named in a run log: a dict name -> value of every line
# `name = number` whose name matches pattern (a regexp with one group, the
# charge). Fail on a matching line whose value is not a number.
proc consize::inl::readSeries {log pattern} {
    set result {}
    foreach line [split $log \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> name value]} continue
        if {![regexp "^${pattern}\$" $name -> charge]} continue
        if {![isNumber $value]} {
            error "$name: '$value' is not a number"
        }
        dict set result $charge $value
    }
    return $result
}

# Return the values of series (charge -> value) at each of charges, in
# order; fail naming the first charge that is missing.
proc consize::inl::valuesAt {series charges what} {
    lmap q $charges {
        if {![dict exists $series $q]} { error "no $what at $q e- in the run log" }
        dict get $series $q
    }
}
