# ---------------------------------------------------------------------------
# layout.tcl    csa_bias drawn with the kit's device generators
# ---------------------------------------------------------------------------

source [file join [pwd] lib consize layout.tcl]
namespace path ::consize::layout

# ---------------------------------------------------------------- cell procedures

namespace eval consize::layout {
    variable CAP_COLS   8       ;# filter capacitor units a row
    variable CAP_ROW_P  5.90    ;# filter capacitor row pitch: poly to poly 0.29
    variable GATE_BAR_W 0.23    ;# metal1 over the generator's poly contacts
    variable RAIL_W     0.30    ;# metal1 rail over the bottom of the S/D contacts
    variable JUMP_W     0.30    ;# metal1 jumper between resistor pads
    variable PAD_HW     0.125   ;# half width of the resistor generator's pad metal1
    variable TAP_ROWS   4       ;# capacitor rows between tap strips
    variable TAP_BELOW  3.30    ;# gate line to the tap strip above it
    variable TAP_ABOVE  2.90    ;# tap strip to the gate line above it
    # Tap strips and rings are contacted every 10 um, on one grid. With contacts all along
    # them the R+C extraction joined the contacts of every strip and ring through the well,
    # and a pulse run cost 26 times its cost on the C-only extraction.
    variable TAP_PITCH  10.0
}

# Nets along a series chain of resistors: both outer ends and every joint, in order.
proc consize::layout::chain_nets {sizes chain} {
    set first [dev $sizes [lindex $chain 0]]
    if {[llength $chain] == 1} { return [list [dict get $first p] [dict get $first n]] }
    set nets {}
    for {set k 0} {$k < [llength $chain] - 1} {incr k} {
        set a [dev $sizes [lindex $chain $k]]
        set b [dev $sizes [lindex $chain [expr {$k+1}]]]
        set shared {}
        foreach net [list [dict get $a p] [dict get $a n]] {
            if {$net in [list [dict get $b p] [dict get $b n]]} { lappend shared $net }
        }
        if {[llength $shared] != 1} {
            error "layout: [lindex $chain $k] and [lindex $chain [expr {$k+1}]] are not in series"
        }
        if {$k == 0} {
            lappend nets {*}[lsearch -all -inline -not -exact [list [dict get $a p] [dict get $a n]] $shared]
        }
        lappend nets $shared
    }
    set last [dev $sizes [lindex $chain end]]
    lappend nets {*}[lsearch -all -inline -not -exact \
        [list [dict get $last p] [dict get $last n]] [lindex $nets end]]
    return $nets
}

# Upright resistors side by side from left edge x and bottom ybot, one chain after another;
# each chain snakes through its units with metal1 jumpers, alternately at the bottom and the
# top pads, so that a chain of an even count has both ends at the top.
# Returns {terms {...} box {...}}: the chain ends, pointing out of the array (1 up, -1 down).
proc consize::layout::res_array {sizes chains x ybot} {
    variable RES_S; variable RES_PAD; variable JUMP_W; variable PAD_HW
    set terms {}
    set first [dev $sizes [lindex $chains 0 0]]
    lassign [bbox [res_cell $first]] bx1 by1 bx2 by2
    set pitch [grid [expr {$bx2 - $bx1 + $RES_S}]]
    set yc [grid [expr {$ybot - $by1}]]
    set pad [expr {$by2 - $RES_PAD}]
    set xc [grid [expr {$x - $bx1}]]
    foreach chain $chains {
        set nets [chain_nets $sizes $chain]
        set k 0
        foreach n $chain {
            set d [dev $sizes $n]
            count $n
            place [res_cell $d] [format %s_%d $n [dict get [set consize::layout::placed] $n]] $xc $yc 0

            # entry pad on top for even units, at the bottom for odd ones
            set up [expr {$k % 2 == 0 ? 1 : -1}]
            if {$k == 0} {
                lappend terms [list [lindex $nets 0] $xc [expr {$yc + $up*$pad}] $up r]
            }
            if {$k == [llength $chain] - 1} {
                lappend terms [list [lindex $nets end] $xc [expr {$yc - $up*$pad}] [expr {-$up}] r]
            } else {
                set yj [expr {$yc - $up*$pad}]
                rect m1 [expr {$xc - $PAD_HW}] [expr {$yj - $JUMP_W/2.0}] \
                    [expr {$xc + $pitch + $PAD_HW}] [expr {$yj + $JUMP_W/2.0}]
            }
            set xc [grid [expr {$xc + $pitch}]]
            incr k
        }
    }
    set box [list $x $ybot [expr {$xc - $pitch + $bx2}] [expr {$ybot + $by2 - $by1}]]
    return [list terms $terms box $box]
}

# A tap strip on centre line y from x1 to x2: diffusion dtype, contacts ctype every TAP_PITCH,
# li and metal1.
proc consize::layout::tap_strip {x1 x2 y dtype ctype} {
    variable TAP_W; variable MCON; variable RING_INSET; variable TAP_PITCH
    set h [expr {$TAP_W / 2.0}]
    set hm [expr {$MCON/2.0 + 0.03}]
    rect $dtype $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
    rect li $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
    rect m1 $x1 [expr {$y-$hm}] $x2 [expr {$y+$hm}]
    tap_contacts $ctype [expr {$x1+$RING_INSET}] [expr {$y-$h}] [expr {$x2-$RING_INSET}] \
        [expr {$y+$h}] $TAP_PITCH
}

# Rows of MOS filter capacitor units, CAP_COLS a row, one device a row, bottom up; row left
# edge x. A tap strip (tap: dtype ctype x1 x2) runs on centre line y below the first row and
# after every TAP_ROWS rows, so that no diffusion is 15 um from a tap (LU.2, LU.3). Each row
# gets a metal1 bar over its poly contacts, run out to a via1 at gate_x, and a metal1 rail
# over the bottom of its S/D contacts, run out to rail_x (the supply ring).
# Returns {box {...} gates {{net x y} ...}}: the via1 of each row.
proc consize::layout::cap_rows {sizes rows x y gate_x rail_x tap} {
    variable CAP_COLS; variable CAP_ROW_P; variable GATE_BAR_W; variable RAIL_W
    variable TAP_ROWS; variable TAP_BELOW; variable TAP_ABOVE
    variable VIA1; variable VIA1_ENC
    lassign $tap dtype ctype tap_x1 tap_x2
    set gates {}; set bb {}
    tap_strip $tap_x1 $tap_x2 $y $dtype $ctype
    set y [grid [expr {$y + $TAP_ABOVE}]]
    set k 0
    foreach name $rows {
        set d [dev $sizes $name]
        set w [um [dict get $d wf]]
        set row [mos_row $sizes [lrepeat $CAP_COLS $name] $x $y]
        set bb [bbox_union $bb [dict get $row box]]
        set sd_x {}; set gate_y {}
        foreach t [dict get $row terms] {
            lassign $t net tx ty dir kind
            if {$kind eq "g"} { set gate_y $ty } else { lappend sd_x $tx }
        }

        # gate bar and its via1
        set ends [list [tcl::mathfunc::min {*}$sd_x] [tcl::mathfunc::max {*}$sd_x] $gate_x]
        rect m1 [tcl::mathfunc::min {*}$ends] [expr {$gate_y - $GATE_BAR_W/2.0}] \
            [tcl::mathfunc::max {*}$ends] [expr {$gate_y + $GATE_BAR_W/2.0}]
        set h [expr {$VIA1/2.0 + $VIA1_ENC}]
        rect m1 [expr {$gate_x - $h}] [expr {$gate_y - $VIA1/2.0}] \
            [expr {$gate_x + $h}] [expr {$gate_y + $VIA1/2.0}]
        via1 $gate_x $gate_y
        lappend gates [list [dict get $d g] $gate_x $gate_y]

        # supply rail
        set ends [list [tcl::mathfunc::min {*}$sd_x] [tcl::mathfunc::max {*}$sd_x] $rail_x]
        set yr [expr {$y - $w/2.0}]
        rect m1 [tcl::mathfunc::min {*}$ends] $yr [tcl::mathfunc::max {*}$ends] [expr {$yr + $RAIL_W}]

        incr k
        if {$k % $TAP_ROWS == 0 && $k < [llength $rows]} {
            set yt [grid [expr {$y + $TAP_BELOW}]]
            tap_strip $tap_x1 $tap_x2 $yt $dtype $ctype
            set y [grid [expr {$yt + $TAP_ABOVE}]]
        } else {
            set y [grid [expr {$y + $CAP_ROW_P}]]
        }
    }
    return [list box $bb gates $gates]
}

# Metal2 from each capacitor row's via1 to its net's spine, with a via2 on the spine.
proc consize::layout::cap_to_spines {gates} {
    variable TRACK_W; variable VIA_END; variable spines
    foreach g $gates {
        lassign $g net x y
        set xs [dict get $spines $net]
        rect m2 [expr {min($x,$xs) - $VIA_END}] [expr {$y - $TRACK_W/2.0}] \
            [expr {max($x,$xs) + $VIA_END}] [expr {$y + $TRACK_W/2.0}]
        via2 $xs $y
    }
}

# Series strings of resistor units, one a name stem (rr1 rr2 ...), in the order of the sizes.
proc consize::layout::res_chains {sizes} {
    set stems [dict create]
    dict for {name d} [dict get $sizes devices] {
        if {[dict get $d model] ne "sky130_fd_pr__res_xhigh_po_0p35"} continue
        if {![regexp {^(.*\D)(\d+)$} $name -> stem k]} {
            error "layout: resistor $name has no unit number"
        }
        dict lappend stems $stem [list $k $name]
    }
    set chains {}
    dict for {stem units} $stems {
        lappend chains [lmap u [lsort -integer -index 0 $units] {lindex $u 1}]
    }
    return $chains
}

# Units of the MOS devices of type (nfet, pfet) but the filters and skip, m of each.
proc consize::layout::mos_units {sizes type {skip {}}} {
    set units {}
    dict for {name d} [dict get $sizes devices] {
        if {$name in $skip || [dict get $d model] ne "sky130_fd_pr__${type}_01v8"} continue
        if {[dict get $d role] ne "filter"} { lappend units {*}[lrepeat [dict get $d m] $name] }
    }
    return $units
}

# Filter capacitor rows of type (nfet, pfet): each device's units, CAP_COLS a row.
proc consize::layout::cap_names {sizes type} {
    variable CAP_COLS
    set rows {}
    dict for {name d} [dict get $sizes devices] {
        if {[dict get $d model] ne "sky130_fd_pr__${type}_01v8"} continue
        if {[dict get $d role] ne "filter"} continue
        set m [dict get $d m]
        if {$m % $CAP_COLS} { error "layout: $name m=$m does not fill rows of $CAP_COLS" }
        lappend rows {*}[lrepeat [expr {$m / $CAP_COLS}] $name]
    }
    return $rows
}

# Nets of terminals keys (d s g) of the unit names, first use first; a dummy:NET unit has
# NET on its drain only.
proc consize::layout::unit_nets {sizes names keys} {
    set nets {}
    foreach n $names {
        if {[string match dummy:* $n]} {
            set use [expr {"d" in $keys ? [list [string range $n 6 end]] : {}}]
        } else {
            set use [lmap k $keys {dict get [dev $sizes $n] $k}]
        }
        foreach net $use { if {$net ni $nets} { lappend nets $net } }
    }
    return $nets
}

# Nets of the terminals of placed rows that point dir (1 up, -1 down), first use first.
proc consize::layout::term_nets {dir args} {
    set nets {}
    foreach row $args {
        foreach t [dict get $row terms] {
            lassign $t net x y d
            if {$d == $dir && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# Nets that get a spine: the capacitor rows' gates, then every net but skip that has tracks
# in more than one of the channels' net lists chans.
proc consize::layout::shared_nets {sizes caps chans skip} {
    set nets [unit_nets $sizes $caps g]
    set seen [dict create]
    foreach c $chans { foreach n $c { dict incr seen $n } }
    dict for {n k} $seen {
        if {$k > 1 && $n ni $nets && $n ni $skip} { lappend nets $n }
    }
    return $nets
}

# ---------------------------------------------------------------- csa_bias

# Magic's own grid command hides the library's at global scope, where main runs.
interp alias {} on_grid {} ::consize::layout::grid

main {
    set S [read_sizes cells/csa_bias/sizes.tcl]
    begin [dict get $S cell]
    set G 0.3                                 ;# row to channel

    # resistor strings, upright side by side
    set res [res_array $S [res_chains $S] 0 0]

    # sinks right of the resistors, upside down: gates down into c1, sources and drains up
    # into c0 over the resistors
    set c0_y [expr {[top $res] + $G}]
    set sink_names [list dummy:VSS {*}[mos_units $S nfet] dummy:VSS]
    lassign [mos_extent $S $sink_names 1] below above
    set sinks [mos_row_up $S $sink_names [expr {[right $res] + 1.0}] \
        [expr {$c0_y - $G - $below - $above}] -flip 1]
    set c1_nets [term_nets -1 $sinks]
    set c0_nets [term_nets 1 $res $sinks]
    channel c1 [expr {[bottom $sinks] - $G - [chan_h [llength $c1_nets]]}] $c1_nets
    set y [channel c0 $c0_y $c0_nets]
    strap $res c0; strap $sinks c0; strap $sinks c1

    # load mirrors: the pair common-centroid, then the single diodes
    set pair [lindex [cc_rows mpd mpcn [dict get [dev $S mpd] m] 1] 0]
    set load_names [list dummy:VDD {*}$pair {*}[mos_units $S pfet {mpd mpcn}] dummy:VDD]
    set p0_nets [unit_nets $S $load_names {d s}]
    set p1_nets [unit_nets $S $load_names g]

    # filter capacitors: NMOS block left, PMOS block right in the n-well, rows aligned
    set ring_left -1.0
    set cap_y [expr {$y + 0.4}]
    set ncap_names [cap_names $S nfet]
    set pcap_names [cap_names $S pfet]
    set block_w [expr {$consize::layout::CAP_COLS * [row_pitch $S {cbn cbp}]}]
    set spine_nets [shared_nets $S [concat $ncap_names $pcap_names] \
        [list $c0_nets $c1_nets $p0_nets $p1_nets] VSS]
    set spines_w [expr {([llength $spine_nets] - 1)*$consize::layout::SPINE_P + $consize::layout::SPINE_W}]
    set ncap_x 0
    set ncap_right [expr {$ncap_x + $block_w}]
    set ngate_x [on_grid [expr {$ncap_right + 0.45}]]
    set spine_x [on_grid [expr {$ngate_x + 0.5}]]
    set nw_left [on_grid [expr {$spine_x + $spines_w + 0.6}]]
    set pgate_x [on_grid [expr {$nw_left + 0.6}]]
    set pcap_x [on_grid [expr {$pgate_x + 0.5}]]
    set nw_right [on_grid [expr {$pcap_x + $block_w + 0.6}]]

    set ncaps [cap_rows $S $ncap_names $ncap_x $cap_y $ngate_x $ring_left \
        [list psd psc $ring_left [expr {$ncap_right + 0.1}]]]
    set pcaps [cap_rows $S $pcap_names $pcap_x $cap_y $pgate_x $nw_right \
        [list nsd nsc $nw_left $nw_right]]

    # load mirrors in the same n-well, below the PMOS capacitors
    set nw_bottom 0.0
    set y [channel p0 [expr {$nw_bottom + 0.6}] $p0_nets]
    set tails [mos_row_up $S $load_names [expr {$nw_left + 0.8}] [expr {$y + $G}]]
    set y [channel p1 [expr {[top $tails] + $G}] $p1_nets]
    strap $tails p0; strap $tails p1
    if {$y + 0.6 > [bottom $pcaps]} { error "layout: load mirrors run into the PMOS capacitors" }
    set nw_top [on_grid [expr {[top $pcaps] + 0.5}]]
    nwell_ring $nw_left $nw_bottom $nw_right $nw_top {b t l r} $consize::layout::TAP_PITCH
    to_ring p0 VDD $nw_left

    # spines between the capacitor blocks
    set extra [dict create]
    foreach g [concat [dict get $ncaps gates] [dict get $pcaps gates]] {
        dict lappend extra [lindex $g 0] [lindex $g 2]
    }
    spines $spine_nets $spine_x $extra
    cap_to_spines [dict get $ncaps gates]
    cap_to_spines [dict get $pcaps gates]

    # substrate ring (VSS) round everything
    set ring_bottom [expr {min(-1.0, $nw_bottom - 0.8)}]
    set ring_right [on_grid [expr {$nw_right + 0.8}]]
    set ring_top [on_grid [expr {max([top $ncaps], $nw_top) + 0.8}]]
    ptap_ring $ring_left $ring_bottom $ring_right $ring_top $consize::layout::TAP_PITCH
    to_ring c0 VSS $ring_left
    draw_tracks

    # Run the far end (VSS) of a string of odd count straight down to the ring on metal1:
    # it ends on a bottom pad, away from the channels.
    set h [expr {$consize::layout::STUB_W / 2.0}]
    foreach t [dict get $res terms] {
        lassign $t net x ty dir
        if {$dir > 0} continue
        if {$net ne "VSS"} { error "layout: string end $net points away from the channels" }
        rect m1 [expr {$x - $h}] $ty [expr {$x + $h}] $ring_bottom
    }

    # ports: bias lines on a gate track where they have one
    set chan_nets [dict create c1 $c1_nets p1 $p1_nets c0 $c0_nets p0 $p0_nets]
    foreach net [dict get $S ports] {
        if {$net in {VDD VSS}} continue
        set at [lmap {c nets} $chan_nets {if {$net ni $nets} continue; set c}]
        if {![llength $at]} { error "layout: port $net has no track" }
        port_track $net [lindex $at 0]
    }
    pin VDD metal1 $nw_right [expr {($nw_bottom + $nw_top) / 2.0}]
    pin VSS metal1 $ring_left [expr {($ring_bottom + $ring_top) / 2.0}]

    check_counts $S
    finish
    puts "drc errors (Magic, full): [drc_count]"
}
