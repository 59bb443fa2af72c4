# ---------------------------------------------------------------------------
# tablecheck.tcl    table look-ups against direct device runs
# ---------------------------------------------------------------------------

namespace eval consize::tablecheck {
    # drawn gm/ID targets, 1/V
    variable gmIdRange {4.0 24.0}
    # drawn unit counts, none on a grid
    variable mRange {1 16}
    # figures outside this error, in percent, are counted as misses
    variable limitPct 2.0
}

# Return the deck of one device of m units at a bias (magnitudes), with an
# AC source of 1 V on the terminal drive (g, d, s or b) and the control
# lines given; sources turned round for the pfet as in consize characterise.
proc consize::tablecheck::directDeck {device corner l wf m vgs vds vsb drive control} {
    if {![regexp {^([a-z]+)_(m?[0-9]+)$} $corner -> process tempName]} {
        error "corner '$corner' is not process_temp"
    }
    set temp [consize::characterise::tempValue $tempName]
    consize::characterise::checkCorner $device $process $temp
    set model [consize::characterise::model $device]
    set sd $consize::netlist::sdLength
    set a [expr {$wf * 1e6 * $sd}]
    set p [expr {2 * ($wf * 1e6 + $sd)}]
    foreach terminal {g d s b} { set ac($terminal) "" }
    set ac($drive) " ac 1"
    set deck "* direct run of $device at $corner\n"
    append deck ".lib [consize::characterise::modelLibrary] $process\n.temp $temp\n"
    if {[string match pfet* $device]} {
        append deck "vg 0 g dc $vgs$ac(g)\nvd sense d dc $vds$ac(d)\nvb b 0 dc $vsb$ac(b)\n"
    } else {
        append deck "vg g 0 dc $vgs$ac(g)\nvd d sense dc $vds$ac(d)\nvb 0 b dc $vsb$ac(b)\n"
    }
    append deck "vs s 0 dc 0$ac(s)\nvsense sense 0 dc 0\nhout out 0 vsense 1\n"
    append deck [format "x1 d g s b %s W=%.6g L=%.6g nf=1 ad=%.6g as=%.6g pd=%.6g ps=%.6g m=%d\n" \
        $model [expr {$wf * 1e6}] [expr {$l * 1e6}] $a $a $p $p $m]
    append deck ".control\n$control\n.endc\n.end\n"
    return $deck
}

# Return the drain current and gm that a direct .op of m units at a bias
# reports for the device, the quantities the tables hold: a dict id, gm.
proc consize::tablecheck::direct {name device corner l wf m vgs vds vsb} {
    set model [consize::characterise::model $device]
    set control "op
let id_A = abs(@m.x1.m$model\[id\])
let gm_S = @m.x1.m$model\[gm\]
print id_A gm_S"
    set values [dict get [consize::spice::run $name \
        [directDeck $device $corner $l $wf $m $vgs $vds $vsb g $control]] values]
    foreach key {id_a gm_s} {
        if {![dict exists $values $key]} {
            error "direct run $name printed no $key"
        }
    }
    dict create id [dict get $values id_a] gm [dict get $values gm_s]
}

# Return count points drawn from seed: device, corner, L and Wf on the grid;
# VDS (within vdsRange, the whole grid when empty), VSB and gm/ID off it; m
# a whole number. The same seed gives the same points.
proc consize::tablecheck::draw {seed count {vdsRange {}}} {
    variable gmIdRange
    variable mRange
    if {![string is integer -strict $seed] || ![string is integer -strict $count] || $count < 1} {
        error "seed '$seed' and count '$count' must be whole numbers, count at least 1"
    }
    set vdsList $consize::characterise::vdsList
    set vsbList $consize::characterise::vsbList
    if {$vdsRange eq ""} {
        set vdsRange [list [lindex $vdsList 0] [lindex $vdsList end]]
    }
    lassign $vdsRange vdsLo vdsHi
    if {[llength $vdsRange] != 2 || ![string is double -strict $vdsLo] || ![string is double -strict $vdsHi]
            || $vdsLo < [lindex $vdsList 0] || $vdsHi > [lindex $vdsList end] || $vdsLo >= $vdsHi} {
        error "VDS range '$vdsRange' is not two rising values within the grid\
([lindex $vdsList 0] to [lindex $vdsList end] V)"
    }
    set corners {}
    foreach process $consize::characterise::processes {
        foreach temp $consize::characterise::temps {
            lappend corners ${process}_[consize::characterise::tempName $temp]
        }
    }
    expr {srand($seed)}
    set points {}
    for {set k 0} {$k < $count} {incr k} {
        set device [pick $consize::characterise::devices]
        set corner [pick $corners]
        set l [expr {[pick $consize::characterise::lengths] * 1e-6}]
        set wf [expr {[pick [dict get $consize::characterise::widths $device]] * 1e-6}]
        set vds [offGrid $vdsLo $vdsHi $vdsList]
        set vsb [offGrid [lindex $vsbList 0] [lindex $vsbList end] $vsbList]
        lassign $gmIdRange lo hi
        set gmId [format %.3f [expr {$lo + ($hi - $lo) * rand()}]]
        lassign $mRange mLo mHi
        set m [expr {$mLo + int(($mHi - $mLo + 1) * rand())}]
        lappend points [dict create device $device corner $corner l $l wf $wf \
            vds $vds vsb $vsb gm_id $gmId m $m]
    }
    return $points
}

# Return one element of list, drawn at random.
proc consize::tablecheck::pick {list} {
    lindex $list [expr {int([llength $list] * rand())}]
}

# Return a value drawn between lo and hi, to the mV, at least 5 mV from
# every grid value.
proc consize::tablecheck::offGrid {lo hi grid} {
    while 1 {
        set v [format %.3f [expr {$lo + ($hi - $lo) * rand()}]]
        set near 0
        foreach g $grid {
            if {abs($v - $g) < 0.005} { set near 1 }
        }
        if {!$near} { return $v }
    }
}

# Check one point: the table's answer (by gm/ID) against a direct run of m
# units at the table's VGS. Return a dict: the point, then either refused
# (the reason) or vgs, vdsat (the table's), id_table, gm_table, id_direct, gm_direct, id_err_pct,
# gm_err_pct.
proc consize::tablecheck::check {tables point name} {
    dict with point {}
    set table [consize::lookup::load $tables $device $corner]
    set query [dict create l $l wf $wf vds $vds vsb $vsb gm_id $gm_id]
    if {[catch {consize::lookup::point $table $query} unit]} {
        return [dict replace $point refused $unit]
    }
    set vgs [format %.6f [dict get $unit vgs]]
    set measured [direct $name $device $corner $l $wf $m $vgs $vds $vsb]
    set id [expr {$m * [dict get $unit id]}]
    set gm [expr {$m * [dict get $unit gm]}]
    dict replace $point vgs $vgs vdsat [dict get $unit vdsat] id_table $id gm_table $gm \
        id_direct [dict get $measured id] gm_direct [dict get $measured gm] \
        id_err_pct [errorPct $id [dict get $measured id]] \
        gm_err_pct [errorPct $gm [dict get $measured gm]]
}

# Check every point, one table at a time (each table is dropped from memory
# after its points); call report with the index and result of each point as
# it is done. Return the results in the order of the points.
proc consize::tablecheck::run {tables points {report {}}} {
    set order {}
    set k 0
    foreach point $points {
        dict lappend order [list [dict get $point device] [dict get $point corner]] $k
        incr k
    }
    foreach key [lsort [dict keys $order]] {
        lassign $key device corner
        foreach k [dict get $order $key] {
            set result($k) [check $tables [lindex $points $k] tables_check_[expr {$k + 1}]]
            if {$report ne ""} {
                {*}$report [expr {$k + 1}] $result($k)
            }
        }
        consize::lookup::unload $tables $device $corner
    }
    lmap k [lsort -integer [array names result]] {set result($k)}
}

# Return the error of a against the reference b, in percent.
proc consize::tablecheck::errorPct {a b} {
    if {$b == 0} {
        error "reference value is zero"
    }
    expr {100.0 * ($a - $b) / $b}
}

# Return the line that reports one checked point.
proc consize::tablecheck::line {result} {
    dict with result {}
    set where [format "%s %-6s L=%-4g Wf=%-4g VDS=%.3f VSB=%.3f gm/ID=%-6s m=%-2d" \
        $device $corner [expr {$l * 1e6}] [expr {$wf * 1e6}] $vds $vsb $gm_id $m]
    if {[info exists refused]} {
        return "$where refused: $refused"
    }
    format "%s VGS=%.4f VDSAT=%.3f ID %+6.2f%% gm %+6.2f%%" $where $vgs $vdsat $id_err_pct $gm_err_pct
}

# Return the summary of checked results as name = number lines: counts, the
# worst ID and gm errors (signed, largest magnitude) and the misses.
proc consize::tablecheck::summary {results} {
    variable limitPct
    set answered 0
    set refused 0
    set misses 0
    set worstId 0.0
    set worstGm 0.0
    foreach result $results {
        if {[dict exists $result refused]} {
            incr refused
            continue
        }
        incr answered
        set eId [dict get $result id_err_pct]
        set eGm [dict get $result gm_err_pct]
        if {abs($eId) > abs($worstId)} { set worstId $eId }
        if {abs($eGm) > abs($worstGm)} { set worstGm $eGm }
        if {abs($eId) > $limitPct || abs($eGm) > $limitPct} { incr misses }
    }
    list "points_answered = $answered" "points_refused = $refused" \
        [format "worst_id_err_pct = %+.3f" $worstId] [format "worst_gm_err_pct = %+.3f" $worstGm] \
        "points_outside_limit = $misses" "limit_pct = $limitPct"
}
