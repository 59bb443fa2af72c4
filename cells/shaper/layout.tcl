# ---------------------------------------------------------------------------
# layout.tcl    shaper layout from its sizes, Magic batch script
# ---------------------------------------------------------------------------

source [file join [pwd] lib consize netlist.tcl]
source [file join [pwd] lib consize layout.tcl]
namespace path ::consize::layout

# ---------------------------------------------------------------- cell procedures

namespace eval consize::layout {
    variable MAX_W      40.0    ;# cell outline, locked rows shaper.width_um and height_um
    variable MAX_H      20.0
    variable IMPLANT_OUT 0.21   ;# ring centre line to the edge of its p+ implant in the GDS
    variable ROW_GAP    0.25    ;# row to channel
    variable ARRAY_GAP  0.60    ;# array to array in a band
    variable RING_IN    0.45    ;# ring centre line to the nearest array
    variable ROW_W      36.5    ;# widest band, so that the spines fit beside it
    variable MIM_GAP    1.14    ;# MIM plate to plate: capm.11 less the plate's margin
    variable MIM_CLEAR  1.30    ;# MIM plate to other metal3: capm.11 less the plate's margin, and 0.16
    variable PATCH_HL   0.375   ;# half length of a via stack's metal3 (met3.6 area 0.24 um2)
    variable MIM_TOP_DX -0.73   ;# unit origin to its top-plate metal4 line
    variable MIM_BOT_DX 1.67    ;# unit origin to its bottom-plate metal4 line
    variable MIM_BOT_W  0.48    ;# bottom-plate contact column of the generator's unit
}

# A band of arrays left to right from x, bottom edge ybot; specs holds {name option ...}.
# Returns the merged {terms box}.
proc consize::layout::band {sizes specs x ybot args} {
    variable ARRAY_GAP
    set terms {}; set bb {}
    foreach spec $specs {
        set r [mos_array $sizes [lindex $spec 0] $x $ybot {*}[lrange $spec 1 end] {*}$args]
        lappend terms {*}[dict get $r terms]
        set bb [bbox_union $bb [dict get $r box]]
        set x [grid [expr {[right $r] + $ARRAY_GAP}]]
    }
    return [list terms $terms box $bb]
}

# Left edge, from x in 5 nm steps up to x + span, at which a band of specs with bottom edge
# ybot straps into channel chan clear of the stubs drawn there.
proc consize::layout::band_fit {sizes specs x span ybot chan} {
    for {set u $x} {$u <= $x + $span} {set u [grid [expr {$u + 0.005}]]} {
        if {[strap_fits [band $sizes $specs $u $ybot -dry 1] $chan]} { return $u }
    }
    error "layout: no place within $span um lets [lmap s $specs {lindex $s 0}] strap into channel $chan"
}

# Nets of the terminals of rows that point dir (1 up, -1 down), first use first, but skip.
proc consize::layout::nets_toward {dir rows {skip {}}} {
    set nets {}
    foreach row $rows {
        foreach t [dict get $row terms] {
            lassign $t net x y d
            if {$d == $dir && $net ni $nets && $net ni $skip} { lappend nets $net }
        }
    }
    return $nets
}

# Metal1 from every terminal of row on net that points towards y, straight to y (a ring side).
proc consize::layout::to_line {row net y} {
    variable STUB_W
    foreach t [dict get $row terms] {
        lassign $t n x ty dir
        if {$n ne $net || ($y - $ty) * $dir <= 0} continue
        rect m1 [expr {$x - $STUB_W/2.0}] $ty [expr {$x + $STUB_W/2.0}] $y
    }
}

# MIM banks: columns of units, one bank a column, cols_rows units a column, from the
# bottom-left corner x y. Every column gets a metal4 line over its units' top plates and one
# over their bottom-plate contacts, run up to the height that tops gives for the net.
# Returns {box {...} drops {{net x} ...}}.
proc consize::layout::mim_banks {sizes banks x y rows} {
    variable MIM_GAP; variable MIM_TOP_DX; variable MIM_BOT_DX; variable MIM_BOT_W; variable WIRE4_W
    set cols {}
    foreach name $banks {
        set m [dict get [dev $sizes $name] m]
        for {set i 0} {$i < $m} {incr i $rows} {
            lappend cols [list $name [expr {min($rows, $m - $i)}]]
        }
    }
    set bb {}; set lines {}
    foreach col $cols {
        lassign $col name n
        set d [dev $sizes $name]
        set g [mim_cell $d]
        lassign [bbox $g] bx1 by1 bx2 by2
        set ox [grid [expr {$x - $bx1}]]
        for {set i 0} {$i < $n} {incr i} {
            set oy [grid [expr {$y + $i*($by2 - $by1 + $MIM_GAP) - $by1}]]
            count $name
            place $g [format %s_%d $name [dict get [set consize::layout::placed] $name]] $ox $oy 0
            set bb [bbox_union $bb [list [expr {$ox+$bx1}] [expr {$oy+$by1}] [expr {$ox+$bx2}] [expr {$oy+$by2}]]]
        }
        lappend lines [list [dict get $d p] [grid [expr {$ox + $MIM_TOP_DX}]] $WIRE4_W [grid $y]]
        lappend lines [list [dict get $d n] [grid [expr {$ox + $MIM_BOT_DX}]] $MIM_BOT_W [grid $y]]
        set x [grid [expr {$x + $bx2 - $bx1 + $MIM_GAP}]]
    }
    return [list box $bb lines $lines]
}

# Take each MIM column line of the banks up to its net's track in a channel of chans (the
# first that has one) and drop onto it with a via3 and a via2.
proc consize::layout::mim_drops {banks chans} {
    variable tracks; variable PATCH_HL
    foreach line [dict get $banks lines] {
        lassign $line net x w y0
        set at ""
        foreach c $chans {
            if {[dict exists $tracks $c $net]} { set at $c; break }
        }
        if {$at eq ""} { error "layout: no channel has a track for the MIM net $net" }
        set ty [track_y $at $net]
        rect m4 [expr {$x - $w/2.0}] [expr {$y0 + 0.2}] [expr {$x + $w/2.0}] [expr {$ty + 0.2}]
        track_reach $at $net $x
        # a metal3 patch long enough for met3.6 and via3.5 along it
        rect m3 [expr {$x - 0.165}] [expr {$ty - $PATCH_HL}] [expr {$x + 0.165}] [expr {$ty + $PATCH_HL}]
        via2 $x $ty
        via3 $x $ty
    }
}

# ---------------------------------------------------------------- shaper

# Magic's own grid command hides the library's at global scope, where main runs.
interp alias {} on_grid {} ::consize::layout::grid

main {
    set S [read_sizes cells/shaper/sizes.tcl]
    begin [dict get $S cell]
    namespace upvar ::consize::layout ROW_GAP G RING_IN ring_in ROW_W row_w MAX_W max_w \
        MAX_H max_h TAP_W tap_w NW_ENC_TAP nw_enc NW_S_PTAP nw_ptap NW_S_NDIFF nw_ndiff \
        MIM_GAP mim_gap MIM_CLEAR mim_clear SPINE_P spine_p SPINE_W spine_w
    set well_margin [expr {$tap_w/2.0 + $nw_enc}]

    # substrate ring's left and bottom sides; everything is placed from them
    set ring_x1 0.0
    set ring_y1 0.0
    set x0 [on_grid [expr {$ring_x1 + $ring_in}]]

    # R1: the gain stage's sink chains, gates up; sources (VSS) straight down to the ring
    set r1 [band $S [fit_band $S {m4} $row_w] $x0 [expr {$ring_y1 + $ring_in}]]

    # R2, upside down: the OUT-side pair device and the nfet cascode
    set r2_specs [fit_band $S {{mt1 -flip 1} {m3 -flip 1 -swap 1}} $row_w]
    set r2_probe [band $S $r2_specs $x0 0 -dry 1]
    set c1_nets [lsort -unique [concat [nets_toward 1 [list $r1]] [nets_toward -1 [list $r2_probe]]]]
    set y [channel c1 [expr {[top $r1] + $G}] $c1_nets]
    strap $r1 c1
    set r2_x [band_fit $S $r2_specs $x0 3.0 [expr {$y + $G}] c1]
    set r2 [band $S $r2_specs $r2_x [expr {$y + $G}]]
    strap $r2 c1

    # R3: the VBS-side pair device with its gates up, and the tail upside down, so that the
    # tail node ts stays in c2 with the pair's sources
    set r3_specs [fit_band $S {{mt2} {mtt -flip 1}} $row_w]
    set r3_probe [band $S $r3_specs $x0 0 -dry 1]
    set c2_nets [lsort -unique [concat [nets_toward 1 [list $r2]] [nets_toward -1 [list $r3_probe]]]]
    set y [channel c2 [expr {[top $r2] + $G}] $c2_nets]
    strap $r2 c2
    set r3_x [band_fit $S $r3_specs $x0 3.0 [expr {$y + $G}] c2]
    set r3 [band $S $r3_specs $r3_x [expr {$y + $G}]]
    strap $r3 c2

    # R4 in the n-well, upside down: pfet source, input device and cascode. The summing
    # node's channel cs lies between R3 and R4 and holds no OUT track; sum runs between VBS
    # and VSS.
    set r4_specs [fit_band $S {{mts -flip 1} {m1 -flip 1} {m2 -flip 1 -swap 1}} $row_w]
    set r4_probe [band $S $r4_specs $x0 0 -dry 1]
    set cs_nets [concat [nets_toward 1 [list $r3]] [nets_toward -1 [list $r4_probe]]]
    set order {VBS sum VSS a1 VSP VCP}
    set cs_nets [concat [lmap n $order {expr {$n in $cs_nets ? $n : [continue]}}] \
        [lmap n [lsort -unique $cs_nets] {expr {$n in $order ? [continue] : $n}}]]
    set y [channel cs [expr {[top $r3] + $G}] $cs_nets]
    # the n-well's edge lies inside cs, 0.18 below R4's diffusion
    set r4_y [on_grid [expr {max($y + $G, [top $r3] + $nw_ndiff + 0.18 - 0.13)}]]
    strap $r3 cs
    set nw_x1 [on_grid [expr {$ring_x1 + $well_margin + $nw_ptap + 0.2}]]
    set r4_x [band_fit $S $r4_specs [on_grid [expr {$nw_x1 + $ring_in}]] 3.0 $r4_y cs]
    set r4 [band $S $r4_specs $r4_x $r4_y]
    strap $r4 cs

    # MIM nets other than sum come up into c4 above R4
    set banks [dict keys [dict filter [dict get $S devices] script {n d} {
        expr {[dict get $d model] eq "sky130_fd_pr__cap_mim_m3_1"}}]]
    set mim_nets {}
    foreach b $banks {
        foreach t {p n} {
            set net [dict get $S devices $b $t]
            if {$net ni $cs_nets && $net ni $mim_nets} { lappend mim_nets $net }
        }
    }
    set c4_nets [nets_toward 1 [list $r4]]
    foreach net $mim_nets { if {$net ni $c4_nets} { lappend c4_nets $net } }
    set y [channel c4 [expr {[top $r4] + $G}] $c4_nets]
    strap $r4 c4

    # n-well round R4 and c4, taps on the left, right and top
    set right_rows [tcl::mathfunc::max [right $r1] [right $r2] [right $r3] [right $r4]]
    set nw_y1 [on_grid [expr {[bottom $r4] + 0.13 - 0.18 + $well_margin}]]
    set nw_y2 [on_grid [expr {$y + 0.45}]]

    # spines right of the rows and of the MIM banks
    set chan_lists [list $c1_nets $c2_nets $cs_nets $c4_nets]
    set seen [dict create]
    foreach c $chan_lists { foreach n $c { dict incr seen $n } }
    set spine_nets {}
    dict for {n k} $seen { if {$k > 1 && $n ni {VSS}} { lappend spine_nets $n } }

    # MIM banks over the nfet bands, below the via stacks in cs: the fewest rows of units whose
    # block ends left of the spines, or if none does, as many rows as fit, with the spines
    # moved right of the block
    set spine_x [on_grid [expr {$right_rows + 0.5}]]
    set mim_top [expr {[track_y cs [lindex $cs_nets 0]] - $consize::layout::PATCH_HL - $mim_clear}]
    set mim_x [on_grid [expr {$ring_x1 + 0.3}]]
    set uw 0; set uh 0
    foreach b $banks {
        lassign [bbox [mim_cell [dev $S $b]]] ux1 uy1 ux2 uy2
        set uw [expr {max($uw, $ux2 - $ux1)}]; set uh [expr {max($uh, $uy2 - $uy1)}]
    }
    set rows_max [expr {int(floor(($mim_top - $ring_y1 + 0.2 + $mim_gap) / ($uh + $mim_gap)))}]
    if {$rows_max < 1} { error "layout: no row of MIM units fits under the channel cs" }
    set rows 0
    for {set r 1} {$r <= $rows_max} {incr r} {
        set cols 0
        foreach b $banks { set cols [expr {$cols + (([dict get $S devices $b m] + $r - 1) / $r)}] }
        set mim_w [expr {$cols*($uw + $mim_gap) - $mim_gap}]
        set need [on_grid [expr {$mim_x + $mim_w + $mim_clear + $spine_w/2.0}]]
        if {$need <= $spine_x || $r == $rows_max} {
            set rows $r
            set spine_x [expr {max($spine_x, $need)}]
            break
        }
    }
    set mim_h [expr {$rows*($uh + $mim_gap) - $mim_gap}]
    set mim_y [on_grid [expr {$mim_top - $mim_h}]]

    set spine_end [spines $spine_nets $spine_x]
    set nw_x2 [on_grid [expr {$spine_end + 0.4}]]
    nwell_ring $nw_x1 $nw_y1 $nw_x2 $nw_y2 {l r t}
    to_ring c4 VDD $nw_x1

    # substrate ring round everything
    set ring_x2 [on_grid [expr {$nw_x2 + $well_margin + $nw_ptap + 0.2}]]
    set ring_y2 [on_grid [expr {$nw_y2 + $well_margin + $nw_ptap + 0.2}]]
    ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
    to_line $r1 VSS $ring_y1
    foreach c {c1 c2 cs c4} {
        if {[dict exists $consize::layout::tracks $c VSS]} { to_ring $c VSS $ring_x1 }
    }

    # MIM banks and their metal4 lines up to the channels
    set mims [mim_banks $S $banks $mim_x $mim_y $rows]
    mim_drops $mims {cs c4}
    draw_tracks

    # ports and probes
    foreach net [dict get $S ports] {
        if {$net in {VDD VSS}} continue
        set at ""
        foreach c {c4 cs c2 c1} {
            if {[dict exists $consize::layout::tracks $c $net]} { set at $c; break }
        }
        if {$at eq ""} { error "layout: port $net has no track" }
        port_track $net $at
    }
    pin VDD metal1 $nw_x1 [expr {($nw_y1 + $nw_y2) / 2.0}]
    pin VSS metal1 $ring_x1 [expr {($ring_y1 + $ring_y2) / 2.0}]
    foreach net {sum ts} {
        set at [lmap c {cs c2 c1 c4} {expr {[dict exists $consize::layout::tracks $c $net] ? $c : [continue]}}]
        if {![llength $at]} { error "layout: $net has no track to label" }
        name_track $net [lindex $at 0]
    }

    # The GDS box reaches past Magic's to the edge of the ring's p+ implant.
    check_counts $S
    select top cell
    lassign [lmap v [box values] {expr {$v * 0.005}}] bx1 by1 bx2 by2
    set out $consize::layout::IMPLANT_OUT
    set w [on_grid [expr {max($bx2, $ring_x2 + $out) - min($bx1, $ring_x1 - $out)}]]
    set h [on_grid [expr {max($by2, $ring_y2 + $out) - min($by1, $ring_y1 - $out)}]]
    if {$w > $max_w || $h > $max_h} {
        error "layout: the shaper is $w x $h um (GDS box), more than $max_w x $max_h"
    }
    finish
    puts "drc errors (Magic, full): [drc_count]"
}
