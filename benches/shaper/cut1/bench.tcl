#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# bench.tcl    shaper decks for one corner and one bench
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. .. lib consize corners.tcl]
source [file join [file dirname [info script]] netlist.tcl]

namespace eval shapercut {
    variable here   [file dirname [file normalize [info script]]]
    variable limits [file join [file dirname [file normalize [info script]]] .. .. .. signoff shaper.limits.toml]
}

# bench constants
namespace eval shapercut {
    variable csa_rout    252e3
    variable csa_cf      [expr {[info exists ::env(SHAPER_CSA_CF)] ? $::env(SHAPER_CSA_CF) : 10.3e-15}]
    variable csa_rise    31.25e-9
    variable discharge   0.25e-9
    variable baseline    0.8
    variable vbs         1.35
    variable t0          200e-9
    variable columns     64
}

# Return the input source line for charge qe: step, rise, discharge ramp.
proc shapercut::source_line {qe} {
    variable csa_cf; variable csa_rise; variable discharge; variable baseline; variable t0
    set step  [expr {$qe * 1.602176634e-19 / $csa_cf}]
    set ramp  [expr {$step * $csa_cf / $discharge}]
    set t1    [expr {$t0 + $csa_rise}]
    set t2    [expr {$t1 + $ramp}]
    format "vsrc     src      0      pwl(0 %g %g %g %g %g %g %g)" \
        $baseline $t0 $baseline $t1 [expr {$baseline + $step}] $t2 $baseline
}

# Return the other pixels of the column on their own supply, so that the
# bias lines carry the gate load of 64 pixels.
proc shapercut::column_lines {column} {
    variable columns
    if {!$column} { return "" }
    set lines [list "" "* the other pixels of the column" "vddc     vddc     0      \{vdd\}" \
        "vquiet   quiet    0      0.8"]
    for {set k 1} {$k < $columns} {incr k} {
        lappend lines [format "xcol%-4d quiet out%d VBS VGN VTN VSP VCN VCP vddc 0 shaper" $k $k]
        lappend lines [format "ccol%-4d out%d 0 10f" $k $k]
    }
    join $lines \n
}

# Return the common part of every deck: models, cells, supplies, source.
proc shapercut::common {corner sizes {mismatch 0} {seed 1} {column 0}} {
    variable csa_rout; variable vbs; variable here
    set header [consize::corners::header $corner]
    if {$mismatch} {
        set header [string map {"MC_MM_SWITCH=0" "MC_MM_SWITCH=1"} $header]
    }
    # Written under a private name and renamed, so that parallel runs
    # never read a half-written netlist.
    set f [open [file join $here shaper.spice.[pid]] w]
    puts $f [netlist $sizes]
    close $f
    file rename -force [file join $here shaper.spice.[pid]] [file join $here shaper.spice]
    join [list \
        "* shaper bench, corner [dict get $corner name]" \
        $header \
        ".option seed=$seed rshunt=1e12 reltol=1e-4 abstol=1e-14" \
        ".include [file join $here shaper.spice]" \
        "" \
        "* supplies and bias" \
        "vdds     vdds     0      \{vdd\}" \
        "vddb     vddb     0      \{vdd\}" \
        "vvbs     VBS      0      $vbs" \
        "xbias    VGN VTN VSP VCN VCP vddb 0 shaper_bias" \
        "xshaper  INC OUT VBS VGN VTN VSP VCN VCP vdds 0 shaper" \
        "" \
        "* csa output resistance, noiseless" \
        "rout     src      INC    $csa_rout noisy=0" \
        "cdisc    OUT      0      10f" \
        [column_lines $column] \
        ".options klu"] \n
}
