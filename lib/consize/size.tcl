# ---------------------------------------------------------------------------
# size.tcl    csa and csa_bias sized from the design inputs
# ---------------------------------------------------------------------------

namespace eval consize::size {
    # search grid of the input device
    variable inputLengths {0.35e-6 0.5e-6 0.75e-6}
    variable inputWidths  {2e-6 4e-6}
    variable inputCounts  {6 8 10 12 14 15 16 18 20}

    # MIM strings: units in series and the unit side grid (um)
    variable cfCounts   {3 4 5}
    variable cinjCounts {2 3 4}
    variable sideMin    2.0
    variable sideMax    6.0
    variable sideStep   0.01

    # corners of each row's worst case
    variable encCorners  {tt_hot ff_hot fs_hot ss_hot sf_hot}
    variable riseCorners {ss_hot sf_hot}

    # corners of the search: the worst ENC and rise of the hand-set cut's
    # prediction both fall at the hot corners with low Cf
    variable searchCorners {ss_hot sf_hot}

    # the input device that the first Cf is found with
    variable referenceInput {4e-6 0.5e-6 15}
}

# ---------------------------------------------------------------------------
# the topology: every size that the search does not choose
# ---------------------------------------------------------------------------

# Return the csa sizes dict for the choices: input {wf l m}, sinks (units
# per sink group), cf {count side}, cinj {count side} (sides in m).
proc consize::size::csaSizes {input sinks cf cinj} {
    lassign $input wf l m
    set devices [dict create]
    dict set devices m1 [list model sky130_fd_pr__pfet_01v8 d f2 g IN s VDD b VDD wf $wf l $l m $m role input]
    dict set devices m3 [list model sky130_fd_pr__nfet_01v8 d f2 g VBN s s3 b VSS wf 1e-6 l 2e-6 m $sinks role sink]
    dict set devices m4 [list model sky130_fd_pr__nfet_01v8 d f2 g VBN s s4 b VSS wf 1e-6 l 2e-6 m $sinks role sink]
    dict set devices r3 [list model sky130_fd_pr__res_xhigh_po_0p35 p s3 n VSS b VSS l 10.5e-6 m 1 role degeneration]
    dict set devices r4 [list model sky130_fd_pr__res_xhigh_po_0p35 p s4 n VSS b VSS l 10.5e-6 m 1 role degeneration]
    dict set devices m6 [list model sky130_fd_pr__nfet_01v8 d OUT g VCN s f2 b VSS wf 2e-6 l 0.5e-6 m 2 role cascode]
    dict set devices m10 [list model sky130_fd_pr__pfet_01v8 d OUT g VCP s a8 b VDD wf 2e-6 l 0.5e-6 m 2 role load_cascode]
    dict set devices m8 [list model sky130_fd_pr__pfet_01v8 d a8 g VBP s VDD b VDD wf 1e-6 l 2e-6 m 2 role load]
    dict set devices mft [list model sky130_fd_pr__pfet_01v8 d ft g VFB s VDD b VDD wf 0.55e-6 l 4e-6 m 1 role feedback]
    dict set devices mfa [list model sky130_fd_pr__pfet_01v8 d IN g VBL s ft b VDD wf 0.55e-6 l 1e-6 m 1 role feedback]
    dict set devices mfb [list model sky130_fd_pr__pfet_01v8 d fd g OUT s ft b VDD wf 0.55e-6 l 1e-6 m 1 role feedback]
    dict set devices mfd [list model sky130_fd_pr__nfet_01v8 d fd g fd s VSS b VSS wf 0.42e-6 l 4e-6 m 1 role feedback]
    dict set devices mfc [list model sky130_fd_pr__nfet_01v8 d IN g fd s VSS b VSS wf 0.42e-6 l 4e-6 m 1 role feedback]
    foreach {stem role count side top bottom} [list cf cf {*}$cf IN OUT ci cinj {*}$cinj INJ IN] {
        set nets [list $top]
        for {set k 1} {$k < $count} {incr k} {
            lappend nets ${stem}[string index abcdefgh [expr {$k - 1}]]
        }
        lappend nets $bottom
        # the Cinj string runs from INJ down to IN, Cf from IN down to OUT
        for {set k 1} {$k <= $count} {incr k} {
            dict set devices $stem$k [list model sky130_fd_pr__cap_mim_m3_1 \
                p [lindex $nets $k-1] n [lindex $nets $k] w $side l $side m 1 role $role]
        }
    }
    dict create cell csa ports {IN OUT INJ VBL VBP VBN VCN VCP VFB VDD VSS} devices $devices
}

# Return the csa_bias sizes dict for sinks units per pixel sink group: the
# VBN diode is one sink unit over as many resistor units, so that its
# current density and source drop match the pixel's sinks.
proc consize::size::biasSizes {sinks} {
    set devices [dict create]
    set nfet {model sky130_fd_pr__nfet_01v8 wf 1e-6 l 2e-6}
    set pfet {model sky130_fd_pr__pfet_01v8 wf 1e-6 l 2e-6}
    set res {model sky130_fd_pr__res_xhigh_po_0p35 l 10.5e-6 m 1}
    foreach {name drain stem role} {mnr VBN sr sink mnp VBP sp sink mncp VCP sq sink} {
        dict set devices $name [dict merge $nfet [list d $drain g VBN s ${stem}1 b VSS m 1 role $role]]
        set resName [dict get {sr rr sp rp sq rq} $stem]
        for {set k 1} {$k <= $sinks} {incr k} {
            set n [expr {$k == $sinks ? "VSS" : "$stem[expr {$k + 1}]"}]
            dict set devices $resName$k [dict merge $res [list p $stem$k n $n b VSS role degeneration]]
        }
        if {$name eq "mnp"} {
            dict set devices mpd [dict merge $pfet {d VBP g VBP s VDD b VDD m 2 role load}]
            dict set devices mpcn [dict merge $pfet {d VCN g VBP s VDD b VDD m 2 role load}]
            dict set devices mcn [dict merge $nfet {d VCN g VCN s cn1 b VSS m 1 role sink}]
            for {set k 1} {$k <= 6} {incr k} {
                set n [expr {$k == 6 ? "VSS" : "cn[expr {$k + 1}]"}]
                dict set devices rc$k [dict merge $res [list p cn$k n $n b VSS role cascode_level]]
            }
        }
    }
    dict set devices mcp {model sky130_fd_pr__pfet_01v8 d VCP g VCP s VDD b VDD wf 1e-6 l 4e-6 m 1 role load_cascode}
    dict set devices mfbd {model sky130_fd_pr__pfet_01v8 d VFB g VFB s VDD b VDD wf 0.55e-6 l 4e-6 m 1 role feedback}
    foreach {name type gate} {cbp p VBP ccp p VCP cfb p VFB cbn n VBN ccn n VCN} {
        set rail [expr {$type eq "p" ? "VDD" : "VSS"}]
        dict set devices $name [list model sky130_fd_pr__${type}fet_01v8 d $rail g $gate s $rail b $rail \
            wf 5e-6 l 5e-6 m 40 role filter]
    }
    dict create cell csa_bias ports {VBN VBP VCN VCP VFB VDD VSS} devices $devices
}

# ---------------------------------------------------------------------------
# search
# ---------------------------------------------------------------------------

# Return the corners of the sign-off, each also at the low end of the supply
# where a row's worst case needs it: a dict name -> corner.
proc consize::size::corners {design} {
    set result {}
    foreach corner [consize::corners::read] {
        dict set result [dict get $corner name] $corner
        set low [dict replace $corner vdd [dict get $design supply_low] \
            name [dict get $corner name]_low]
        dict set result [dict get $low name] $low
    }
    return $result
}

# Return the prediction of the candidate at the named corner (memoised).
proc consize::size::predictAt {tables corners name csa bias design} {
    variable memo
    set key [list $name $csa $bias]
    if {![info exists memo($key)]} {
        set memo($key) [consize::csa::predict $tables [dict get $corners $name] $csa $bias $design]
    }
    return $memo($key)
}

# Return the largest number of units per sink group whose supply current,
# at the reference current's upper tolerance, stays within the budget less
# its margin; error when none does.
proc consize::size::sinkUnits {design} {
    set budget [expr {[dict get $design current_budget] * (1 - [dict get $design idd_margin])}]
    set iref [expr {[dict get $design reference_current] * (1 + [dict get $design reference_tolerance])}]
    variable referenceInput
    set best 0
    for {set k 2} {$k <= 8} {incr k} {
        set csa [csaSizes $referenceInput $k {4 4.15e-6} {3 2.3e-6}]
        set bias [biasSizes $k]
        set idd [consize::csa::supply $csa $bias $design $iref]
        if {$idd <= $budget} { set best $k }
    }
    if {$best == 0} {
        error [format "refused: row idd: no sink ratio fits %.3g uA (budget %.3g uA less %.0f%%)" \
            [expr {$budget * 1e6}] [expr {[dict get $design current_budget] * 1e6}] \
            [expr {100 * [dict get $design idd_margin]}]]
    }
    return $best
}

# Return the unit side (m) and its capacitance of a string of count units
# closest to target (F) at corner, from two simulated sides.
proc consize::size::mimSide {tables corners design count target} {
    variable sideMin
    variable sideMax
    variable sideStep
    variable referenceInput
    # C of one string at two sides gives area and perimeter terms
    set c {}
    foreach side [list $sideMin $sideMax] {
        set csa [csaSizes $referenceInput 4 [list $count [expr {$side * 1e-6}]] [list $count [expr {$side * 1e-6}]]]
        set p [consize::csa::passives [dict get $corners tt] $csa [biasSizes 4] \
            [consize::csa::currents $csa [biasSizes 4] $design [dict get $design reference_current]]]
        lappend c [expr {[dict get $p cf] * $count}]
    }
    lassign $c c1 c2
    # unit C = a s^2 + p 4 s
    set s1 $sideMin
    set s2 $sideMax
    set det [expr {$s1 * $s1 * 4 * $s2 - $s2 * $s2 * 4 * $s1}]
    set area [expr {($c1 * 4 * $s2 - $c2 * 4 * $s1) / $det}]
    set perimeter [expr {($s1 * $s1 * $c2 - $s2 * $s2 * $c1) / $det}]
    set best {}
    for {set side $sideMin} {$side <= $sideMax + 1e-9} {set side [expr {$side + $sideStep}]} {
        set unit [expr {$area * $side * $side + $perimeter * 4 * $side}]
        set string [expr {$unit / $count}]
        set error [expr {abs($string - $target)}]
        if {$best eq "" || $error < [lindex $best 2]} {
            set best [list [expr {round($side * 100) / 100.0 * 1e-6}] $string $error]
        }
    }
    lrange $best 0 1
}

# Return the worst (largest) of the figure over the named corners:
# {corner value}.
proc consize::size::worstOver {tables corners names csa bias design figure} {
    set rows {}
    foreach name $names {
        lappend rows [predictAt $tables $corners $name $csa $bias $design]
    }
    consize::csa::worst $rows $figure max
}

# Return the best input device {wf l m} for the other choices: the least
# ENC at its worst hot corner, with rise and headroom met with their
# margins. Ties keep the first candidate in grid order.
proc consize::size::inputDevice {tables corners design sinks cf cinj} {
    variable inputLengths
    variable inputWidths
    variable inputCounts
    variable encCorners
    variable riseCorners
    set riseMax [expr {[dict get $design rise_limit] * 1e9 * (1 - [dict get $design rise_margin])}]
    set encMax [expr {[dict get $design enc_limit] * (1 - [dict get $design enc_margin])}]
    variable searchCorners
    set bias [biasSizes $sinks]
    set candidates {}
    foreach l $inputLengths {
        foreach wf $inputWidths {
            foreach m $inputCounts {
                if {$m > [dict get $design input_units_max]} continue
                set csa [csaSizes [list $wf $l $m] $sinks $cf $cinj]
                if {[catch {
                    lassign [worstOver $tables $corners $searchCorners $csa $bias $design rise_ns] riseCorner rise
                    lassign [worstOver $tables $corners $searchCorners $csa $bias $design enc_e] encCorner enc
                } msg]} {
                    lappend candidates [list $wf $l $m infeasible $msg]
                    continue
                }
                set ok [expr {$rise <= $riseMax && $enc <= $encMax}]
                lappend candidates [list $wf $l $m [expr {$ok ? "feasible" : "infeasible"}] \
                    [format "rise %.1f ns (%s), ENC %.1f e- (%s)" $rise $riseCorner $enc $encCorner] $enc]
            }
        }
    }
    set feasible {}
    set evaluated {}
    foreach c $candidates {
        if {[llength $c] == 6} { lappend evaluated $c }
        if {[lindex $c 3] eq "feasible"} { lappend feasible $c }
    }
    set best [pickLeast $feasible 5]
    if {$best eq ""} {
        set least [pickLeast $evaluated 5]
        if {$least eq ""} {
            error "refused: no input device has an operating point: [lindex $candidates 0 4]"
        }
        error [format "refused: rows rise and enc: no input device meets rise %.1f ns and ENC %.1f e-\
with their margins; the least ENC is %s with %s" $riseMax $encMax \
            "[lindex $least 2] x [expr {[lindex $least 0] * 1e6}] x [expr {[lindex $least 1] * 1e6}] um" \
            [lindex $least 4]]
    }
    return [list [lrange $best 0 2] $candidates]
}

# Return the candidate (a list) with the least element at index; the first
# of equal candidates is kept; empty for no candidate.
proc consize::size::pickLeast {candidates index} {
    set best {}
    foreach c $candidates {
        if {$best eq "" || [lindex $c $index] < [lindex $best $index]} {
            set best $c
        }
    }
    return $best
}

# Return {count side} of the Cf string whose predicted gain at the two MIM
# extremes is centred (geometric mean) between the gain limits.
proc consize::size::feedbackCapacitor {tables corners design input sinks cinj} {
    variable cfCounts
    set centre [expr {sqrt([dict get $design gain_min_mv_per_fc] * [dict get $design gain_max_mv_per_fc])}]
    set bias [biasSizes $sinks]

    # For each count of units, the side of the ideal gain; of the strings
    # that fit the row, the one with the least gain spread over the MIM
    # corners (the perimeter's share falls as the units grow).
    set target [expr {1e-12 / $centre - [dict get $design feedback_parasitic]}]
    set best {}
    foreach count $cfCounts {
        lassign [mimSide $tables $corners $design $count $target] side value
        if {$count * $side > [dict get $design mim_row_max]} continue
        set csa [csaSizes $input $sinks [list $count $side] $cinj]
        set gains [lmap name {tt_hot tt_cold} {
            dict get [predictAt $tables $corners $name $csa $bias $design] gain_mv_per_fc
        }]
        set spread [expr {[lindex $gains 1] / [lindex $gains 0]}]
        if {$best eq "" || $spread < [lindex $best 2]} { set best [list $count $side $spread] }
    }
    if {$best eq ""} {
        error "refused: row gain: no Cf string of $cfCounts units fits a row of\
[expr {[dict get $design mim_row_max] * 1e6}] um"
    }
    lassign $best count side
    set csa [csaSizes $input $sinks [list $count $side] $cinj]
    set gains [lmap name {tt_hot tt_cold} {
        dict get [predictAt $tables $corners $name $csa $bias $design] gain_mv_per_fc
    }]
    set mean [expr {sqrt([lindex $gains 0] * [lindex $gains 1])}]
    set target [expr {1.0 / (1.0 / ($target + [dict get $design feedback_parasitic]) * $centre / $mean) \
        - [dict get $design feedback_parasitic]}]
    lassign [mimSide $tables $corners $design $count $target] side value
    list $count $side
}

# Size csa and csa_bias from the design file at path. Return a dict: csa,
# bias (the sizes dicts), choices and checks (text lines for the report).
proc consize::size::run {path tables} {
    variable memo
    array unset memo
    array set memo {}
    set design [consize::csa::readDesign $path]
    set corners [corners $design]
    set checks {}

    set sinks [sinkUnits $design]
    lappend checks "sink units per group: $sinks (supply within the budget less its margin)"

    # Cinj to its target, then the input device with a first Cf, then Cf
    set cinj {}
    foreach count [set consize::size::cinjCounts] {
        lassign [mimSide $tables $corners $design $count [dict get $design injection_capacitance]] side value
        set error [expr {abs($value - [dict get $design injection_capacitance])}]
        if {$cinj eq "" || $error < [lindex $cinj 2]} { set cinj [list $count $side $error] }
    }
    set cinj [lrange $cinj 0 1]
    lappend checks [format "Cinj: %d units of %.2f um in series" {*}[list [lindex $cinj 0] [expr {[lindex $cinj 1] * 1e6}]]]
    variable referenceInput
    set cf [feedbackCapacitor $tables $corners $design $referenceInput $sinks $cinj]
    lassign [inputDevice $tables $corners $design $sinks $cf $cinj] input candidates
    set cf [feedbackCapacitor $tables $corners $design $input $sinks $cinj]
    lappend checks [format "input device: %d units of %.2f x %.2f um" [lindex $input 2] \
        [expr {[lindex $input 0] * 1e6}] [expr {[lindex $input 1] * 1e6}]]
    lappend checks [format "Cf: %d units of %.2f um in series" [lindex $cf 0] [expr {[lindex $cf 1] * 1e6}]]

    set csa [csaSizes $input $sinks $cf $cinj]
    set bias [biasSizes $sinks]
    consize::sizes::check $csa "sized csa"
    consize::sizes::check $bias "sized csa_bias"

    # every row at its own worst corners, each also at the low supply
    set riseMax [expr {[dict get $design rise_limit] * 1e9 * (1 - [dict get $design rise_margin])}]
    set encMax [expr {[dict get $design enc_limit] * (1 - [dict get $design enc_margin])}]
    set gainLow [expr {[dict get $design gain_min_mv_per_fc] * (1 + [dict get $design gain_margin])}]
    set gainHigh [expr {[dict get $design gain_max_mv_per_fc] * (1 - [dict get $design gain_margin])}]
    set iddMax [expr {[dict get $design current_budget] * 1e6 * (1 - [dict get $design idd_margin])}]
    foreach {row names figure test} [list \
            enc [concat $consize::size::encCorners [lmap n $consize::size::encCorners {string cat $n _low}]] enc_e "<= $encMax" \
            rise [concat $consize::size::riseCorners [lmap n $consize::size::riseCorners {string cat $n _low}]] rise_ns "<= $riseMax" \
            gain {tt_hot ff_hot fs_hot ss_cold sf_cold} gain_mv_per_fc ">= $gainLow" \
            gain {tt_cold ff_cold fs_cold ss_hot sf_hot} gain_mv_per_fc "<= $gainHigh" \
            headroom {ss_cold sf_cold ss_cold_low sf_cold_low} headroom_min_v ">= [dict get $design saturation_margin]" \
            idd {tt} idd_max_ua "<= $iddMax"] {
        foreach name $names {
            if {[catch {predictAt $tables $corners $name $csa $bias $design} p]} {
                error "refused: row $row at $name: $p"
            }
            set value [dict get $p $figure]
            if {![expr "$value $test"]} {
                error [format "refused: row %s at %s: predicted %s = %.4g, needs %s" $row $name $figure $value $test]
            }
            lappend checks [format "%s at %s: %s = %.4g (%s)" $row $name $figure $value $test]
        }
    }
    dict create csa $csa bias $bias checks $checks candidates $candidates
}

# Return the text of a sizes file for sizes, generated from source.
proc consize::size::text {sizes source} {
    set cell [dict get $sizes cell]
    set rule [string repeat - 75]
    set lines [list "# generated by consize size from $source; do not edit" "# $rule" \
        [format "# %-13s%s" sizes.tcl "$cell: sized by consize size"] "# $rule" \
        "cell $cell" "ports {[join [dict get $sizes ports] { }]}" "devices \{"]
    dict for {name dev} [dict get $sizes devices] {
        set fields {}
        dict for {k v} $dev {
            if {[string is double -strict $v] && $k ni {m}} {
                set v [format %.6g $v]
            }
            lappend fields $k $v
        }
        lappend lines [format "    %-5s {%s}" $name [join $fields { }]]
    }
    lappend lines "\}"
    join $lines \n
}

# Write both sizes files (cells/<cell>/sizes.tcl under root) atomically
# after both texts are made. Return the paths.
proc consize::size::write {result root source} {
    set texts {}
    foreach key {csa bias} {
        set sizes [dict get $result $key]
        set path [file join $root cells [dict get $sizes cell] sizes.tcl]
        lappend texts $path [text $sizes $source]\n
    }
    set written {}
    foreach {path text} $texts {
        set old {}
        if {[file isfile $path]} {
            set f [open $path r]
            set old [read $f]
            close $f
        }
        if {$old ne $text} {
            consize::spice::writeAtomic $path $text
            lappend written $path
        }
    }
    return $written
}
