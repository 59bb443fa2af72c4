# ---------------------------------------------------------------------------
# sf.tcl    source-follower buffer: sizing and step prediction
# ---------------------------------------------------------------------------

namespace eval consize::sf {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # design inputs: key -> kind
    variable designKeys {
        pixel_capacitance   positive
        column_capacitance  positive
        supply              positive
        reset_level         positive
        reset_current       positive
        reset_vsd           positive
        follower_current    positive
        step                positive
        tau1_target         positive
        tau2_target         positive
        follower_gain_min   positive
        equal_tau_fraction  positive
    }

    # unit grid of the candidates: the device tables' lengths and widths
    variable lengths {0.15e-6 0.18e-6 0.25e-6 0.35e-6 0.5e-6 0.75e-6 1e-6 1.5e-6 2e-6 4e-6}
    variable widths  {0.55e-6 1e-6 2e-6 4e-6}
    variable counts  {1 2 3 4}

    # saturation margin of the reset device at every corner
    variable saturationMargin 0.05

    # ports and devices of the cell
    variable ports {PIX COL RST VRST VDD VSS}
    variable model sky130_fd_pr__pfet_01v8

    # prediction.csv columns
    variable columns {
        corner process temp_c vdd_v reset_level_v reset_vsd_v reset_current_a
        follower_current_a step_v equal_tau_fraction
        reset_vsg_v reset_vdsat_v reset_gds_s reset_cdd_f pixel_v c1_f tau1_s
        follower_vsg_v column_v follower_vsb_v follower_gm_s follower_gmb_s follower_gds_s
        follower_cgg_f follower_cgs_f gain r2_ohm c2_f tau2_s
    }
}

# ---------------------------------------------------------------------------
# design inputs
# ---------------------------------------------------------------------------

# Read the design file at path; return its dict. A missing, unknown or
# garbled key is an error that names it.
proc consize::sf::readDesign {path} {
    variable designKeys
    set design [consize::sizes::readDesign $path $designKeys]
    if {[dict get $design reset_vsd] >= [dict get $design reset_level]} {
        error "$path: reset_vsd must lie below reset_level"
    }
    return $design
}

# ---------------------------------------------------------------------------
# step response
# ---------------------------------------------------------------------------

# Return the column line's change at time t after a step k on the reset
# device: A k times the response of the two buffered RC stages.
proc consize::sf::response {gain k tau1 tau2 t fraction} {
    expr {$gain * $k * [consize::csa::stepResponse $tau1 $tau2 $t $fraction]}
}

# ---------------------------------------------------------------------------
# operating point and prediction
# ---------------------------------------------------------------------------

# Return the prediction of the cell's devices at corner: a dict with the
# columns of prediction.csv.
proc consize::sf::predict {tables corner design reset follower} {
    set vdd [dict get $corner vdd]
    set level [dict get $design reset_level]
    set vsd [dict get $design reset_vsd]
    set cname [dict get $corner name]

    # reset device: source and well on VRST, VSD held at reset_vsd by the bench
    set r [consize::csa::look $tables $corner mr $reset [dict get $design reset_current] $vsd 0.0]
    set pixel [expr {$level - $vsd}]

    # follower: source on the column line, well on VDD, drain on VSS
    set vsg 0.7
    for {set k 0} {$k < 8} {incr k} {
        set column [expr {$pixel + $vsg}]
        set f [consize::csa::look $tables $corner mf $follower [dict get $design follower_current] \
            $column [expr {$vdd - $column}]]
        set vsg [dict get $f vgs]
    }
    set column [expr {$pixel + $vsg}]
    set gm [dict get $f gm]
    set gmb [dict get $f gmb]
    set gds [dict get $f gds]
    set conductance [expr {$gm + $gmb + $gds}]
    set gain [expr {$gm / $conductance}]

    # C1: pixel node, the reset drain, the follower's gate (its source side
    # bootstrapped by the gain); C2: column line, the follower's source
    # junction (taken equal to its drain junction) and its gate-source part
    set cgsF [dict get $f cgs]
    set cggF [dict get $f cgg]
    set junction [expr {[dict get $f cdd] - [dict get $f cgd]}]
    set c1 [expr {[dict get $design pixel_capacitance] + [dict get $r cdd] + $cggF - $gain * $cgsF}]
    set c2 [expr {[dict get $design column_capacitance] + $junction + $cgsF}]
    set gdsR [dict get $r gds]
    dict create \
        corner $cname process [dict get $corner process] temp_c [dict get $corner temp] \
        vdd_v $vdd reset_level_v $level reset_vsd_v $vsd \
        reset_current_a [dict get $design reset_current] \
        follower_current_a [dict get $design follower_current] \
        step_v [dict get $design step] equal_tau_fraction [dict get $design equal_tau_fraction] \
        reset_vsg_v [dict get $r vgs] reset_vdsat_v [dict get $r vdsat] reset_gds_s $gdsR \
        reset_cdd_f [dict get $r cdd] pixel_v $pixel c1_f $c1 tau1_s [expr {$c1 / $gdsR}] \
        follower_vsg_v $vsg column_v $column follower_vsb_v [expr {$vdd - $column}] \
        follower_gm_s $gm follower_gmb_s $gmb follower_gds_s $gds \
        follower_cgg_f $cggF follower_cgs_f $cgsF gain $gain r2_ohm [expr {1.0 / $conductance}] \
        c2_f $c2 tau2_s [expr {$c2 / $conductance}]
}

# ---------------------------------------------------------------------------
# sizing
# ---------------------------------------------------------------------------

# Return the device dict of a unit choice for the named role.
proc consize::sf::device {role wf l m} {
    variable model
    switch -- $role {
        reset    { set terms {d PIX g RST s VRST b VRST} }
        follower { set terms {d VSS g PIX s COL b VDD} }
        default  { error "no device role '$role'" }
    }
    dict create model $model wf $wf l $l {*}$terms m $m role $role
}

# Return every unit choice of the grid as a device dict of role.
proc consize::sf::candidates {role} {
    variable lengths
    variable widths
    variable counts
    set result {}
    foreach l $lengths {
        foreach wf $widths {
            foreach m $counts {
                lappend result [device $role $wf $l $m]
            }
        }
    }
    return $result
}

# Return the gate area of a device (m2).
proc consize::sf::gateArea {dev} {
    expr {[dict get $dev m] * [dict get $dev wf] * [dict get $dev l]}
}

# Return the scored candidates ({candidate figure area} triples) in the order
# of choice: the figure nearest target first, then the smaller area, then
# the earlier candidate.
proc consize::sf::ranked {scored target} {
    set keyed {}
    set index 0
    foreach item $scored {
        lassign $item candidate figure area
        if {$figure <= 0} {
            error "candidate [incr index] has figure $figure, not a positive time"
        }
        lappend keyed [list [format %.9f [expr {abs(log($figure / $target))}]] $area \
            [incr index] $candidate]
    }
    lmap item [lsort -real -index 0 [lsort -real -index 1 [lsort -integer -index 2 $keyed]]] {
        lindex $item 3
    }
}

# Return the first of candidates (in the order of choice) for which test,
# called with a candidate appended, holds at every corner.
proc consize::sf::firstPassing {candidates test what} {
    foreach candidate $candidates {
        if {[{*}$test $candidate]} {
            return $candidate
        }
    }
    error "no $what candidate holds at every corner"
}

# Return 1 when the prediction of the two devices meets check (a command
# given the design and the prediction) at every corner; candidate is the
# device of role, fixed the other one.
proc consize::sf::holds {tables corners design check role fixed candidate} {
    if {$role eq "follower"} {
        lassign [list $fixed $candidate] reset follower
    } else {
        lassign [list $candidate $fixed] reset follower
    }
    foreach corner $corners {
        if {[catch {predict $tables $corner $design $reset $follower} p] ||
                ![{*}$check $design $p]} {
            return 0
        }
    }
    return 1
}

# Return 1 when the follower keeps the least gain.
proc consize::sf::keepsGain {design p} {
    expr {[dict get $p gain] >= [dict get $design follower_gain_min]}
}

# Return 1 when the reset device is in saturation with the margin.
proc consize::sf::saturated {design p} {
    variable saturationMargin
    expr {[dict get $p reset_vsd_v] >= [dict get $p reset_vdsat_v] + $saturationMargin}
}

# Return the follower with tau2 at tt nearest its target that keeps the
# gain at every corner, and the reset device with tau1 at tt nearest its
# target that is in saturation at every corner: {reset follower}.
proc consize::sf::size {tables corners design} {
    set tt [consize::corners::find $corners tt]

    # the follower is chosen before the reset device, with a mid-grid one in C1
    set probe [device reset 1e-6 0.5e-6 1]

    set scored {}
    foreach follower [candidates follower] {
        if {![catch {predict $tables $tt $design $probe $follower} p]} {
            lappend scored [list $follower [dict get $p tau2_s] [gateArea $follower]]
        }
    }
    set follower [firstPassing [ranked $scored [dict get $design tau2_target]] \
        [list holds $tables $corners $design keepsGain follower $probe] follower]

    set scored {}
    foreach reset [candidates reset] {
        if {![catch {predict $tables $tt $design $reset $follower} p]} {
            lappend scored [list $reset [dict get $p tau1_s] [gateArea $reset]]
        }
    }
    set reset [firstPassing [ranked $scored [dict get $design tau1_target]] \
        [list holds $tables $corners $design saturated reset $follower] reset]
    list $reset $follower
}

# ---------------------------------------------------------------------------
# files
# ---------------------------------------------------------------------------

# Return the sizes dict of the cell.
proc consize::sf::sizes {reset follower} {
    variable ports
    dict create cell sf ports $ports devices [dict create mr $reset mf $follower]
}

# Write prediction rows to path as CSV.
proc consize::sf::writeCsv {path rows source} {
    variable columns
    consize::spice::writeCsv $path "generated by consize sf from $source: one row per corner, SI units" \
        $columns $rows
}

# Read prediction.csv at path; return a dict corner -> row dict. A missing
# file, column or corner, or a field that is not a number, is an error.
proc consize::sf::readCsv {path} {
    variable columns
    if {![file isfile $path]} {
        error "$path: no such prediction file (run consize sf)"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set lines [lsearch -all -inline -not -regexp $lines {^\s*#}]
    if {[llength $lines] < 2} {
        error "$path: no prediction rows"
    }
    set header [split [lindex $lines 0] ,]
    foreach c $columns {
        if {$c ni $header} {
            error "$path: no column $c"
        }
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path: row $number has [llength $fields] fields, not [llength $header]"
        }
        set row {}
        foreach c $header v $fields {
            if {$c ni {corner process} && ![isFinite $v]} {
                error "$path: row $number: $c '$v' is not a number"
            }
            dict set row $c $v
        }
        dict set rows [dict get $row corner] $row
    }
    return $rows
}

# Size the cell from the design file at path, write cells/sf/sizes.tcl
# (when its text changes) and build/sf/prediction.csv under root. Return
# {written-paths rows}.
proc consize::sf::run {path tables root} {
    set design [readDesign $path]
    set corners [consize::corners::read [file join $root signoff sf.limits.toml]]
    lassign [size $tables $corners $design] reset follower
    set rows {}
    foreach corner $corners {
        lappend rows [predict $tables $corner $design $reset $follower]
    }
    set source [string map [list $root/ {}] [file normalize $path]]
    set sizesPath [file join $root cells sf sizes.tcl]
    set text [consize::size::text [sizes $reset $follower] $source sf]\n
    set written {}
    if {[consize::size::writeChanged $sizesPath $text]} {
        lappend written $sizesPath
    }
    set csv [file join $root build sf prediction.csv]
    writeCsv $csv $rows $source
    lappend written $csv
    list $written $rows
}

# ---------------------------------------------------------------------------
# bench figures
# ---------------------------------------------------------------------------

# Return 1 when text is a finite number (Tcl reads nan and inf as doubles).
proc consize::sf::isFinite {text} {
    expr {[string is double -strict $text] &&
          ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}
}

# Read the step bench's wave file (wrdata with one scale: a names line, then
# time, v(COL), v(PIX), v(VRST)); return a dict of lists t col pix vrst.
proc consize::sf::readWave {path} {
    if {![file isfile $path]} {
        error "$path: no wave file"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower $names] ne [string tolower {time v(COL) v(PIX) v(VRST)}]} {
        error "$path: columns '$names', not time v(COL) v(PIX) v(VRST)"
    }
    set wave [dict create t {} col {} pix {} vrst {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path: line $number has [llength $fields] fields, not 4"
        }
        foreach key {t col pix vrst} v $fields {
            if {![isFinite $v]} {
                error "$path: line $number: '$v' is not a number"
            }
            dict lappend wave $key $v
        }
    }
    if {[llength [dict get $wave t]] < 10} {
        error "$path: [llength [dict get $wave t]] points, too few for a step"
    }
    return $wave
}

# Return the value of ys at time t, linear between the samples of ts.
proc consize::sf::valueAt {ts ys t} {
    set n [llength $ts]
    if {$t <= [lindex $ts 0]} { return [lindex $ys 0] }
    if {$t >= [lindex $ts end]} { return [lindex $ys end] }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $ts $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $ts $lo]
    set t1 [lindex $ts $hi]
    set y0 [lindex $ys $lo]
    expr {$y0 + ([lindex $ys $hi] - $y0) * ($t - $t0) / ($t1 - $t0)}
}

# Return the step of a wave: {t0 k base}, where t0 is the time at which VRST
# crosses the middle of its step, k its height, base the column line's level
# before it.
proc consize::sf::stepOf {wave} {
    set ts [dict get $wave t]
    set vs [dict get $wave vrst]
    set low [lindex $vs 0]
    set high [lindex $vs end]
    set k [expr {$high - $low}]
    if {abs($k) < 1e-6} {
        error "VRST does not step ([format %.4g $low] to [format %.4g $high] V)"
    }
    set middle [expr {($low + $high) / 2.0}]
    set t0 ""
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set a [expr {[lindex $vs $i-1] - $middle}]
        set b [expr {[lindex $vs $i] - $middle}]
        if {$a * $b <= 0 && $a != $b} {
            set ta [lindex $ts $i-1]
            set t0 [expr {$ta + ([lindex $ts $i] - $ta) * $a / ($a - $b)}]
            break
        }
    }
    if {$t0 eq ""} {
        error "VRST never crosses the middle of its step"
    }
    list $t0 $k [valueAt $ts [dict get $wave col] [expr {$t0 - 1e-9}]]
}

# Return the measured change of the column line on the window of the
# prediction row: {times changes}, from t0 to t0 + 5 max(tau1, tau2) on the
# wave's own samples.
proc consize::sf::window {wave row} {
    lassign [stepOf $wave] t0 k base
    set span [expr {5 * max([dict get $row tau1_s], [dict get $row tau2_s])}]
    if {[lindex [dict get $wave t] end] < $t0 + $span} {
        error "the wave ends at [format %.4g [lindex [dict get $wave t] end]] s, before\
t0 + 5 max(tau1, tau2) = [format %.4g [expr {$t0 + $span}]] s"
    }
    set times {}
    set changes {}
    foreach t [dict get $wave t] v [dict get $wave col] {
        if {$t < $t0 || $t > $t0 + $span} continue
        lappend times [expr {$t - $t0}]
        lappend changes [expr {$v - $base}]
    }
    list $times $changes
}

# Return match_pct: the largest deviation of the measured change from the
# prediction over 0 to 5 max(tau1, tau2), over A k of the prediction.
proc consize::sf::matchPct {wave row} {
    lassign [stepOf $wave] t0 k base
    set step [dict get $row step_v]
    if {abs($k - $step) > 1e-3 * abs($step)} {
        error "the bench steps VRST by [format %.6g $k] V, the prediction by $step V"
    }
    lassign [window $wave $row] times changes
    set gain [dict get $row gain]
    set worst 0.0
    foreach t $times v $changes {
        set p [response $gain $step [dict get $row tau1_s] [dict get $row tau2_s] $t \
            [dict get $row equal_tau_fraction]]
        set worst [expr {max($worst, abs($v - $p))}]
    }
    expr {100.0 * $worst / abs($gain * $step)}
}

# Return the sum of squared residuals of the two-pole step p0 (1 - ...) with
# time constants exp(u1) and exp(u2) against times and values.
proc consize::sf::residual {params times values} {
    lassign $params p0 u1 u2
    set tau1 [expr {exp($u1)}]
    set tau2 [expr {exp($u2)}]
    set sum 0.0
    foreach t $times v $values {
        set d [expr {$v - $p0 * [consize::csa::stepResponse $tau1 $tau2 $t 1e-6]}]
        set sum [expr {$sum + $d * $d}]
    }
    return $sum
}

# Return the minimum of residual from start by Nelder-Mead with the given
# initial steps, after count iterations: {params value}.
proc consize::sf::simplex {start steps times values count} {
    set n [llength $start]
    set points [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set p $start
        lset p $i [expr {[lindex $p $i] + [lindex $steps $i]}]
        lappend points $p
    }
    set scored {}
    foreach p $points {
        lappend scored [list [residual $p $times $values] $p]
    }
    for {set iteration 0} {$iteration < $count} {incr iteration} {
        set scored [lsort -real -index 0 $scored]
        set worst [lindex $scored end 1]
        set worstValue [lindex $scored end 0]
        set centre [lrepeat $n 0.0]
        foreach item [lrange $scored 0 end-1] {
            set p [lindex $item 1]
            for {set i 0} {$i < $n} {incr i} {
                lset centre $i [expr {[lindex $centre $i] + [lindex $p $i] / $n}]
            }
        }
        set reflected [lmap c $centre w $worst {expr {2 * $c - $w}}]
        set rValue [residual $reflected $times $values]
        if {$rValue < [lindex $scored 0 0]} {
            set expanded [lmap c $centre w $worst {expr {3 * $c - 2 * $w}}]
            set eValue [residual $expanded $times $values]
            if {$eValue < $rValue} {
                lset scored end [list $eValue $expanded]
            } else {
                lset scored end [list $rValue $reflected]
            }
        } elseif {$rValue < [lindex $scored end-1 0]} {
            lset scored end [list $rValue $reflected]
        } else {
            set contracted [lmap c $centre w $worst {expr {($c + $w) / 2.0}}]
            set cValue [residual $contracted $times $values]
            if {$cValue < $worstValue} {
                lset scored end [list $cValue $contracted]
            } else {
                set best [lindex $scored 0 1]
                set shrunk [list [lindex $scored 0]]
                foreach item [lrange $scored 1 end] {
                    set p [lmap b $best q [lindex $item 1] {expr {($b + $q) / 2.0}}]
                    lappend shrunk [list [residual $p $times $values] $p]
                }
                set scored $shrunk
            }
        }
    }
    set scored [lsort -real -index 0 $scored]
    list [lindex $scored 0 1] [lindex $scored 0 0]
}

# Return the two time constants fitted to the measured change on the window
# of the prediction row, greater first.
proc consize::sf::fitTaus {times values row} {
    lrange [fitStep $times $values $row] 1 2
}

# Return the fitted step {p0 tau_slow tau_fast} of the measured change on the
# window of the prediction row, from starts at the predicted time constants
# set a factor 1.5 apart each way.
proc consize::sf::fitStep {times values row} {
    set tau1 [dict get $row tau1_s]
    set tau2 [dict get $row tau2_s]
    set amplitude [expr {[dict get $row gain] * [dict get $row step_v]}]
    set best ""
    foreach {a b} [list [expr {$tau1 * 1.5}] [expr {$tau2 / 1.5}] \
            [expr {$tau1 / 1.5}] [expr {$tau2 * 1.5}]] {
        if {abs($a - $b) < 0.05 * max($a, $b)} { set b [expr {$b * 0.8}] }
        set start [list $amplitude [expr {log($a)}] [expr {log($b)}]]
        set steps [list [expr {0.1 * $amplitude}] 0.3 -0.3]
        lassign [simplex $start $steps $times $values 400] params value
        if {$best eq "" || $value < $bestValue} {
            set best $params
            set bestValue $value
        }
    }
    lassign $best p0 u1 u2
    list $p0 {*}[lsort -real -decreasing [list [expr {exp($u1)}] [expr {exp($u2)}]]]
}

# Return tau_err_pct: the greater error of the fitted time constants
# against the predicted ones, each pair taken greater first.
proc consize::sf::tauErrPct {fitted row} {
    set predicted [lsort -real -decreasing [list [dict get $row tau1_s] [dict get $row tau2_s]]]
    set worst 0.0
    foreach f $fitted p $predicted {
        set worst [expr {max($worst, 100.0 * abs($f - $p) / $p)}]
    }
    return $worst
}
