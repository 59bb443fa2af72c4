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

# The search grid is cut to the input device of the committed cell, so that
# each request takes seconds; the full grid runs in make.
set consize::size::inputLengths {0.35e-6}
set consize::size::inputWidths {2e-6}
set consize::size::inputCounts {12}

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
    set csa [consize::size::csaSizes {2e-6 0.35e-6 12} $k {4 4.21e-6} {3 2.3e-6}]
    set idd [consize::csa::supply $csa [consize::size::biasSizes $k] $design $iref]
    expr {$idd / (1 - [dict get $design idd_margin])}
}

test size-same-twice {the same request twice gives identical files} -body {
    set a [consize::size::run [file join $root design csa.tcl] $tables]
    set b [consize::size::run [file join $root design csa.tcl] $tables]
    list [expr {[consize::size::text [dict get $a csa] x] eq [consize::size::text [dict get $b csa] x]}] \
        [expr {[consize::size::text [dict get $a bias] x] eq [consize::size::text [dict get $b bias] x]}]
} -result {1 1}

test size-committed-cell {the cut grid gives the committed sizes files} -body {
    set r [consize::size::run [file join $root design csa.tcl] $tables]
    list [expr {[consize::size::text [dict get $r csa] design/csa.tcl] eq [string trimright [viewFile [file join $root cells csa sizes.tcl]]]}] \
        [expr {[consize::size::text [dict get $r bias] design/csa.tcl] eq [string trimright [viewFile [file join $root cells csa_bias sizes.tcl]]]}]
} -result {1 1}

test size-bias-netlist {the bias cell of four sink units writes the committed netlist} -body {
    set text [consize::netlist::subckt [consize::size::biasSizes 4]]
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

test size-missing-design {a missing design file fails} -body {
    errorOf {consize::size::run [file join [temporaryDirectory] none.tcl] $tables}
} -match glob -result {*none.tcl: no such design file}

test size-garbled-design {a garbled design value fails and names its key} -body {
    set path [makeFile [string map {"mim_row_max              20e-6" "mim_row_max              twenty"} $designText] garbled.tcl]
    errorOf {consize::size::run $path $tables}
} -match glob -result {*key 'mim_row_max' must be a positive number, not 'twenty'}

test size-text-banner {the sizes file says it is generated and carries its banner} -body {
    set lines [split [consize::size::text [consize::size::biasSizes 4] design/csa.tcl] \n]
    list [lindex $lines 0] [string match "# sizes.tcl*csa_bias*" [lindex $lines 2]]
} -result {{# generated by consize size from design/csa.tcl; do not edit} 1}

file delete -force $consize::spice::runRoot
cleanupTests
