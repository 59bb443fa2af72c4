# ---------------------------------------------------------------------------
# layout.tcl    sf layout from its sizes, Magic batch script
# ---------------------------------------------------------------------------

source [file join [pwd] lib consize netlist.tcl]
source [file join [pwd] lib consize layout.tcl]
namespace path ::consize::layout

# ---------------------------------------------------------------- cell procedures

namespace eval consize::layout {
    variable ROW_GAP    0.20    ;# row to channel
    variable RING_OFF   0.40    ;# row box to the centre line of its well's tap ring
    variable RING_BELOW 0.45    ;# lowest track to the centre line of a ring side below it
    variable RING_ABOVE 0.45    ;# highest track to the centre line of a ring side above it
    variable RING_REACH 0.10    ;# joining track's centre below the bottom end of a ring side
    variable STUB_CLEAR 0.45    ;# ring side to a foreign stub: a to_ring patch, a stub, met1.2
    variable PTAP_OFF   0.35    ;# n-well edge to the centre line of the substrate ring
}

# X of terminals of kind (sd, g) on net in a row, left to right.
proc consize::layout::term_xs {row net kind} {
    set xs {}
    foreach t [dict get $row terms] {
        lassign $t n x y dir k
        if {$n eq $net && $k eq $kind} { lappend xs $x }
    }
    return [lsort -real $xs]
}

# Left edge for a row of names, bottom edge ybot, strapping down into chan clear of the stubs
# there. A drain on net placed on the line of a stub of net already in chan (one straight
# metal1 wire) is preferred, then the row centred nearest centre; the scan runs over span um
# either side of centre when no aligned place fits. The edge is returned as tested, not
# rounded again: a stub exactly one metal1 space from another passes or fails on the last bit.
proc consize::layout::over_offset {sizes names ybot chan net centre span} {
    variable GRID; variable stubs
    set probe [mos_row_up $sizes $names 0 $ybot -dry 1]
    set half [expr {([left $probe] + [right $probe]) / 2.0}]
    set drains [term_xs $probe $net sd]
    set lines {}
    foreach s [dict get $stubs $chan] {
        lassign $s n x1 y1 x2 y2
        if {$n eq $net} { lappend lines [expr {($x1 + $x2) / 2.0}] }
    }

    # drain over a stub of the same net
    set best ""
    foreach xd $drains {
        foreach xl $lines {
            set x [expr {$xl - $xd}]
            if {abs($x - [grid $x]) > 1e-9} continue
            set r [mos_row_up $sizes $names $x $ybot -dry 1]
            if {![strap_fits $r $chan]} continue
            set off [expr {abs($x + $half - $centre)}]
            if {$best eq "" || $off < [lindex $best 1] - 1e-9} { set best [list $x $off] }
        }
    }
    if {$best ne ""} { return [lindex $best 0] }

    # nearest fitting edge
    set x0 [grid [expr {$centre - $half}]]
    for {set k 0} {$k * $GRID <= $span} {incr k} {
        foreach x [list [expr {$x0 - $k*$GRID}] [expr {$x0 + $k*$GRID}]] {
            if {[strap_fits [mos_row_up $sizes $names $x $ybot -dry 1] $chan]} { return $x }
        }
    }
    error "layout: no place within $span um of $centre lets the row strap into channel $chan"
}

# Ring side x, moved from x0 in direction dir (-1 left, 1 right) until it keeps STUB_CLEAR
# from every stub centre in xs.
proc consize::layout::clear_side {x0 dir xs} {
    variable STUB_CLEAR
    set x [grid $x0]
    set moved 1
    while {$moved} {
        set moved 0
        foreach v $xs {
            if {abs($x - $v) < $STUB_CLEAR - 1e-9} {
                set x [grid [expr {$v + $dir*($STUB_CLEAR + 0.005)}]]
                set moved 1
            }
        }
    }
    return $x
}

# ---------------------------------------------------------------- sf

# Magic's own grid command hides the library's at global scope, where main runs.
interp alias {} on_grid {} ::consize::layout::grid

main {
    set S [read_sizes cells/sf/sizes.tcl]
    begin [dict get $S cell]
    namespace upvar ::consize::layout ROW_GAP G RING_OFF off RING_BELOW below \
        RING_ABOVE above RING_REACH reach PTAP_OFF ptap_off NW_S nw_s \
        TRACK_P track_pitch TRACK_W track_width TAP_W tap_width NW_ENC_TAP tap_enclosure
    set well_margin [expr {$tap_width/2.0 + $tap_enclosure}]
    set mr_names [lrepeat [dict get [dev $S mr] m] mr]
    set mf_names [lrepeat [dict get [dev $S mf] m] mf]

    # follower: sources and drains down into c0, gates up into c1
    set y  [channel c0 0 {VSS COL}]
    set mf [mos_row_up $S $mf_names 0 [expr {$y + $G}]]
    strap $mf c0

    # follower well (VDD), taps on three sides round c0 and the row
    set mf_x1 [on_grid [expr {[left $mf] - $off}]]
    set mf_x2 [on_grid [expr {[right $mf] + $off}]]
    set mf_y1 [on_grid [expr {[track_y c0 VSS] - $below}]]
    set mf_y2 [on_grid [expr {[top $mf] - $well_margin}]]
    nwell_ring $mf_x1 $mf_y1 $mf_x2 $mf_y2 {l r b}

    # The reset well (VRST) starts one n-well space above the follower's. Its ring sides end
    # just above the VRST track, and PIX runs below the well's edge, so that c1 lies in the
    # space between the wells and PIX couples little to the well.
    set mr_y1 [on_grid [expr {[top $mf] + $nw_s + $well_margin}]]
    set c1_y [on_grid [expr {$mr_y1 - $reach - $track_pitch - $track_width/2.0}]]
    set y [channel c1 $c1_y {PIX VRST}]
    strap $mf c1

    # reset device: a drain straight above a follower gate
    set gates [term_xs $mf PIX g]
    set centre [expr {([left $mf] + [right $mf]) / 2.0}]
    set span [expr {[right $mf] - [left $mf] + 10.0}]
    set ybot [expr {$y + $G}]
    set mr_x [over_offset $S $mr_names $ybot c1 PIX $centre $span]
    set mr [mos_row_up $S $mr_names $mr_x $ybot]
    strap $mr c1
    set y [channel c2 [expr {[top $mr] + $G}] {RST}]
    strap $mr c2

    # reset well, taps on three sides round the row and c2, clear of the follower's gate stubs
    set mr_x1 [clear_side [expr {[left $mr] - $off}] -1 $gates]
    set mr_x2 [clear_side [expr {[right $mr] + $off}] 1 $gates]
    set mr_y2 [on_grid [expr {[track_y c2 RST] + $above}]]
    nwell_ring $mr_x1 $mr_y1 $mr_x2 $mr_y2 {l r t}
    to_ring c1 VRST $mr_x1

    # substrate ring (VSS) round both wells
    set p_x1 [on_grid [expr {min($mf_x1, $mr_x1) - $well_margin - $ptap_off}]]
    set p_x2 [on_grid [expr {max($mf_x2, $mr_x2) + $well_margin + $ptap_off}]]
    set p_y1 [on_grid [expr {$mf_y1 - $well_margin - $ptap_off}]]
    set p_y2 [on_grid [expr {$mr_y2 + $well_margin + $ptap_off}]]
    ptap_ring $p_x1 $p_y1 $p_x2 $p_y2
    to_ring c0 VSS $p_x1
    draw_tracks

    # ports
    port_track PIX c1; port_track COL c0; port_track RST c2; port_track VRST c1
    pin VDD metal1 $mf_x1 [expr {($mf_y1 + $mf_y2) / 2.0}]
    pin VSS metal1 $p_x1 [expr {($p_y1 + $p_y2) / 2.0}]

    check_counts $S
    finish
    puts "drc errors (Magic, full): [drc_count]"
}
