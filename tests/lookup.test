# ---------------------------------------------------------------------------
# lookup.test    device-table look-ups on a synthetic table
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize
source [file join $root tests cases synthetic_table.tcl]

set folder [file join [temporaryDirectory] tables]
set csvText [synthetic::csv]
set base {l 1e-06 wf 1e-06 vds 0.3 vsb 0}

# Write text as the table of device at corner under dir; return its path.
proc writeTable {dir text {device nfet_01v8} {corner tt_27}} {
    set path [file join $dir $device $corner.csv]
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}
writeTable $folder $csvText

# Return the error message of script, or "no error".
proc errorOf {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# Return 1 when a and b agree within rel (relative).
proc near {a b {rel 1e-6}} {
    expr {abs($a - $b) <= $rel * max(abs($a), abs($b))}
}

set table [consize::lookup::load $folder nfet_01v8 tt_27]

# grid points and interpolation
test lookup-axes {the axes are read from the rows} -body {
    lmap axis {l wf vsb vds vgs} {llength [dict get $table axes $axis]}
} -result {2 1 2 2 21}

test lookup-grid-point {a grid point returns its row} -body {
    set p [consize::lookup::point $table [dict replace $base vgs 0.5]]
    set e [synthetic::point 1e-06 1e-06 0.5 0.3 0]
    list [near [dict get $p id] [dict get $e id]] [near [dict get $p gm] [dict get $e gm]] \
        [near [dict get $p cgg] [dict get $e cgg]]
} -result {1 1 1}

test lookup-vds-between {between two vds the current is their geometric mean} -body {
    set p [consize::lookup::point $table [dict replace $base vds 0.45 vgs 0.5]]
    set a [dict get [synthetic::point 1e-06 1e-06 0.5 0.3 0] id]
    set b [dict get [synthetic::point 1e-06 1e-06 0.5 0.6 0] id]
    near [dict get $p id] [expr {sqrt($a * $b)}]
} -result 1

# the cubics across vds and vsb
test lookup-pchip-hand {the monotone cubic gives the hand value on y = x^2, rising or falling} -body {
    # Worked values: slopes 1.5 at x = 1 and 3.75 at x = 2 (weighted harmonic
    # means of the secants), Hermite at t = 0.5: 0.5 + 0.1875 + 2 - 0.46875.
    list [consize::lookup::pchip {0 1 2 3} {0 1 4 9} 1 1.5] \
        [consize::lookup::pchip {0 1 2 3} {9 4 1 0} 1 1.5]
} -result {2.21875 2.21875}

test lookup-pchip-step {the monotone cubic does not overshoot a step, and two points give a line} -body {
    list [consize::lookup::pchip {0 1 2 3} {0 0 1 1} 1 1.5] \
        [format %.9f [consize::lookup::pchip {0 1 2 3} {0 0 1 1} 1 1.9]] \
        [format %.9f [consize::lookup::pchip {0.3 0.6} {2.0 5.0} 0 0.4]]
} -result {0.5 0.972000000 3.000000000}

test lookup-pchip-one-point {an axis of one grid value gives that value} -body {
    list [consize::lookup::pchip {0.6} {2.5} 0 0.6] [consize::lookup::cubicAt [consize::lookup::cubicPlan {0.6} 0 0.6] {7.0}]
} -result {2.5 7.0}

test lookup-vsb-cubic {across four vsb values the body effect is followed by the cubic} -setup {
    set savedVsb $synthetic::vsbList
    set savedVds $synthetic::vdsList
    rename synthetic::vt synthetic::vtLinear
    proc synthetic::vt {vsb} { expr {0.45 + 0.4 * (sqrt(0.7 + $vsb) - sqrt(0.7))} }
    set synthetic::vsbList {0 0.3 0.6 0.9}
    set synthetic::vdsList {0.3 0.6}
    set bodyFolder [file join [temporaryDirectory] body]
    writeTable $bodyFolder [synthetic::csv]
} -body {
    set t [consize::lookup::load $bodyFolder nfet_01v8 tt_27]
    set p [consize::lookup::point $t {l 1e-06 wf 1e-06 vds 0.3 vsb 0.45 vgs 0.5}]
    # Worked values: Lagrange weights at 0.45 over 0, 0.3, 0.6, 0.9 are
    # -0.0625, 0.5625, 0.5625, -0.0625.
    set cubic [expr {-0.0625 * [synthetic::vt 0] + 0.5625 * [synthetic::vt 0.3]
        + 0.5625 * [synthetic::vt 0.6] - 0.0625 * [synthetic::vt 0.9]}]
    set line [expr {0.5 * ([synthetic::vt 0.3] + [synthetic::vt 0.6])}]
    list [near [dict get $p vth] $cubic 1e-9] \
        [expr {abs([dict get $p vth] - [synthetic::vt 0.45]) < 0.1e-3}] \
        [expr {abs($line - [synthetic::vt 0.45]) > 0.5e-3}]
} -cleanup {
    set synthetic::vsbList $savedVsb
    set synthetic::vdsList $savedVds
    rename synthetic::vt {}
    rename synthetic::vtLinear synthetic::vt
} -result {1 1 1}

test lookup-vgs-between-noise {between rows, sth and sfl follow 4kT gm and gm^2} -body {
    set p [consize::lookup::point $table [dict replace $base vgs 0.525]]
    set gm [dict get $p gm]
    list [near [dict get $p sth] [expr {$synthetic::gamma * $synthetic::fourKT * $gm}]] \
        [near [dict get $p sfl] [expr {$synthetic::kf * $gm * $gm}]]
} -result {1 1}

test lookup-vgs-between-current {between rows the current is interpolated in log} -body {
    set p [consize::lookup::point $table [dict replace $base vgs 0.525]]
    set a [dict get [synthetic::point 1e-06 1e-06 0.5 0.3 0] id]
    set b [dict get [synthetic::point 1e-06 1e-06 0.55 0.3 0] id]
    near [dict get $p id] [expr {sqrt($a * $b)}]
} -result 1

test lookup-by-density {a request by ID/W returns the vgs of that density} -body {
    set target [dict get [synthetic::point 1e-06 1e-06 0.6 0.3 0] id_w]
    set p [consize::lookup::point $table [dict replace $base id_w $target]]
    format %.6f [dict get $p vgs]
} -result 0.600000

test lookup-by-gm-id {a request by gm/ID in strong inversion returns that gm/ID} -body {
    set target [dict get [synthetic::point 1e-06 1e-06 0.8 0.3 0] gm_id]
    set p [consize::lookup::point $table [dict replace $base gm_id $target]]
    list [format %.3f [dict get $p vgs]] [near [dict get $p gm_id] $target 1e-3]
} -result {0.800 1}

# gm/ID requests on the plateau
test lookup-gm-id-flat {a gm/ID request on the weak-inversion plateau is refused} -body {
    errorOf {consize::lookup::point $table [dict replace $base gm_id 29.5]}
} -match glob -result {gm_id 29.5 refused: the curve is flat there*}

# Return the curve's segments as {slope midpoint-gm/ID} pairs.
proc segments {table} {
    set curve [consize::lookup::curve $table 1e-06 1e-06 0.3 0]
    set g [dict get $curve gm_id]
    set u [lmap v [dict get $curve id_w] {expr {log($v)}}]
    set result {}
    for {set k 0} {$k < [llength $g] - 1} {incr k} {
        set slope [expr {([lindex $g $k+1] - [lindex $g $k]) / ([lindex $u $k+1] - [lindex $u $k])}]
        lappend result [list [expr {abs($slope)}] [expr {([lindex $g $k] + [lindex $g $k+1]) / 2}]]
    }
    return $result
}

test lookup-gm-id-threshold {segments just steeper and just flatter than the threshold: accepted, refused} -body {
    set threshold $consize::lookup::flatThreshold
    set above {}
    set below {}
    foreach segment [segments $table] {
        lassign $segment slope mid
        if {$slope >= $threshold && ($above eq "" || $slope < [lindex $above 0])} { set above $segment }
        if {$slope < $threshold && ($below eq "" || $slope > [lindex $below 0])} { set below $segment }
    }
    set accepted [expr {![catch {consize::lookup::point $table [dict replace $base gm_id [lindex $above 1]]}]}]
    set refused [string match "*flat*" [errorOf {consize::lookup::point $table [dict replace $base gm_id [lindex $below 1]]}]]
    list [expr {[lindex $above 0] < 2 * $threshold}] [expr {[lindex $below 0] > 0.5 * $threshold}] \
        $accepted $refused
} -result {1 1 1 1}

# points against the whole curve
# Return the point of query found on the whole curve along vgs.
proc curvePoint {table query} {
    set curve [consize::lookup::curve $table [dict get $query l] [dict get $query wf] \
        [dict get $query vds] [dict get $query vsb]]
    if {[dict exists $query vgs]} {
        set vgs [dict get $query vgs]
    } elseif {[dict exists $query id_w]} {
        set vgs [consize::lookup::vgsAtDensity $table $curve [dict get $query id_w]]
    } else {
        set idW [consize::lookup::densityAtGmId $table $curve [dict get $query gm_id]]
        set vgs [consize::lookup::vgsAtDensity $table $curve $idW]
    }
    set point [consize::lookup::atVgs $table $curve $vgs]
    dict set point vds [dict get $query vds]
    dict set point vsb [dict get $query vsb]
}

# Return "same" when the two points have the same columns in the same order
# and the same bits in each, else the columns that differ.
proc bitsDiffer {a b} {
    if {[dict keys $a] ne [dict keys $b]} {
        return "columns [dict keys $a] against [dict keys $b]"
    }
    set differ {}
    dict for {c v} $a {
        if {[binary format d $v] ne [binary format d [dict get $b $c]]} { lappend differ $c }
    }
    expr {$differ eq "" ? "same" : $differ}
}

# Return the current density of the whole curve at vgs index k (end for
# the last).
proc curveDensity {table query k} {
    set curve [consize::lookup::curve $table [dict get $query l] [dict get $query wf] \
        [dict get $query vds] [dict get $query vsb]]
    lindex [dict get $curve id_w] $k
}

# a second table with two widths, so that a query reaches past the first
set widthsSaved $synthetic::widths
set synthetic::widths {1e-06 2e-06}
writeTable [file join [temporaryDirectory] two_widths] [synthetic::csv]
set synthetic::widths $widthsSaved
set wide [consize::lookup::load [file join [temporaryDirectory] two_widths] nfet_01v8 tt_27]

test lookup-point-bits-vgs {by vgs, off the vds and vsb grid and at both ends of vgs, a point has the bits of the whole curve's} -body {
    set result {}
    foreach {t query} [list \
            $table {l 1e-06 wf 1e-06 vds 0.45 vsb 0.17 vgs 0.5125} \
            $table {l 2e-06 wf 1e-06 vds 0.37 vsb 0.29 vgs 0} \
            $table {l 1e-06 wf 1e-06 vds 0.6 vsb 0.3 vgs 1.0} \
            $table {l 1e-06 wf 1e-06 vds 0.3 vsb 0 vgs 0.55} \
            $wide {l 2e-06 wf 2e-06 vds 0.41 vsb 0.11 vgs 0.7333}] {
        lappend result [bitsDiffer [consize::lookup::point $t $query] [curvePoint $t $query]]
    }
    set result
} -result {same same same same same}

test lookup-point-bits-density {by id_w, off the vds and vsb grid and at both ends of vgs, a point has the bits of the whole curve's} -body {
    set result {}
    set at {l 1e-06 wf 1e-06 vds 0.45 vsb 0.17}
    set wideAt {l 2e-06 wf 2e-06 vds 0.53 vsb 0.07}
    foreach {t query} [list \
            $table [dict replace $at id_w 0.37] \
            $table [dict replace $at id_w [curveDensity $table $at 0]] \
            $table [dict replace $at id_w [curveDensity $table $at end]] \
            $table {l 2e-06 wf 1e-06 vds 0.3 vsb 0.3 id_w 2.5} \
            $wide [dict replace $wideAt id_w 0.011] \
            $wide [dict replace $wideAt id_w [curveDensity $wide $wideAt end]]] {
        lappend result [bitsDiffer [consize::lookup::point $t $query] [curvePoint $t $query]]
    }
    set result
} -result {same same same same same same}

test lookup-point-bits-gm-id {by gm/ID off the vds and vsb grid, a point has the bits of the whole curve's} -body {
    set query {l 1e-06 wf 1e-06 vds 0.45 vsb 0.17 gm_id 8.5}
    bitsDiffer [consize::lookup::point $table $query] [curvePoint $table $query]
} -result same

test lookup-point-remembered {a point asked again is the remembered one; an error asked again is the same error} -body {
    set query {l 1e-06 wf 1e-06 vds 0.52 vsb 0.21 id_w 0.83}
    set first [consize::lookup::point $table $query]
    set again [consize::lookup::point $table $query]
    set bad [dict replace $base id_w 1e3]
    list [bitsDiffer $first $again] [expr {[errorOf {consize::lookup::point $table $bad}] eq \
        [errorOf {consize::lookup::point $table $bad}]}]
} -result {same 1}

test lookup-point-memory-full {past the greatest count the remembered points are dropped, and points stay right} -body {
    set saved $consize::lookup::pointsMax
    set consize::lookup::pointsMax 3
    array unset consize::lookup::points
    set result {}
    foreach vgs {0.31 0.32 0.33 0.34} {
        set query [dict replace $base vds 0.44 vgs $vgs]
        lappend result [bitsDiffer [consize::lookup::point $table $query] [curvePoint $table $query]] \
            [array size consize::lookup::points]
    }
    set consize::lookup::pointsMax $saved
    set result
} -result {same 1 same 2 same 3 same 1}

# outside the grid
test lookup-outside-vds {a vds beyond the grid is an error} -body {
    errorOf {consize::lookup::point $table [dict replace $base vds 0.7 vgs 0.5]}
} -match glob -result {vds 0.7 is outside the grid (0.3 to 0.6)*}

test lookup-outside-vsb {a negative vsb is an error} -body {
    errorOf {consize::lookup::point $table [dict replace $base vsb -0.1 vgs 0.5]}
} -match glob -result {vsb -0.1 is outside the grid*}

test lookup-outside-vgs {a vgs beyond the sweep is an error} -body {
    errorOf {consize::lookup::point $table [dict replace $base vgs 1.05]}
} -match glob -result {vgs 1.05 is outside the grid (0 to 1)*}

test lookup-off-grid-length {an L between grid values is an error} -body {
    errorOf {consize::lookup::point $table [dict replace $base l 1.5e-06 vgs 0.5]}
} -match glob -result {l 1.5e-06 is not on the grid*binned*}

test lookup-outside-density {a current density beyond the curve is an error} -body {
    errorOf {consize::lookup::point $table [dict replace $base id_w 1e3]}
} -match glob -result {id_w 1e3 is outside the curve*}

test lookup-outside-gm-id {a gm/ID beyond the weak-inversion limit is an error} -body {
    errorOf {consize::lookup::point $table [dict replace $base gm_id 40]}
} -match glob -result {gm_id 40 is outside the curve*}

test lookup-query-two-indexes {a query by both vgs and id_w is refused} -body {
    errorOf {consize::lookup::point $table [dict replace $base vgs 0.5 id_w 1]}
} -result {query needs exactly one of vgs, id_w, gm_id}

# missing and garbled tables
test lookup-missing-table {a table that is not there is an error} -body {
    errorOf {consize::lookup::load $folder nfet_01v8 ss_85}
} -match glob -result {no table for nfet_01v8 at ss_85: *ss_85.csv is missing*}

test lookup-garbled-field {a row with a field that is not a number is an error} -body {
    set lines [split $csvText \n]
    set row [split [lindex $lines 30] ,]
    lset row 9 x1e-3
    lset lines 30 [join $row ,]
    set dir [file join [temporaryDirectory] garbled]
    writeTable $dir [join $lines \n]
    errorOf {consize::lookup::load $dir nfet_01v8 tt_27}
} -match glob -result {*tt_27.csv: line 31: gm 'x1e-3' is not a number}

test lookup-short-row {a row with a field missing is an error} -body {
    set lines [split $csvText \n]
    set row [split [lindex $lines 40] ,]
    lset lines 40 [join [lrange $row 0 end-1] ,]
    set dir [file join [temporaryDirectory] short]
    writeTable $dir [join $lines \n]
    errorOf {consize::lookup::load $dir nfet_01v8 tt_27}
} -match glob -result {*tt_27.csv: line 41: 22 fields, expected 23}

test lookup-rows-out-of-order {two rows swapped break the grid order} -body {
    set lines [split $csvText \n]
    set a [lindex $lines 10]
    lset lines 10 [lindex $lines 11]
    lset lines 11 $a
    set dir [file join [temporaryDirectory] swapped]
    writeTable $dir [join $lines \n]
    errorOf {consize::lookup::load $dir nfet_01v8 tt_27}
} -match glob -result {*out of the grid order}

test lookup-missing-row {a table with a row missing does not fill its grid} -body {
    set lines [split $csvText \n]
    set dir [file join [temporaryDirectory] missing_row]
    writeTable $dir [join [lreplace $lines 50 50] \n]
    errorOf {consize::lookup::load $dir nfet_01v8 tt_27}
} -match glob -result {*167 rows do not fill the grid of 168 points}

test lookup-wrong-corner {a table that holds another corner is an error} -body {
    set dir [file join [temporaryDirectory] wrong_corner]
    writeTable $dir $csvText nfet_01v8 ss_27
    errorOf {consize::lookup::load $dir nfet_01v8 ss_27}
} -match glob -result {*holds corner tt at 27 C, not ss_27}

# look-up cache
test lookup-cache-used {a cache as new as the CSV is read instead of it} -body {
    set dir [file join [temporaryDirectory] cached]
    set path [writeTable $dir $csvText]
    set columns [consize::lookup::readCsv $path]
    set ids [dict get $columns id]
    lset ids 10 [expr {2 * [lindex $ids 10]}]
    dict set columns id $ids
    set f [open [file rootname $path].cache w]
    puts $f "# cache for the test"
    dict for {k v} $columns { puts $f [list $k $v] }
    close $f
    file mtime [file rootname $path].cache [expr {[file mtime $path] + 1}]
    set p [consize::lookup::point [consize::lookup::load $dir nfet_01v8 tt_27] \
        [dict replace $base vgs 0.5]]
    near [dict get $p id] [expr {2 * [dict get [synthetic::point 1e-06 1e-06 0.5 0.3 0] id]}]
} -result 1

test lookup-cache-stale {a cache older than the CSV is not read} -body {
    set dir [file join [temporaryDirectory] cached]
    set path [file join $dir nfet_01v8 tt_27.csv]
    file mtime [file rootname $path].cache [expr {[file mtime $path] - 10}]
    set p [consize::lookup::point [consize::lookup::load $dir nfet_01v8 tt_27] \
        [dict replace $base vgs 0.5]]
    near [dict get $p id] [dict get [synthetic::point 1e-06 1e-06 0.5 0.3 0] id]
} -result 1

# best candidate
test lookup-best-max-both-orders {the greatest ft is picked whatever the order of L} -body {
    set query [dict replace $base id_w 1.0]
    list [lindex [consize::lookup::best $table $query l {1e-06 2e-06} ft max] 0] \
        [lindex [consize::lookup::best $table $query l {2e-06 1e-06} ft max] 0]
} -result {1e-06 1e-06}

test lookup-best-min-both-orders {the least ft is picked whatever the order of L} -body {
    set query [dict replace $base id_w 1.0]
    list [lindex [consize::lookup::best $table $query l {1e-06 2e-06} ft min] 0] \
        [lindex [consize::lookup::best $table $query l {2e-06 1e-06} ft min] 0]
} -result {2e-06 2e-06}

test lookup-best-bad-sense {a sense other than max or min is an error} -body {
    errorOf {consize::lookup::best $table $base l {1e-06} ft most}
} -result {sense 'most' is not max or min}

# numbers
test lookup-number-suffixes {SPICE suffixes are read} -body {
    lmap text {0.5u 1meg 2.2f 3 1e-6} {format %.4g [consize::lookup::number $text]}
} -result {5e-07 1e+06 2.2e-15 3 1e-06}

test lookup-number-garbled {a garbled number is an error} -body {
    list [errorOf {consize::lookup::number 0.5x}] [errorOf {consize::lookup::number nan}]
} -result {{'0.5x' is not a number} {'nan' is not a number}}

# command line
test lookup-command {consize lookup prints name = number lines with units} -body {
    set out [exec [info nameofexecutable] [file join $root bin consize] lookup --device nfet_01v8 \
        --corner tt_27 --l 1u --wf 1u --vds 0.3 --vsb 0 --vgs 0.5 --tables $folder]
    regexp -line {^gm_S = ([0-9.e+-]+)$} $out -> gm
    near $gm [dict get [synthetic::point 1e-06 1e-06 0.5 0.3 0] gm] 1e-5
} -result 1

test lookup-command-missing-option {consize lookup without --l fails} -body {
    list [catch {exec [info nameofexecutable] [file join $root bin consize] lookup --device nfet_01v8 \
        --corner tt_27 --wf 1u --vds 0.3 --vsb 0 --vgs 0.5 --tables $folder} msg] $msg
} -result {1 {consize lookup: --l is required}}

file delete -force $folder {*}[glob -nocomplain -directory [temporaryDirectory] -type d *]
cleanupTests
