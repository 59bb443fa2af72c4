# ---------------------------------------------------------------------------
# tablecheck.test    table look-ups off the grid against direct runs
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

set tables [file join $root build tables]
set consize::spice::runRoot [file join [temporaryDirectory] runs]

# Return a checked result with the given errors, for the summary tests.
proc result {idErr gmErr} {
    dict create device nfet_01v8 corner tt_27 l 1e-6 wf 1e-6 vds 0.5 vsb 0.1 gm_id 10 m 2 \
        vgs 0.7 vdsat 0.1 id_err_pct $idErr gm_err_pct $gmErr
}

# Return the value of name in summary lines.
proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} { return $value }
    }
    error "no $name in $lines"
}

# Check one fixed point; return its ID and gm errors within 2% as 0/1 and
# print the line.
proc fixed {device corner l wf vds vsb gmId m} {
    set point [dict create device $device corner $corner l $l wf $wf vds $vds vsb $vsb gm_id $gmId m $m]
    set r [consize::tablecheck::check $::tables $point fixed]
    puts [consize::tablecheck::line $r]
    list [expr {abs([dict get $r id_err_pct]) <= 2}] [expr {abs([dict get $r gm_err_pct]) <= 2}]
}

# drawing
test tablecheck-draw-1.1 {the same seed draws the same points, another seed others} -body {
    set a [consize::tablecheck::draw 7 5]
    set b [consize::tablecheck::draw 7 5]
    set c [consize::tablecheck::draw 8 5]
    list [expr {$a eq $b}] [expr {$a eq $c}] [llength $a]
} -result {1 0 5}

test tablecheck-draw-1.2 {VDS and VSB lie inside the grid and at least 5 mV from every grid value} -body {
    set bad {}
    foreach p [consize::tablecheck::draw 3 200] {
        foreach {axis grid} [list vds $consize::characterise::vdsList vsb $consize::characterise::vsbList] {
            set v [dict get $p $axis]
            if {$v < [lindex $grid 0] || $v > [lindex $grid end]} { lappend bad "$axis $v outside" }
            foreach g $grid {
                if {abs($v - $g) < 0.005 - 1e-9} { lappend bad "$axis $v near $g" }
            }
        }
        if {[dict get $p m] < 1} { lappend bad "m [dict get $p m]" }
    }
    set bad
} -result {}

test tablecheck-draw-1.3 {a garbled seed or a count below one fails} -body {
    list [catch {consize::tablecheck::draw x 5}] [catch {consize::tablecheck::draw 1 0}] \
        [catch {consize::tablecheck::draw 1 2.5}]
} -result {1 1 1}

test tablecheck-draw-1.4 {a VDS range keeps every drawn VDS inside it; a range off the grid fails} -body {
    set outside 0
    foreach p [consize::tablecheck::draw 4 50 {0.1 0.3}] {
        if {[dict get $p vds] < 0.1 || [dict get $p vds] > 0.3} { incr outside }
    }
    list $outside [catch {consize::tablecheck::draw 4 5 {0.05 0.3}}] \
        [catch {consize::tablecheck::draw 4 5 {0.3 0.1}}] [catch {consize::tablecheck::draw 4 5 {0.1 x}}]
} -result {0 1 1 1}

# summary
test tablecheck-summary-2.1 {the worst error is the largest magnitude, in either order, sign kept} -body {
    set one [consize::tablecheck::summary [list [result -1.5 0.2] [result 0.9 -1.7]]]
    set two [consize::tablecheck::summary [list [result 0.9 -1.7] [result -1.5 0.2]]]
    list [figure $one worst_id_err_pct] [figure $one worst_gm_err_pct] \
        [figure $two worst_id_err_pct] [figure $two worst_gm_err_pct]
} -result {-1.500 -1.700 -1.500 -1.700}

test tablecheck-summary-2.2 {an error just past 2% is a point outside the limit, one just inside is not} -body {
    set lines [consize::tablecheck::summary [list [result 2.01 0] [result 0 -2.01] [result 1.99 -1.99]]]
    list [figure $lines points_answered] [figure $lines points_outside_limit]
} -result {3 2}

test tablecheck-summary-2.3 {refused points are counted apart and set no worst} -body {
    set refused [dict create device pfet_01v8 corner tt_27 refused "the curve is flat there"]
    set lines [consize::tablecheck::summary [list $refused [result 0.5 0.25]]]
    list [figure $lines points_answered] [figure $lines points_refused] [figure $lines worst_id_err_pct]
} -result {1 1 +0.500}

test tablecheck-error-2.4 {the error is against the reference, in percent, and a zero reference fails} -body {
    list [consize::tablecheck::errorPct 102.0 100.0] [consize::tablecheck::errorPct 100.0 102.0] \
        [catch {consize::tablecheck::errorPct 1.0 0.0}]
} -result {2.0 -1.9607843137254901 1}

# fixed points off the grid (the direct runs take about a second each)
test tablecheck-triode-3.1 {pfet near triode: ss 27 C, L 0.15, VSD 0.189 V in strong inversion} -body {
    fixed pfet_01v8 ss_27 0.15e-6 1e-6 0.189 0.093 4.883 11
} -result {1 1}

test tablecheck-triode-3.2 {nfet near triode: ff 27 C, L 0.25, VDS 0.245 V} -body {
    fixed nfet_01v8 ff_27 0.25e-6 4e-6 0.245 0.175 8.444 14
} -result {1 1}

test tablecheck-triode-3.3 {nfet in triode between the first two VDS values: fs 27 C, L 1.5, VDS 0.12 V} -body {
    fixed nfet_01v8 fs_27 1.5e-6 1e-6 0.120 0.508 6.016 15
} -result {1 1}

test tablecheck-vsb-3.4 {short pfet at a VSB halfway between grid values, moderate inversion} -body {
    fixed pfet_01v8 tt_27 0.15e-6 1e-6 0.6 0.45 12.0 4
} -result {1 1}

test tablecheck-vsb-3.5 {long nfet at a VSB halfway between grid values, weak inversion} -body {
    fixed nfet_01v8 ss_85 2e-6 2e-6 0.75 0.75 18.0 3
} -result {1 1}

test tablecheck-refused-3.6 {a gm/ID on the flat part or where the curve turns is refused with the reason} -body {
    set flat [consize::tablecheck::check $tables [dict create device nfet_01v8 corner ss_85 l 2e-6 wf 2e-6 \
        vds 0.75 vsb 0.75 gm_id 22.0 m 3] flat]
    set turn [consize::tablecheck::check $tables [dict create device pfet_01v8 corner tt_27 l 0.15e-6 wf 1e-6 \
        vds 0.6 vsb 0.45 gm_id 15.0 m 4] turn]
    list [string match "*the curve is flat there*" [dict get $flat refused]] \
        [string match "*the curve is not monotonic*" [dict get $turn refused]]
} -result {1 1}

# missing and garbled inputs
test tablecheck-missing-4.1 {a corner with no table fails} -body {
    set point [dict create device nfet_01v8 corner tt_27 l 1e-6 wf 1e-6 vds 0.5 vsb 0.1 gm_id 10 m 2]
    catch {consize::tablecheck::check [file join [temporaryDirectory] none] $point missing} msg
    string match "*no table for nfet_01v8*" $msg
} -result 1

test tablecheck-garbled-4.2 {a point outside the grid is refused with the reason, not answered} -body {
    set point [dict create device nfet_01v8 corner tt_27 l 1e-6 wf 1e-6 vds 1.7 vsb 0.1 gm_id 10 m 2]
    set r [consize::tablecheck::check $tables $point outside]
    string match "*vds 1.7 is outside the grid*" [dict get $r refused]
} -result 1

test tablecheck-garbled-4.3 {a corner name that is not process_temp fails the direct run} -body {
    catch {consize::tablecheck::directDeck nfet_01v8 nokit 1e-6 1e-6 1 0.7 0.5 0 g op} msg
    set msg
} -result {corner 'nokit' is not process_temp}

file delete -force [file join [temporaryDirectory] runs]
cleanupTests
