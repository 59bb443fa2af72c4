# ---------------------------------------------------------------------------
# size.tcl    csa and csa_bias sized from the design inputs
# ---------------------------------------------------------------------------

namespace eval consize::size {
    # memoised predictions: {tables corner csa bias design} -> {code result}
    variable memo
    array set memo {}

    # prediction workers: their channels, the settings they were started
    # with, and the worker of each table (process_temp)
    variable workerScript [file join [file dirname [file normalize [info script]]] worker.tcl]
    variable pool {}
    variable poolSettings {}
    variable affinity {}

    # the steps of the search in order: the device (or bias level) each
    # chooses and the figure it minimises (headroom: the least headroom,
    # maximised); the levels come again after the devices have moved them
    variable steps {
        vcn headroom vcp headroom
        sink enc load enc input enc
        cascode rise load_cascode rise feedback enc
        vcn headroom vcp headroom
    }

    # the grid of each step: key {values}, every combination a candidate;
    # sink k and vcn k are resistor units, load m the load's units against
    # the two of the VBP diode (the cascode branch current), input m at most
    # the design's input_units_max
    # The load has two units at least: with one (IREF / 2 in the cascode
    # branch) the INL after extraction reached 1.35% at ss_cold.
    # One resistor unit under each sink group: the layout's one row of two
    # 10.5 um units would not fit the 40 um cell width with four.
    variable grids {
        sink         {l {1e-6 2e-6 4e-6} wf {0.42e-6 1e-6 2e-6} k {1}}
        load         {l {1e-6 2e-6 4e-6} wf {0.55e-6 1e-6 2e-6} m {2 3 4}}
        input        {l {0.35e-6 0.5e-6 0.75e-6} wf {2e-6 4e-6} m {6 8 10 12 14 15 16 18 20}}
        cascode      {l {0.25e-6 0.5e-6 1e-6} wf {1e-6 2e-6 4e-6} m {1 2 3 4}}
        load_cascode {l {0.25e-6 0.5e-6 1e-6} wf {1e-6 2e-6 4e-6} m {1 2 3 4}}
        feedback     {tail {2e-6 4e-6} pair {1e-6 2e-6 4e-6} mirror {2e-6 4e-6}}
        vcn          {k {3 4 5 6 7 8 9}}
        vcp          {l {1e-6 1.5e-6 2e-6 4e-6}}
    }

    # figures within this fraction of the least count as equal (the
    # prediction's own error is several times larger); the least area wins
    variable tolerance 0.01

    # the steps whose devices are mirrors: of equal figures the greatest
    # area wins (matching), elsewhere the least (capacitance)
    variable mirrors {sink load feedback}

    # passes over the steps at most, the last of which must change nothing
    variable passesMax 3

    # corners of every candidate: the hot ones (ENC, rise) and the slow cold
    # ones at the low supply (headroom)
    variable searchCorners {tt_hot ff_hot fs_hot ss_hot sf_hot ss_cold_low sf_cold_low}

    # corners of each row's worst case in the final check
    variable encCorners  {tt_hot ff_hot fs_hot ss_hot sf_hot}
    variable riseCorners {ss_hot sf_hot}

    # MIM strings: units in series and the unit side grid (um)
    variable cfCounts   {3 4 5}
    variable cinjCounts {2 3 4}
    variable sideMin    2.0
    variable sideMax    6.0
    variable sideStep   0.01

    # fixed units: the resistor unit (res_xhigh_po_0p35), the VBP diode's
    # units, the least MOSFET widths of the tables, the bias filter unit
    variable resistorUnit   10.5e-6
    variable loadDiodeUnits 2
    variable pfetWidthMin   0.55e-6
    variable nfetWidthMin   0.42e-6
    variable filterUnit     {wf 5e-6 l 5e-6 m 40}

    # units of each feedback pair device: the layout draws the pair ABBA
    variable pairUnits      2

    # row pitch less the unit's length: two diffusion ends of 0.29 um and
    # the 0.28 um diffusion space of the layout's rows
    variable rowPitchExtra  0.86e-6
}

# ---------------------------------------------------------------------------
# the topology: the sizes of both cells from the choices
# ---------------------------------------------------------------------------

# The choices of a cut, a dict: input, sink, cascode, load, load_cascode
# {wf l m} (units per device; sink m per sink group, k resistor units under
# each sink unit's share), vcn {k} (resistor units under the VCN diode),
# vcp {l} (the VCP diode's length), feedback {tail pair mirror} (lengths),
# cf and cinj {count side}. The search starts from the hand-set cut's
# topology, consize::size::start.
namespace eval consize::size {
    variable start {
        input {wf 2e-6 l 0.35e-6 m 12}
        sink {wf 1e-6 l 2e-6 m 4 k 1}
        cascode {wf 2e-6 l 0.5e-6 m 2}
        load {wf 1e-6 l 2e-6 m 2}
        load_cascode {wf 2e-6 l 0.5e-6 m 2}
        vcn {k 6}
        vcp {l 4e-6}
        feedback {tail 4e-6 pair 2e-6 mirror 4e-6}
        cf {4 4.21e-6}
        cinj {3 2.3e-6}
    }
}

# Return the units of a series string of count units from net top down to
# bottom: {name p n} each, named prefix1, prefix2 ... (prefix alone for a
# single unit when bare is 1), the inner nets inner<first>, inner<first+1> ...
proc consize::size::seriesUnits {prefix count top bottom inner first {bare 0}} {
    set result {}
    set nets [list $top]
    for {set k 0} {$k < $count - 1} {incr k} { lappend nets $inner[expr {$first + $k}] }
    lappend nets $bottom
    for {set k 1} {$k <= $count} {incr k} {
        set name [expr {$bare && $count == 1 ? $prefix : "$prefix$k"}]
        lappend result [list $name [lindex $nets $k-1] [lindex $nets $k]]
    }
    return $result
}

# Return the csa sizes dict for the choices.
proc consize::size::csaSizes {choice} {
    variable resistorUnit
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set devices [dict create]
    set unit [dict get $choice input]
    dict set devices m1 [list model $pfet d f2 g IN s VDD b VDD {*}$unit role input]
    set sink [dict get $choice sink]
    set k [dict get $sink k]
    foreach {m s} {m3 s3 m4 s4} {
        dict set devices $m [list model $nfet d f2 g VBN s $s b VSS \
            wf [dict get $sink wf] l [dict get $sink l] m [dict get $sink m] role sink]
    }
    # each sink's resistor string: k units
    foreach {r s} {r3 s3 r4 s4} {
        foreach u [seriesUnits $r $k $s VSS ${s}_ 1 1] {
            lassign $u name p n
            dict set devices $name [list model sky130_fd_pr__res_xhigh_po_0p35 p $p n $n b VSS \
                l $resistorUnit m 1 role degeneration]
        }
    }
    dict set devices m6 [list model $nfet d OUT g VCN s f2 b VSS {*}[dict get $choice cascode] role cascode]
    dict set devices m10 [list model $pfet d OUT g VCP s a8 b VDD {*}[dict get $choice load_cascode] role load_cascode]
    dict set devices m8 [list model $pfet d a8 g VBP s VDD b VDD {*}[dict get $choice load] role load]
    foreach {name leg} [feedbackDevices $choice] {
        dict set devices $name $leg
    }
    foreach {stem role top bottom} {cf cf IN OUT ci cinj INJ IN} {
        lassign [dict get $choice $role] count side
        # the Cinj string runs from INJ down to IN, Cf from IN down to OUT
        set inner [lmap k [lrange {a b c d e f g h} 0 [expr {$count - 2}]] { string cat $stem $k }]
        set nets [list $top {*}$inner $bottom]
        for {set k 1} {$k <= $count} {incr k} {
            dict set devices $stem$k [list model sky130_fd_pr__cap_mim_m3_1 \
                p [lindex $nets $k-1] n [lindex $nets $k] w $side l $side m 1 role $role]
        }
    }
    dict create cell csa ports {IN OUT INJ VBL VBP VBN VCN VCP VFB VDD VSS} devices $devices
}

# Return the feedback stage of the choices: name {device} pairs. The tail
# and the pair are the least pfet width, the mirror the least nfet width;
# each pair device is pairUnits units of the pair length.
proc consize::size::feedbackDevices {choice} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    variable pfetWidthMin
    variable nfetWidthMin
    variable pairUnits
    set fb [dict get $choice feedback]
    set tail [list wf $pfetWidthMin l [dict get $fb tail] m 1]
    set pair [list wf $pfetWidthMin l [dict get $fb pair] m $pairUnits]
    set mirror [list wf $nfetWidthMin l [dict get $fb mirror] m 1]
    list \
        mft [list model $pfet d ft g VFB s VDD b VDD {*}$tail role feedback] \
        mfa [list model $pfet d IN g VBL s ft b VDD {*}$pair role feedback] \
        mfb [list model $pfet d fd g OUT s ft b VDD {*}$pair role feedback] \
        mfd [list model $nfet d fd g fd s VSS b VSS {*}$mirror role feedback] \
        mfc [list model $nfet d IN g fd s VSS b VSS {*}$mirror role feedback]
}

# Return the csa_bias sizes dict for the choices. Every diode is one unit of
# the pixel device it biases: the VBN diodes are sink units over as many
# resistor units as a pixel sink group (so that current density and source
# drop match), VBP's is the load's unit (two units, as the VCN feed), the
# VCN diode a sink unit over its level string, VFB's the feedback tail.
proc consize::size::biasSizes {choice} {
    variable resistorUnit
    variable loadDiodeUnits
    variable filterUnit
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set sink [dict get $choice sink]
    set sinkUnit [list wf [dict get $sink wf] l [dict get $sink l]]
    set loadUnit [list wf [dict get $choice load wf] l [dict get $choice load l]]
    set drop [expr {[dict get $sink m] * [dict get $sink k]}]
    set devices [dict create]
    set res [list model sky130_fd_pr__res_xhigh_po_0p35 l $resistorUnit m 1]
    foreach {name drain stem rstem} {mnr VBN sr rr mnp VBP sp rp mncp VCP sq rq} {
        dict set devices $name [list model $nfet {*}$sinkUnit d $drain g VBN s ${stem}1 b VSS m 1 role sink]
        foreach u [seriesUnits $rstem $drop ${stem}1 VSS $stem 2] {
            lassign $u r p n
            dict set devices $r [dict merge $res [list p $p n $n b VSS role degeneration]]
        }
        if {$name eq "mnp"} {
            dict set devices mpd [list model $pfet {*}$loadUnit d VBP g VBP s VDD b VDD m $loadDiodeUnits role load]
            dict set devices mpcn [list model $pfet {*}$loadUnit d VCN g VBP s VDD b VDD m $loadDiodeUnits role load]
            dict set devices mcn [list model $nfet {*}$sinkUnit d VCN g VCN s cn1 b VSS m 1 role sink]
            foreach u [seriesUnits rc [dict get $choice vcn k] cn1 VSS cn 2] {
                lassign $u r p n
                dict set devices $r [dict merge $res [list p $p n $n b VSS role cascode_level]]
            }
        }
    }
    dict set devices mcp [list model $pfet d VCP g VCP s VDD b VDD wf 1e-6 l [dict get $choice vcp l] m 1 role load_cascode]
    set tail [lindex [feedbackDevices $choice] 1]
    dict set devices mfbd [list model $pfet d VFB g VFB s VDD b VDD \
        wf [dict get $tail wf] l [dict get $tail l] m 1 role feedback]
    foreach {name type gate} {cbp p VBP ccp p VCP cfb p VFB cbn n VBN ccn n VCN} {
        set rail [expr {$type eq "p" ? "VDD" : "VSS"}]
        dict set devices $name [list model sky130_fd_pr__${type}fet_01v8 d $rail g $gate s $rail b $rail \
            {*}$filterUnit role filter]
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

# Return the prediction of the choices at the named corner (memoised, as
# is its error).
proc consize::size::predictAt {tables corners name choice design} {
    variable memo
    set csa [csaSizes $choice]
    set bias [biasSizes $choice]
    set key [list $tables [dict get $corners $name] $csa $bias $design]
    if {![info exists memo($key)]} {
        set memo($key) [list [catch {consize::csa::predict {*}$key} result] $result]
    }
    lassign $memo($key) code result
    return -code $code $result
}

# ---------------------------------------------------------------------------
# prediction workers
# ---------------------------------------------------------------------------

# Return the number of prediction workers: JOBS from the environment, else
# the processors this process may run on (nproc), else 1.
proc consize::size::workerCount {} {
    if {[info exists ::env(JOBS)]} {
        set jobs $::env(JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "JOBS '$jobs' is not a positive whole number"
        }
        return $jobs
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Start count workers, unless they run already with the same settings
# (count, folder, ngspice and its run folder); none for a count of 1.
proc consize::size::startPool {count} {
    variable workerScript
    variable pool
    variable poolSettings
    set settings [list $count [pwd] $consize::spice::runRoot $consize::spice::ngspice]
    if {$settings eq $poolSettings} return
    stopPool
    if {$count < 2} return
    for {set k 0} {$k < $count} {incr k} {
        set chan [open |[list [info nameofexecutable] $workerScript \
            $consize::spice::runRoot $consize::spice::ngspice] r+]
        fconfigure $chan -encoding utf-8 -translation lf -buffering full
        lappend pool $chan
    }
    set poolSettings $settings
}

# Stop the workers.
proc consize::size::stopPool {} {
    variable pool
    variable poolSettings
    variable affinity
    foreach chan $pool {
        catch {close $chan}
    }
    set pool {}
    set poolSettings {}
    set affinity {}
}

# Write message to chan, its length first.
proc consize::size::send {chan message} {
    puts $chan [string length $message]
    puts -nonewline $chan $message
    flush $chan
}

# Return the next message on chan; error at the channel's end or on a
# garbled length.
proc consize::size::receive {chan} {
    if {[gets $chan length] < 0 || ![string is integer -strict $length] || $length < 0} {
        error "no message"
    }
    set message [read $chan $length]
    if {[string length $message] != $length} {
        error "a message of $length characters ends after [string length $message]"
    }
    return $message
}

# Serve requests on in, answering on out, until in ends: each request a
# list of predictAt keys, each answer the list of their {code result}.
proc consize::size::serve {in out} {
    fconfigure $in -encoding utf-8 -translation lf
    fconfigure $out -encoding utf-8 -translation lf -buffering full
    while {![catch {receive $in} request]} {
        set answer {}
        foreach key $request {
            lappend answer [list [catch {consize::csa::predict {*}$key} result] $result]
        }
        send $out $answer
    }
}

# Predict the choices at the named corners in the workers, when they run,
# and remember the predictions as predictAt does. Every table's corners go
# to one worker, so that its look-ups are remembered in one place; each
# answer is kept under its own request's key.
proc consize::size::prefetch {tables corners names choices design} {
    variable memo
    variable pool
    variable affinity
    if {[llength $pool] == 0} return
    set requests {}
    set seen {}
    foreach choice $choices {
        set csa [csaSizes $choice]
        set bias [biasSizes $choice]
        foreach name $names {
            set corner [dict get $corners $name]
            set key [list $tables $corner $csa $bias $design]
            if {[info exists memo($key)] || [dict exists $seen $key]} continue
            dict set seen $key 1
            set table [dict get $corner process]_[dict get $corner temp]
            if {![dict exists $affinity $table]} {
                dict set affinity $table [expr {[dict size $affinity] % [llength $pool]}]
            }
            dict lappend requests [dict get $affinity $table] $key
        }
    }
    dict for {worker keys} $requests {
        if {[catch {send [lindex $pool $worker] $keys} why]} {
            stopPool
            error "prediction worker [expr {$worker + 1}] ended before its request: $why"
        }
    }
    dict for {worker keys} $requests {
        if {[catch {receive [lindex $pool $worker]} answer] || [llength $answer] != [llength $keys]} {
            stopPool
            error "prediction worker [expr {$worker + 1}] ended without its answer"
        }
        foreach key $keys result $answer {
            set memo($key) $result
        }
    }
}

# Forget every memoised prediction.
proc consize::size::forget {} {
    variable memo
    array unset memo
    array set memo {}
}

# Return the largest number of units per sink group whose supply current,
# at the reference current's upper tolerance, stays within the budget less
# its margin; error when none does.
proc consize::size::sinkUnits {design choice} {
    set budget [expr {[dict get $design current_budget] * (1 - [dict get $design idd_margin])}]
    set iref [expr {[dict get $design reference_current] * (1 + [dict get $design reference_tolerance])}]
    set best 0
    for {set k 2} {$k <= 8} {incr k} {
        dict set choice sink m $k
        set idd [consize::csa::supply [csaSizes $choice] [biasSizes $choice] $design $iref]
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
# closest to target (F) at corner tt, from two simulated sides.
proc consize::size::mimSide {corners design choice count target} {
    variable sideMin
    variable sideMax
    variable sideStep
    # C of one string at two sides gives area and perimeter terms
    set c {}
    foreach side [list $sideMin $sideMax] {
        set string [list $count [expr {$side * 1e-6}]]
        set trial [dict replace $choice cf $string cinj $string]
        set csa [csaSizes $trial]
        set bias [biasSizes $trial]
        set p [consize::csa::passives [dict get $corners tt] $csa $bias \
            [consize::csa::currents $csa $bias $design [dict get $design reference_current]]]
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

# Return the bounds that the sizing keeps on each row, its margin taken
# off the limit: a dict riseMax (ns), encMax (e-), gainLow, gainHigh
# (mV/fC), iddMax (uA).
proc consize::size::bounds {design} {
    dict create \
        riseMax [expr {[dict get $design rise_limit] * 1e9 * (1 - [dict get $design rise_margin])}] \
        encMax [expr {[dict get $design enc_limit] * (1 - [dict get $design enc_margin])}] \
        gainLow [expr {[dict get $design gain_min_mv_per_fc] * (1 + [dict get $design gain_margin])}] \
        gainHigh [expr {[dict get $design gain_max_mv_per_fc] * (1 - [dict get $design gain_margin])}] \
        iddMax [expr {[dict get $design current_budget] * 1e6 * (1 - [dict get $design idd_margin])}]
}

# Return the figures of the choices over the search corners: a dict with
# enc and rise (the greatest, with their corners), headroom (the least),
# feasible (1 when every corner has an operating point, the closed-loop
# pole is pole_ratio_min times slower than the folding node's, and ENC and
# rise keep their margins), why (the row, corner and figure that fail) and
# text.
proc consize::size::evaluate {tables corners design choice} {
    variable searchCorners
    set bound [bounds $design]
    dict with bound {}
    set rows {}
    foreach name $searchCorners {
        if {[catch {predictAt $tables $corners $name $choice $design} p]} {
            return [dict create feasible 0 text $p why "row headroom at $p"]
        }
        lappend rows $p
    }
    lassign [consize::csa::worst $rows enc_e max] encCorner enc
    lassign [consize::csa::worst $rows rise_ns max] riseCorner rise
    lassign [consize::csa::worst $rows headroom_min_v min] headroomCorner headroom
    lassign [consize::csa::worst $rows pole_ratio min] ratioCorner ratio
    set why {}
    if {$ratio < [dict get $design pole_ratio_min]} {
        set why [format "row gain at %s: pole ratio %.3f < %g (the step overshoots)" \
            $ratioCorner $ratio [dict get $design pole_ratio_min]]
    } elseif {$enc > $encMax} {
        set why [format "row enc at %s: predicted %.1f e- > %.1f e-" $encCorner $enc $encMax]
    } elseif {$rise > $riseMax} {
        set why [format "row rise at %s: predicted %.1f ns > %.1f ns" $riseCorner $rise $riseMax]
    }
    dict create enc $enc rise $rise headroom $headroom feasible [expr {$why eq ""}] why $why \
        text [format "ENC %.1f e- (%s), rise %.1f ns (%s), headroom %.3f V (%s), pole ratio %.1f (%s)" \
            $enc $encCorner $rise $riseCorner $headroom $headroomCorner $ratio $ratioCorner]
}

# Return the candidates of a step that the CSA keeps (see keep).
proc consize::size::candidates {choice role grid design} {
    lmap c [consize::search::combinations $choice $role $grid] {
        if {![keep $design $c $role]} continue
        set c
    }
}

# Return 1 when the CSA keeps a candidate: the input's units within
# input_units_max, the matched rows within the layout's row bounds.
proc consize::size::keep {design choice role} {
    if {$role eq "input" && [dict get $choice input m] > [dict get $design input_units_max]} {
        return 0
    }
    expr {$role ni {feedback sink} || [rowTooLong $choice $role $design] eq ""}
}

# Return why the matched row of role (feedback or sink) does not fit the
# layout, or "" when it fits: the feedback pair's row (pairUnits of each
# device and two dummies) within pair_row_max, a sink row (m units, half of
# each group, and two dummies) within sink_row_max.
proc consize::size::rowTooLong {choice role design} {
    variable pairUnits
    variable rowPitchExtra
    if {$role eq "feedback"} {
        set units [expr {2 * $pairUnits + 2}]
        set l [dict get $choice feedback pair]
        set key pair_row_max
    } else {
        set units [expr {[dict get $choice sink m] + 2}]
        set l [dict get $choice sink l]
        set key sink_row_max
    }
    set row [expr {$units * ($l + $rowPitchExtra)}]
    if {$row <= [dict get $design $key] * (1 + 1e-9)} { return "" }
    format "the %s row of %d units is %.2f um, more than %s %.2f um" \
        [expr {$role eq "feedback" ? "feedback pair" : "sink"}] $units [expr {$row * 1e6}] \
        $key [expr {[dict get $design $key] * 1e6}]
}

# Return the candidate (a list) with the least element at index (see
# consize::search::pickLeast).
proc consize::size::pickLeast {candidates index} {
    consize::search::pickLeast $candidates $index
}

# Return the chosen one of scored candidates {choice figure text} of role:
# of those whose figure is within the tolerance of the least, the least
# area, or for a mirror the greatest (its mismatch, which the prediction
# does not hold); the first of equals is kept; empty for none.
proc consize::size::choose {scored role} {
    variable tolerance
    consize::search::choose $scored $tolerance [list consize::size::signedArea $role]
}

# Return the area of the role's choice, negative for a mirror (of equal
# figures the greatest area wins there).
proc consize::size::signedArea {role choice} {
    variable mirrors
    expr {($role in $mirrors ? -1 : 1) * [area $choice $role]}
}

# Return the figure that a step minimises from the figures of a candidate.
proc consize::size::objective {figure figures} {
    switch -- $figure {
        enc { dict get $figures enc }
        rise { dict get $figures rise }
        headroom { expr {-[dict get $figures headroom]} }
        default { error "unknown figure '$figure'" }
    }
}

# Return the CSA's search as a block of consize::search for the design.
proc consize::size::block {tables corners design} {
    variable grids
    variable steps
    variable tolerance
    variable passesMax
    variable searchCorners
    dict create grids $grids steps $steps tolerance $tolerance passesMax $passesMax \
        evaluate [list ::apply {{tables corners design choice figure} {
            consize::size::evaluate $tables $corners $design $choice
        }} $tables $corners $design] \
        objective consize::size::objective \
        area [list ::apply {{choice role} {consize::size::signedArea $role $choice}}] \
        describe consize::size::describe \
        keep [list consize::size::keep $design] \
        prefetch [list ::apply {{tables corners names design choices} {
            consize::size::prefetch $tables $corners $names $choices $design
        }} $tables $corners $searchCorners $design]
}

# Return the area measure of the role's choice: W L m of its unit (um2),
# the sum over the feedback stage's five devices, the resistor units of a
# level string, the length of the VCP diode.
proc consize::size::area {choice role} {
    set c [dict get $choice $role]
    switch -- $role {
        feedback {
            variable pfetWidthMin
            variable nfetWidthMin
            variable pairUnits
            expr {1e12 * ($pfetWidthMin * ([dict get $c tail] + 2 * $pairUnits * [dict get $c pair]) \
                + 2 * $nfetWidthMin * [dict get $c mirror])}
        }
        vcn { dict get $c k }
        vcp { expr {1e6 * [dict get $c l]} }
        default { expr {1e12 * [dict get $c wf] * [dict get $c l] * [dict get $c m]} }
    }
}

# Return a short text of the role's choice: units, widths and lengths in um.
proc consize::size::describe {choice role} {
    set parts {}
    dict for {key value} [dict get $choice $role] {
        if {$key in {m k}} {
            lappend parts "$key $value"
        } else {
            lappend parts [format "%s %.3g" $key [expr {$value * 1e6}]]
        }
    }
    join $parts {, }
}

# Return {count side} of the Cf string whose predicted gain at the two MIM
# extremes is centred (geometric mean) between the gain limits.
proc consize::size::feedbackCapacitor {tables corners design choice} {
    variable cfCounts
    set centre [expr {sqrt([dict get $design gain_min_mv_per_fc] * [dict get $design gain_max_mv_per_fc])}]

    # For each count of units, the side of the ideal gain; of the strings
    # that fit the row, the one with the least gain spread over the MIM
    # corners (the perimeter's share falls as the units grow).
    set target [expr {1e-12 / $centre - [dict get $design feedback_parasitic]}]
    set trials {}
    foreach count $cfCounts {
        lassign [mimSide $corners $design $choice $count $target] side value
        if {$count * $side > [dict get $design mim_row_max]} continue
        lappend trials $count $side [dict replace $choice cf [list $count $side]]
    }
    prefetch $tables $corners {tt_hot tt_cold} [lmap {count side trial} $trials {set trial}] $design
    set best {}
    foreach {count side trial} $trials {
        set gains [lmap name {tt_hot tt_cold} {
            dict get [predictAt $tables $corners $name $trial $design] gain_mv_per_fc
        }]
        set spread [expr {[lindex $gains 1] / [lindex $gains 0]}]
        if {$best eq "" || $spread < [lindex $best 2]} { set best [list $count $side $spread] }
    }
    if {$best eq ""} {
        error "refused: row gain: no Cf string of $cfCounts units fits a row of\
[expr {[dict get $design mim_row_max] * 1e6}] um"
    }
    lassign $best count side
    set trial [dict replace $choice cf [list $count $side]]
    set gains [lmap name {tt_hot tt_cold} {
        dict get [predictAt $tables $corners $name $trial $design] gain_mv_per_fc
    }]
    set mean [expr {sqrt([lindex $gains 0] * [lindex $gains 1])}]
    set target [expr {1.0 / (1.0 / ($target + [dict get $design feedback_parasitic]) * $centre / $mean) \
        - [dict get $design feedback_parasitic]}]
    lassign [mimSide $corners $design $choice $count $target] side value
    list $count $side
}

# Size csa and csa_bias from the design file at path. Return a dict: csa,
# bias (the sizes dicts), choice, and checks and steps (text lines for the
# report).
proc consize::size::run {path tables} {
    variable steps
    variable start
    variable searchCorners
    set design [consize::csa::readDesign $path]
    set corners [corners $design]
    set checks {}
    set choice $start
    startPool [expr {min([workerCount], [llength $searchCorners])}]

    # the budget: the sink units per group
    dict set choice sink m [sinkUnits $design $choice]
    lappend checks "sink units per group: [dict get $choice sink m] (supply within the budget less its margin)"

    # Cinj to its target, a first Cf, then each device in turn, then Cf
    set cinj {}
    foreach count [set consize::size::cinjCounts] {
        lassign [mimSide $corners $design $choice $count [dict get $design injection_capacitance]] side value
        set error [expr {abs($value - [dict get $design injection_capacitance])}]
        if {$cinj eq "" || $error < [lindex $cinj 2]} { set cinj [list $count $side $error] }
    }
    dict set choice cinj [lrange $cinj 0 1]
    lappend checks [format "Cinj: %d units of %.2f um in series" [lindex $cinj 0] [expr {[lindex $cinj 1] * 1e6}]]
    dict set choice cf [feedbackCapacitor $tables $corners $design $choice]
    # passes over the steps until one changes nothing (a fixed point)
    lassign [consize::search::passes [block $tables $corners $design] $choice] choice lines
    dict set choice cf [feedbackCapacitor $tables $corners $design $choice]
    lappend checks [format "Cf: %d units of %.2f um in series" {*}[list [lindex [dict get $choice cf] 0] \
        [expr {[lindex [dict get $choice cf] 1] * 1e6}]]]

    foreach role {feedback sink} {
        set why [rowTooLong $choice $role $design]
        if {$why ne ""} { error "refused: layout: $why" }
    }
    set csa [csaSizes $choice]
    set bias [biasSizes $choice]
    consize::sizes::check $csa "sized csa"
    consize::sizes::check $bias "sized csa_bias"

    # every row at its own worst corners, each also at the low supply;
    # headroom at every corner
    set bound [bounds $design]
    dict with bound {}
    prefetch $tables $corners [dict keys $corners] [list $choice] $design
    foreach {row names figure test} [list \
            enc [concat $consize::size::encCorners [lmap n $consize::size::encCorners {string cat $n _low}]] enc_e "<= $encMax" \
            rise [concat $consize::size::riseCorners [lmap n $consize::size::riseCorners {string cat $n _low}]] rise_ns "<= $riseMax" \
            gain {tt_hot ff_hot fs_hot ss_cold sf_cold} gain_mv_per_fc ">= $gainLow" \
            gain {tt_cold ff_cold fs_cold ss_hot sf_hot} gain_mv_per_fc "<= $gainHigh" \
            headroom [dict keys $corners] headroom_min_v ">= [dict get $design saturation_margin]" \
            gain [dict keys $corners] pole_ratio ">= [dict get $design pole_ratio_min]" \
            idd {tt} idd_max_ua "<= $iddMax"] {
        foreach name $names {
            if {[catch {predictAt $tables $corners $name $choice $design} p]} {
                error "refused: row $row at $name: $p"
            }
            set value [dict get $p $figure]
            if {![expr "$value $test"]} {
                error [format "refused: row %s at %s: predicted %s = %.4g, needs %s" $row $name $figure $value $test]
            }
            lappend checks [format "%s at %s: %s = %.4g (%s)" $row $name $figure $value $test]
        }
    }
    dict create csa $csa bias $bias choice $choice checks $checks steps $lines
}

# Return the text of a sizes file for sizes, generated from source by the
# consize command named command.
proc consize::size::text {sizes source {command size}} {
    set cell [dict get $sizes cell]
    set rule [string repeat - 75]
    set lines [list "# generated by consize $command from $source; do not edit" "# $rule" \
        [format "# %-13s%s" sizes.tcl "$cell: sized by consize $command"] "# $rule" \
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
        if {[writeChanged $path $text]} {
            lappend written $path
        }
    }
    return $written
}

# Write text to path unless the file holds it already; return 1 when written.
proc consize::size::writeChanged {path text} {
    if {[file isfile $path]} {
        set f [open $path r]
        set old [read $f]
        close $f
        if {$old eq $text} {
            return 0
        }
    }
    consize::spice::writeAtomic $path $text
    return 1
}
