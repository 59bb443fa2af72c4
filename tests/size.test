# ---------------------------------------------------------------------------
# size.test    consize size: search, refusals and its files
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

set consize::spice::runRoot [file join [temporaryDirectory] runs]
set tables [file join $root build tables]
set designText [viewFile [file join $root design csa.tcl]]

# The search starts from the committed cell with each grid cut to its one
# value, so that each request takes seconds; the full grid runs in make.
set consize::size::start {
    input {wf 2e-6 l 0.35e-6 m 8}
    sink {wf 2e-6 l 2e-6 m 4 k 1}
    cascode {wf 2e-6 l 0.25e-6 m 2}
    load {wf 2e-6 l 4e-6 m 2}
    load_cascode {wf 1e-6 l 0.25e-6 m 1}
    vcn {k 6}
    vcp {l 2e-6}
    feedback {tail 4e-6 pair 1e-6 mirror 4e-6}
    cf {4 4.24e-6}
    cinj {3 2.3e-6}
}
set consize::size::grids [dict map {role choice} $consize::size::start {
    if {$role in {cf cinj}} continue
    dict map {key value} $choice { list $value }
}]
set consize::size::grids [dict map {role grid} $consize::size::grids {
    if {$role eq "sink"} { dict remove $grid m } else { set grid }
}]

# Return the error message of script, or "no error".
proc errorOf {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# Write the design with its budget set to budget (A); return the path.
proc designWithBudget {name budget} {
    set text [regsub -line {^current_budget\s+\S+$} $::designText "current_budget           $budget"]
    makeFile $text $name
}

# Return the supply budget at which k sink units per group just fit.
proc threshold {k} {
    set design [consize::csa::readDesign [file join $::root design csa.tcl]]
    set iref [expr {[dict get $design reference_current] * (1 + [dict get $design reference_tolerance])}]
    set choice $consize::size::start
    dict set choice sink m $k
    set idd [consize::csa::supply [consize::size::csaSizes $choice] [consize::size::biasSizes $choice] $design $iref]
    expr {$idd / (1 - [dict get $design idd_margin])}
}

test size-same-twice {the same request twice gives identical files} -body {
    set a [consize::size::run [file join $root design csa.tcl] $tables]
    consize::size::forget
    set b [consize::size::run [file join $root design csa.tcl] $tables]
    list [expr {[consize::size::text [dict get $a csa] x] eq [consize::size::text [dict get $b csa] x]}] \
        [expr {[consize::size::text [dict get $a bias] x] eq [consize::size::text [dict get $b bias] x]}]
} -result {1 1}

test size-committed-cell {the cut grid gives the committed sizes files} -body {
    set r [consize::size::run [file join $root design csa.tcl] $tables]
    list [expr {[consize::size::text [dict get $r csa] design/csa.tcl] eq [string trimright [viewFile [file join $root cells csa sizes.tcl]]]}] \
        [expr {[consize::size::text [dict get $r bias] design/csa.tcl] eq [string trimright [viewFile [file join $root cells csa_bias sizes.tcl]]]}]
} -result {1 1}

test size-bias-netlist {the committed bias cell's choices write the committed netlist} -body {
    set text [consize::netlist::subckt [consize::size::biasSizes $consize::size::start]]
    set committed [viewFile [file join $root cells csa_bias csa_bias.spice]]
    string first [string trim $text] $committed
} -match regexp -result {^[1-9][0-9]*$}

test size-budget-boundary {a budget just below the smallest feasible one is refused, just above it accepted} -body {
    set result {}
    for {set k 2} {$k <= 5} {incr k} {
        set b [threshold $k]
        set above [designWithBudget above_$k.tcl [format %.6e [expr {$b * 1.0001}]]]
        if {[catch {consize::size::run $above $tables}]} continue
        set below [designWithBudget below_$k.tcl [format %.6e [expr {$b * 0.9999}]]]
        set refused [catch {consize::size::run $below $tables} msg]
        set result [list $k accepted [expr {$refused ? "refused" : "accepted"}] [string match refused:* $msg]]
        break
    }
    lrange $result 1 end
} -result {accepted refused 1}

test size-six-microamps {a 6 uA budget is refused with the row, corner and figure that fail} -body {
    errorOf {consize::size::run [designWithBudget six.tcl 6e-6] $tables}
} -match regexp -result {^refused: rows? [a-z ]+.*(at [a-z_]+|ENC [0-9.]+ e-)}

test size-pick-least-both-orders {the least candidate is picked whatever the order} -body {
    set a {x 1 74.0}
    set b {y 2 73.5}
    list [lindex [consize::size::pickLeast [list $a $b] 2] 0] [lindex [consize::size::pickLeast [list $b $a] 2] 0]
} -result {y y}

test size-pick-least-tie {of equal candidates the first is kept} -body {
    list [lindex [consize::size::pickLeast {{x 73.5} {y 73.5}} 1] 0] [lindex [consize::size::pickLeast {{y 73.5} {x 73.5}} 1] 0]
} -result {x y}

# Return a scored candidate {choice figure text} of role whose unit has
# width wf and length l (um).
proc scored {role wf l figure} {
    set choice $consize::size::start
    dict set choice $role wf [expr {$wf * 1e-6}]
    dict set choice $role l [expr {$l * 1e-6}]
    list $choice $figure x
}

# Return the key (wf or l, in um) of the choice that choose picks of the
# scored candidates of role.
proc picked {scored role key} {
    format %g [expr {[dict get [lindex [consize::size::choose $scored $role] 0] $role $key] * 1e6}]
}

test size-choose-unequal-both-orders {the least figure is chosen whatever the order} -body {
    set a [scored cascode 4 0.25 25.0]
    set b [scored cascode 1 0.25 24.0]
    list [picked [list $a $b] cascode wf] \
        [picked [list $b $a] cascode wf]
} -result {1 1}

test size-choose-near-least-area {within the tolerance the least area wins, in both orders} -body {
    set a [scored cascode 4 0.25 24.1]
    set b [scored cascode 1 0.25 24.0]
    set c [scored cascode 1 0.5 24.2]
    list [picked [list $b $a $c] cascode l] \
        [picked [list $c $a $b] cascode l]
} -result {0.25 0.25}

test size-choose-mirror-greatest-area {within the tolerance a mirror takes the greatest area, in both orders} -body {
    set a [scored sink 2 4 80.0]
    set b [scored sink 1 2 79.5]
    list [picked [list $a $b] sink l] \
        [picked [list $b $a] sink l]
} -result {4 4}

test size-choose-just-past-tolerance {a figure just past the tolerance loses to the least whatever its area} -body {
    set least 80.0
    set a [scored sink 2 4 [expr {$least * (1 + $consize::size::tolerance) * 1.0001}]]
    set b [scored sink 1 2 $least]
    set c [scored sink 2 4 [expr {$least * (1 + $consize::size::tolerance) * 0.9999}]]
    list [picked [list $a $b] sink l] \
        [picked [list $c $b] sink l]
} -result {2 4}

test size-choose-none {no scored candidate chooses nothing} -body {
    consize::size::choose {} sink
} -result {}

test size-candidates-grid {a step's candidates are every combination, the input count at most the design's} -body {
    set design [consize::csa::readDesign [file join $root design csa.tcl]]
    dict set design input_units_max 14
    set cs [consize::size::candidates $consize::size::start input {l {0.35e-6 0.5e-6} m {12 14 16}} $design]
    lmap c $cs { list [dict get $c input l] [dict get $c input m] }
} -result {{0.35e-6 12} {0.35e-6 14} {0.5e-6 12} {0.5e-6 14}}

test size-refusal-names-row {a step with no feasible candidate is refused with its row, corner and figure} -body {
    set path [makeFile [regsub -line {^enc_limit\s+\S+$} $designText "enc_limit                80"] enc80.tcl]
    errorOf {consize::size::run $path $tables}
} -match regexp -result {^refused: row enc at [a-z]+_hot: predicted [0-9.]+ e- > 68.0 e- \(no vcn of 1 candidates}

test size-pole-ratio-boundary {a pole ratio bound just below the cell's least is accepted, just above it refused by the final check at fs_cold_low, a corner outside the search} -body {
    set ratios {}
    foreach bound {7.415 7.417} {
        set path [makeFile [regsub -line {^pole_ratio_min\s+\S+$} $designText "pole_ratio_min           $bound"] ratio_$bound.tcl]
        lappend ratios [errorOf {consize::size::run $path $tables}]
    }
    list [lindex $ratios 0] [string match "refused: row gain at fs_cold_low: predicted pole_ratio = 7.416, needs >= 7.417*" [lindex $ratios 1]]
} -result {{no error} 1}

# Rows of the committed cell: the pair's 2 + 2 units and two dummies at 1 + 0.86 um, 11.16 um;
# a sink row's 4 units and two dummies at 2 + 0.86 um, 17.16 um.
test size-row-bounds {each matched row fits its bound exactly and is refused just past it} -body {
    set choice [dict create feedback {tail 4e-6 pair 1e-6 mirror 4e-6} sink {wf 2e-6 l 2e-6 m 4 k 1}]
    set out {}
    foreach {role key fits past} {feedback pair_row_max 11.16e-6 11.15e-6 sink sink_row_max 17.16e-6 17.15e-6} {
        foreach bound [list $fits $past] {
            set design [dict create pair_row_max 1 sink_row_max 1 $key $bound]
            lappend out [consize::size::rowTooLong $choice $role $design]
        }
    }
    set out
} -result {{} {the feedback pair row of 6 units is 11.16 um, more than pair_row_max 11.15 um} {} {the sink row of 6 units is 17.16 um, more than sink_row_max 17.15 um}}

test size-row-bounds-candidates {a feedback candidate whose pair row is too long is left out of the step} -body {
    set choice [dict create feedback {tail 4e-6 pair 1e-6 mirror 4e-6} sink {wf 2e-6 l 2e-6 m 4 k 1}]
    set design [dict create input_units_max 20 pair_row_max 12e-6 sink_row_max 18e-6]
    lmap c [consize::size::candidates $choice feedback {pair {1e-6 2e-6 4e-6}} $design] {
        dict get $c feedback pair
    }
} -result {1e-6}

test size-missing-design {a missing design file fails} -body {
    errorOf {consize::size::run [file join [temporaryDirectory] none.tcl] $tables}
} -match glob -result {*none.tcl: no such design file}

test size-garbled-design {a garbled design value fails and names its key} -body {
    set path [makeFile [string map {"mim_row_max              20e-6" "mim_row_max              twenty"} $designText] garbled.tcl]
    errorOf {consize::size::run $path $tables}
} -match glob -result {*key 'mim_row_max' must be a positive number, not 'twenty'}

# Run the cut grid with JOBS set to jobs, from an empty memory; return the
# texts of both sizes files and the report lines.
proc runWithJobs {jobs} {
    set saved [array get ::env JOBS]
    set ::env(JOBS) $jobs
    consize::size::forget
    set code [catch {consize::size::run [file join $::root design csa.tcl] $::tables} r]
    unset ::env(JOBS)
    array set ::env $saved
    if {$code} { error $r }
    list [consize::size::text [dict get $r csa] x] [consize::size::text [dict get $r bias] x] \
        [dict get $r steps] [dict get $r checks]
}

test size-workers-same {one process and two workers give the same sizes and report} -body {
    set one [runWithJobs 1]
    set workers [llength $consize::size::pool]
    set two [runWithJobs 2]
    list $workers [llength $consize::size::pool] [expr {$one eq $two}]
} -cleanup {
    consize::size::stopPool
} -result {0 2 1}

test size-jobs-limit {JOBS 0 or not a number is an error, JOBS 1 is accepted} -body {
    set saved [array get ::env JOBS]
    set result {}
    foreach jobs {0 two 1} {
        set ::env(JOBS) $jobs
        lappend result [errorOf {consize::size::workerCount}]
    }
    unset ::env(JOBS)
    array set ::env $saved
    set result
} -result {{JOBS '0' is not a positive whole number} {JOBS 'two' is not a positive whole number} {no error}}

test size-worker-ends {a worker that ends without its answer fails the run} -body {
    set saved $consize::size::workerScript
    set consize::size::workerScript [makeFile {exit 0} ends.tcl]
    set message [errorOf {runWithJobs 2}]
    set consize::size::workerScript $saved
    list [string match "prediction worker * ended *" $message] [llength $consize::size::pool]
} -cleanup {
    consize::size::stopPool
} -result {1 0}

test size-text-banner {the sizes file says it is generated and carries its banner} -body {
    set lines [split [consize::size::text [consize::size::biasSizes $consize::size::start] design/csa.tcl] \n]
    list [lindex $lines 0] [string match "# sizes.tcl*csa_bias*" [lindex $lines 2]]
} -result {{# generated by consize size from design/csa.tcl; do not edit} 1}

file delete -force $consize::spice::runRoot
cleanupTests
