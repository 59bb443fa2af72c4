# ---------------------------------------------------------------------------
# layout_features.test    guard ring, IN shield and pairs check
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root     [file dirname [file dirname [file normalize [info script]]]]
set check    [file join $root checks layout_features.py]
set casesDir [makeDirectory layout_cases]
set python   [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]

# case files
# The cases are written once, here; when that fails, every test that reads them fails
# with the generator's message.
set generated ""
if {$python eq ""} {
    set generated "PYTHON_EXE is not set"
} elseif {[catch {exec $python [file join $root tests cases layout_cases.py] $casesDir 2>@1} msg]} {
    set generated "layout_cases.py: $msg"
}

# Run the check with the options args; return {exit-code output}.
proc runArgs {args} {
    if {$::generated ne ""} { error $::generated }
    set code [catch {exec $::python $::check {*}$args 2>@1} out]
    if {$code && [lindex $::errorCode 0] ne "CHILDSTATUS"} { error "check did not run: $out" }
    if {$code} {
        set status [lindex $::errorCode 2]
        regsub {\n?child process exited abnormally$} $out "" out
    } else {
        set status 0
    }
    list $status $out
}

proc runCheck {gds sizes layout} {
    runArgs --gds $gds --sizes $sizes --layout $layout
}

# Run the check on a generated case: gds name, sizes and layout names in the case folder.
proc runCase {gds {sizes small} {layout pair}} {
    runCheck [file join $::casesDir $gds.gds] [file join $::casesDir $sizes.sizes.tcl] \
        [file join $::casesDir $layout.layout.tcl]
}

# Lines of out that start with prefix.
proc linesOf {out prefix} {
    set found {}
    foreach line [split $out \n] {
        if {[string match $prefix* $line]} { lappend found $line }
    }
    return $found
}

# Value of name = value in out.
proc figure {out name} {
    foreach line [split $out \n] {
        if {[regexp "^[string map {. \\.} $name] = (.*)\$" $line -> value]} { return $value }
    }
    error "no $name in: $out"
}

# Exit code, failure lines of the given parts and the verdict.
proc verdict {result {parts {guard shield pair input}}} {
    lassign $result code out
    set lines {}
    foreach p $parts { lappend lines {*}[linesOf $out "$p "] {*}[linesOf $out "$p:"] }
    list $code $lines [lindex [split [string trim $out] \n] end]
}

# ---------------------------------------------------------------------------
# good cells
# ---------------------------------------------------------------------------

test layout-good-1.1 {a small good cell passes and prints its figures} -body {
    set r [runCase good]
    set out [lindex $r 1]
    list [verdict $r] [figure $out ring_closed] [figure $out ring_in_gates] \
        [figure $out ring_least_distance_um] [figure $out shield_met1_um] \
        [figure $out pair_ma_mb_offset_um] [figure $out pair_ma_mb_dummies]
} -result {{0 {} {layout check: PASS}} yes 4 {2.000 (IN gate at (2.300, 8.500; 2.800, 9.500) um)} {routing 3.500, covered 3.500, flanked 0.000, unshielded 0.000 (slivers 0.000)} {0.0000 (tolerance 0.050)} 2}

test layout-good-1.2 {the csa cell of build/gds passes with its layout script and sizes} -body {
    set gds [file join $root build gds csa.gds]
    if {![file exists $gds]} { error "$gds is missing; make layouts builds it" }
    verdict [runCheck $gds [file join $root cells csa sizes.tcl] [file join $root cells csa layout.tcl]]
} -result {0 {} {layout check: PASS}}

# ---------------------------------------------------------------------------
# guard ring
# ---------------------------------------------------------------------------

test layout-ring-2.1 {a ring with one gap fails and names the gap's place} -body {
    verdict [runCase ring_gap]
} -result {1 {{guard ring: not closed, gap at (4.000, 14.700; 5.000, 15.000) um}} {layout check: FAIL}}

test layout-ring-2.2 {no p+ tap on VSS is no ring} -body {
    verdict [runCase ring_none]
} -result {1 {{guard ring: none (no p+ tap on VSS)}} {layout check: FAIL}}

test layout-ring-2.3 {an IN gate outside a closed ring fails with its place} -body {
    verdict [runCase ring_outside]
} -result {1 {{guard ring: does not enclose 2 of 14 IN gates and contacts: gate at (13.750, 6.000; 14.250, 7.000) um, licon at (13.915, 7.215; 14.085, 7.385) um}} {layout check: FAIL}}

test layout-ring-2.4 {the least distance is the nearer IN gate, left or right} -body {
    list [figure [lindex [runCase least_left] 1] ring_least_distance_um] \
        [figure [lindex [runCase least_right] 1] ring_least_distance_um]
} -result {{2.000 (IN gate at (2.300, 8.500; 2.800, 9.500) um)} {2.000 (IN gate at (7.800, 8.500; 8.300, 9.500) um)}}

# ---------------------------------------------------------------------------
# shield
# ---------------------------------------------------------------------------

test layout-shield-3.1 {one uncovered segment fails with its layer, length and place} -body {
    verdict [runCase shield_gap]
} -result {1 {{shield: IN not shielded on met1, 0.800 um at (4.650, 11.500; 4.950, 12.000) um}} {layout check: FAIL}}

test layout-shield-3.2 {an uncovered piece of 0.0099 um2 is a sliver and passes} -body {
    set r [runCase sliver_inside]
    list [verdict $r] [figure [lindex $r 1] shield_slivers_ignored]
} -result {{0 {} {layout check: PASS}} 1}

test layout-shield-3.3 {an uncovered piece of 0.0102 um2 fails} -body {
    verdict [runCase sliver_past]
} -result {1 {{shield: IN not shielded on met1, 0.334 um at (4.650, 13.616; 4.950, 13.650) um}} {layout check: FAIL}}

test layout-shield-3.4 {VSS lines 0.90 um from the far edge of an IN wire flank it} -body {
    set r [runCase flank_inside]
    list [verdict $r] [figure [lindex $r 1] shield_met1_um]
} -result {{0 {} {layout check: PASS}} {routing 8.700, covered 3.500, flanked 5.200, unshielded 0.000 (slivers 0.000)}}

test layout-shield-3.5 {VSS lines 0.91 um from the far edge leave both edges bare} -body {
    verdict [runCase flank_past]
} -result {1 {{shield: IN not shielded on met1, 5.010 um at (3.000, 1.900; 8.000, 1.910) um} {shield: IN not shielded on met1, 5.010 um at (3.000, 2.090; 8.000, 2.100) um}} {layout check: FAIL}}

test layout-shield-3.6 {another net within 0.9 um of a flanked wire unshields that end} -body {
    verdict [runCase flank_other]
} -result {1 {{shield: IN not shielded on met1, 0.500 um at (7.700, 1.900; 8.000, 2.100) um}} {layout check: FAIL}}

# ---------------------------------------------------------------------------
# pairs
# ---------------------------------------------------------------------------

test layout-pair-4.1 {centroids 0.051 um apart fail} -body {
    verdict [runCase centroid_past]
} -result {1 {{pair ma/mb: centroids 0.051 um apart, tolerance 0.050 um}} {layout check: FAIL}}

test layout-pair-4.2 {centroids 0.049 um apart pass} -body {
    set r [runCase centroid_inside]
    list [verdict $r] [figure [lindex $r 1] pair_ma_mb_offset_um]
} -result {{0 {} {layout check: PASS}} {0.0490 (tolerance 0.050)}}

test layout-pair-4.3 {a row without its right dummy fails} -body {
    verdict [runCase no_dummy]
} -result {1 {{pair ma/mb: row at y=9.000 um has no dummy at its right end}} {layout check: FAIL}}

test layout-pair-4.4 {a dummy two unit pitches (2.70 um) away is the row's end} -body {
    verdict [runCase dummy_inside]
} -result {0 {} {layout check: PASS}}

test layout-pair-4.5 {a dummy 2.71 um away is not} -body {
    verdict [runCase dummy_past]
} -result {1 {{pair ma/mb: row at y=9.000 um has no dummy at its right end}} {layout check: FAIL}}

test layout-pair-4.6 {a unit 0.010 um off the gate line stays in the row} -body {
    verdict [runCase row_inside]
} -result {0 {} {layout check: PASS}}

test layout-pair-4.7 {a unit 0.011 um off the gate line is a row of its own} -body {
    verdict [runCase row_past]
} -result {1 {{pair ma/mb: row at y=9.000 um has no dummy at its right end} {pair ma/mb: row at y=9.011 um has no dummy at its left end} {pair ma/mb: row at y=9.011 um has no dummy at its right end}} {layout check: FAIL}}

test layout-pair-4.8 {a unit of another device between the pair's units fails} -body {
    verdict [runCase between]
} -result {1 {{pair ma/mb: row at y=9.000 um has a unit of another device at x=5.550 um}} {layout check: FAIL}}

test layout-pair-4.9 {a unit count other than the sizes' m fails} -body {
    verdict [runCase good count]
} -result {1 {{pair ma/mb: found 2 units of ma, sizes say 3}} {layout check: FAIL}}

test layout-pair-4.10 {the largest offset is picked in either order of the pairs} -body {
    list [figure [lindex [runCase worst_ab small two] 1] pairs_largest_offset_um] \
        [figure [lindex [runCase worst_ba small two] 1] pairs_largest_offset_um]
} -result {{0.0400 (pair mc/md)} {0.0400 (pair ma/mb)}}

# ---------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------

test layout-input-5.1 {a missing GDS fails} -body {
    verdict [runCase missing] input
} -match glob -result {1 {{input: cannot read GDS */missing.gds: no such file}} {layout check: FAIL}}

test layout-input-5.2 {an empty GDS fails} -body {
    verdict [runCase empty] input
} -match glob -result {1 {{input: GDS */empty.gds is empty (0 bytes)}} {layout check: FAIL}}

test layout-input-5.3 {a garbled GDS fails} -body {
    verdict [runCase garbled] input
} -match glob -result {1 {{input: cannot read GDS */garbled.gds: Stream has unknown format*}} {layout check: FAIL}}

test layout-input-5.4 {a GDS without an IN label fails} -body {
    verdict [runCase no_in_label] input
} -match glob -result {1 {{input: GDS */no_in_label.gds has no IN label *}} {layout check: FAIL}}

test layout-input-5.5 {a GDS without a VSS label fails} -body {
    verdict [runCase no_vss_label] input
} -match glob -result {1 {{input: GDS */no_vss_label.gds has no VSS label *}} {layout check: FAIL}}

test layout-input-5.6 {no top cell named as the sizes' cell fails} -body {
    verdict [runCase good othercell] input
} -match glob -result {1 {{input: GDS */good.gds has no top cell nosuch (top cells: small)}} {layout check: FAIL}}

test layout-input-5.7 {a device line that is not a dict fails with its line} -body {
    verdict [runCase good unparsed] input
} -match glob -result {1 {{input: */unparsed.sizes.tcl: line 9: device mb does not parse as a dict (odd count)}} {layout check: FAIL}}

test layout-input-5.8 {an unmatched brace in the sizes fails with its line} -body {
    verdict [runCase good brace] input
} -match glob -result {1 {{input: */brace.sizes.tcl: line 7: unmatched open brace}} {layout check: FAIL}}

test layout-input-5.9 {a pair device missing from the sizes fails} -body {
    verdict [runCase good small absent] input
} -match glob -result {1 {{input: */small.sizes.tcl: pair device mz (cc_rows on line 9 of */absent.layout.tcl) is not in the sizes}} {layout check: FAIL}}

test layout-input-5.10 {a missing layout script fails} -body {
    verdict [runCase good small missing] input
} -match glob -result {1 {{input: cannot read layout script */missing.layout.tcl: *}} {layout check: FAIL}}

test layout-input-5.11 {a missing option fails without a traceback} -body {
    lassign [runArgs --gds [file join $casesDir good.gds]] code out
    list $code [string match *Traceback* $out] [lrange [split $out \n] end-1 end]
} -result {1 0 {{input: the following arguments are required: --layout, --sizes} {layout check: FAIL}}}

test layout-input-5.12 {a layout script that names no pair fails} -body {
    set script [makeFile "# no matched pair in this script\nmain {}\n" nopair.layout.tcl $casesDir]
    verdict [runCheck [file join $casesDir good.gds] [file join $casesDir small.sizes.tcl] $script] pairs
} -match glob -result {1 {{pairs: none named (no cc_rows call in */nopair.layout.tcl)}} {layout check: FAIL}}

removeDirectory layout_cases
cleanupTests
