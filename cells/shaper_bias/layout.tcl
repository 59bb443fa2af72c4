# ---------------------------------------------------------------------------
# layout.tcl    shaper_bias layout from its sizes, Magic batch script
# ---------------------------------------------------------------------------

source [file join [pwd] lib consize netlist.tcl]
source [file join [pwd] lib consize layout.tcl]
namespace path ::consize::layout

# ---------------------------------------------------------------- cell procedures

namespace eval consize::layout {
    variable ROW_GAP    0.25    ;# band to channel
    variable ARRAY_GAP  0.60    ;# array to array in a band
    variable RING_IN    0.45    ;# ring centre line to the nearest array
    variable ROW_W      37.0    ;# widest band; fingers fit in half of it, to pair up
    variable BACK_GAP   0.50    ;# band to band with no channel between
    variable TAP_PITCH  5.0     ;# tap strip contacts
    variable PAD_HW     0.125   ;# half width of the resistor generator's pad metal1
    variable JUMP_W     0.30    ;# metal1 jumper between resistor pads
    variable FIT_SPAN   6.0     ;# how far a band may move right to strap clear of the stubs
    variable MAX_ARRAY_H 24.0   ;# tallest array between two tap strips (LU.2, LU.3)
}

# Units a strip (fingers) or a block (chain units) of device d folded f times.
proc consize::layout::per_strip {d f} {
    set n [expr {[dict exists $d series] ? [dict get $d series] : 1}]
    if {$n == 1} { return [expr {[dict get $d m] / $f}] }
    return [expr {($n + $f - 1) / $f}]
}

# Fold of device name (blocks of a chain, strips of fingers) that fits in width um, the
# smallest; a fold leaves no block empty, and fingers split into equal strips.
proc consize::layout::fold_to_fit {sizes name width} {
    set d [dev $sizes $name]
    set n [expr {[dict exists $d series] ? [dict get $d series] : 1}]
    set m [dict get $d m]
    set top [expr {$n == 1 ? $m : $n}]
    for {set f 1} {$f <= $top} {incr f} {
        if {$n == 1 && $m % $f} continue
        if {$n > 1 && ($f - 1) * (($n + $f - 1) / $f) >= $n} continue
        if {[lindex [array_width $d [per_strip $d $f]] 1] <= $width} {
            return [expr {$n == 1 ? [list -strips $f] : [list -fold $f]}]
        }
    }
    error "layout: $name does not fit in a band of $width um"
}

# Resistor units of a chain part, upright side by side from x, bottom edge ybot; nets lists
# the chain's nets along the part (one more than its units). The part snakes through its
# units with metal1 jumpers, so that an even count has both ends on one side: the top (flip
# 0) or the bottom (flip 1). Returns {terms {...} box {...}}.
proc consize::layout::res_part {sizes name nets x ybot flip {dry 0}} {
    variable RES_S; variable RES_PAD; variable JUMP_W; variable PAD_HW
    set d [dev $sizes $name]
    set g [res_cell $d]
    lassign [bbox $g] bx1 by1 bx2 by2
    set pitch [grid [expr {$bx2 - $bx1 + $RES_S}]]
    set yc [grid [expr {$ybot - $by1}]]
    set pad [expr {$by2 - $RES_PAD}]
    set xc [grid [expr {$x - $bx1}]]
    set n [expr {[llength $nets] - 1}]
    set s0 [expr {$flip ? -1 : 1}]
    set terms {}
    for {set k 0} {$k < $n} {incr k} {
        if {!$dry} {
            place $g [format %s_%d $name [incr consize::layout::ninst]] $xc $yc 0
        }
        # entry pad on the ends' side for even units, on the other side for odd ones
        set up [expr {$k % 2 == 0 ? $s0 : -$s0}]
        if {$k == 0} {
            lappend terms [list [lindex $nets 0] $xc [expr {$yc + $up*$pad}] $up r]
        }
        if {$k == $n - 1} {
            lappend terms [list [lindex $nets end] $xc [expr {$yc - $up*$pad}] [expr {-$up}] r]
        } elseif {!$dry} {
            set yj [expr {$yc - $up*$pad}]
            rect m1 [expr {$xc - $PAD_HW}] [expr {$yj - $JUMP_W/2.0}] \
                [expr {$xc + $pitch + $PAD_HW}] [expr {$yj + $JUMP_W/2.0}]
        }
        set xc [grid [expr {$xc + $pitch}]]
    }
    set box [list $x $ybot [expr {$xc - $pitch + $bx2}] [expr {$ybot + $by2 - $by1}]]
    return [list terms $terms box $box]
}

# A tap strip on centre line y from x1 to x2 under a channel's tracks: diffusion dtype,
# contacts ctype every TAP_PITCH and li, with no metal1, so that the stubs cross it. Its li
# ends on the li of the ring sides at x1 and x2.
proc consize::layout::tap_under {x1 x2 y dtype ctype} {
    variable TAP_W; variable MCON; variable RING_INSET; variable TAP_PITCH
    set h [expr {$TAP_W / 2.0}]
    set hc [expr {$MCON / 2.0}]
    rect $dtype $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
    rect li $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
    set k [expr {int(ceil(($x1 + $RING_INSET + $hc) / $TAP_PITCH))}]
    for {} {$k * $TAP_PITCH + $hc <= $x2 - $RING_INSET} {incr k} {
        set u [grid [expr {$k * $TAP_PITCH}]]
        rect $ctype [expr {$u-$hc}] [expr {$y-$h}] [expr {$u+$hc}] [expr {$y+$h}]
    }
}

# Width of a resistor part of n units.
proc consize::layout::res_part_w {sizes name n} {
    variable RES_S
    lassign [bbox [res_cell [dev $sizes $name]]] bx1 by1 bx2 by2
    return [expr {$n * ($bx2 - $bx1 + $RES_S) - $RES_S}]
}

# A band of elements left to right from x, bottom edge ybot, flipped or not. An element is
# {mos NAME OPTIONS} or {res NAME NETS}. Returns the merged {terms box}.
proc consize::layout::bias_band {sizes elems x ybot flip {dry 0}} {
    variable ARRAY_GAP
    set terms {}; set bb {}
    foreach e $elems {
        lassign $e kind name opts
        if {$kind eq "mos"} {
            set r [mos_array $sizes $name $x $ybot {*}$opts -flip $flip -dry $dry]
        } else {
            set r [res_part $sizes $name $opts $x $ybot $flip $dry]
        }
        lappend terms {*}[dict get $r terms]
        set bb [bbox_union $bb [dict get $r box]]
        set x [grid [expr {[right $r] + $ARRAY_GAP}]]
    }
    return [list terms $terms box $bb]
}

# Left edge, from x in 5 nm steps up to x + span, at which band elems (bottom ybot) straps
# into channel chan clear of the stubs drawn there.
proc consize::layout::bias_fit {sizes elems x span ybot flip chan} {
    for {set u $x} {$u <= $x + $span} {set u [grid [expr {$u + 0.005}]]} {
        if {[strap_fits [bias_band $sizes $elems $u $ybot $flip 1] $chan]} { return $u }
    }
    error "layout: no place within $span um lets [lmap e $elems {lindex $e 1}] strap into channel $chan"
}

# Nets of the terminals of row that point dir (1 up, -1 down), first use first.
proc consize::layout::nets_toward {dir row} {
    set nets {}
    foreach t [dict get $row terms] {
        lassign $t net x y d
        if {$d == $dir && $net ni $nets} { lappend nets $net }
    }
    return $nets
}

# Elements in bands of at most width um, in the order given (each element's width in widths),
# as {flip elements} from flip0 on, every other band upside down. A pair element
# {pair NAME A B} (one device drawn as two arrays joined at their inner nets) takes two bands
# of its own, upside down and upright, so that the two arrays meet at their inner nets.
proc consize::layout::pack {elems widths width flip0} {
    variable ARRAY_GAP
    set bands {}; set cur {}; set used 0
    set flip $flip0
    foreach e $elems w $widths {
        if {[lindex $e 0] eq "pair"} {
            if {[llength $cur]} { lappend bands [list $flip $cur]; set cur {}; set used 0 }
            lassign $e -> name a b
            lappend bands [list 1 [list [list mos $name $a]]] [list 0 [list [list mos $name $b]]]
            set flip 1
            continue
        }
        if {[llength $cur] && $used + $ARRAY_GAP + $w > $width} {
            lappend bands [list $flip $cur]
            set flip [expr {!$flip}]
            set cur {}; set used 0
        }
        set used [expr {[llength $cur] ? $used + $ARRAY_GAP + $w : $w}]
        lappend cur $e
    }
    if {[llength $cur]} { lappend bands [list $flip $cur]; set flip [expr {!$flip}] }
    return [list $bands $flip]
}

# ---------------------------------------------------------------- shaper_bias

# Magic's own grid command hides the library's at global scope, where main runs.
interp alias {} on_grid {} ::consize::layout::grid

main {
    set S [read_sizes cells/shaper_bias/sizes.tcl]
    begin [dict get $S cell]
    namespace upvar ::consize::layout ROW_GAP G RING_IN ring_in ROW_W row_w FIT_SPAN span \
        TAP_W tap_w NW_ENC_TAP nw_enc NW_S_PTAP nw_ptap NW_S_NDIFF nw_ndiff
    set well_margin [expr {$tap_w/2.0 + $nw_enc}]

    # elements: the resistor chains split into parts of an even count, then the nfets, then
    # the pfets, each in the order of the sizes
    set nelems {}; set nwidths {}; set pelems {}; set pwidths {}
    dict for {name d} [dict get $S devices] {
        set model [dict get $d model]
        if {$model eq "sky130_fd_pr__res_xhigh_po_0p35"} {
            if {[dict get $d m] != 1} { error "layout: resistor $name m=[dict get $d m]; only chains of m=1 are drawn" }
            set n [expr {[dict exists $d series] ? [dict get $d series] : 1}]
            set nets [list [dict get $d p]]
            for {set i 1} {$i < $n} {incr i} { lappend nets ${name}_n$i }
            lappend nets [dict get $d n]
            set fit [expr {int(($row_w + $consize::layout::RES_S) / ([res_part_w $S $name 1] + $consize::layout::RES_S))}]
            set fit [expr {$fit - $fit % 2}]
            if {$fit < 2} { error "layout: resistor $name does not fit in a band of $row_w um" }
            for {set i 0} {$i < $n} {incr i $fit} {
                set k [expr {min($fit, $n - $i)}]
                lappend nelems [list res $name [lrange $nets $i [expr {$i + $k}]]]
                lappend nwidths [res_part_w $S $name $k]
            }
            count $name
            continue
        }
        set n [expr {[dict exists $d series] ? [dict get $d series] : 1}]
        set opts [fold_to_fit $S $name [expr {$n == 1 ? ($row_w - $consize::layout::ARRAY_GAP) / 2.0 : $row_w}]]
        set f [lindex $opts 1]
        set w [lindex [array_width $d [per_strip $d $f]] 1]
        set e [list mos $name $opts]
        # An array taller than MAX_ARRAY_H would hold diffusion more than 15 um from the tap
        # strips above and below it: such a device is drawn as two arrays, unfolded.
        set h [top [mos_array $S $name 0 0 {*}$opts -dry 1]]
        if {$h > $consize::layout::MAX_ARRAY_H} {
            set m [dict get $d m]
            set h1 [top [mos_array $S $name 0 0 -fold 1 -chains [expr {($m + 1) / 2}] -dry 1]]
            if {$n == 1 || $h1 > $consize::layout::MAX_ARRAY_H || [lindex [array_width $d $n] 1] > $row_w} {
                error "layout: $name (series $n, m $m) needs an array of [format %.1f $h] um, more than $consize::layout::MAX_ARRAY_H um between tap strips"
            }
            set e [list pair $name [list -fold 1 -inner 1 -chains [expr {($m + 1) / 2}]] \
                [list -fold 1 -inner 1 -chains [expr {$m / 2}]]]
            set w [lindex [array_width $d $n] 1]
        }
        if {$model eq "sky130_fd_pr__nfet_01v8"} {
            lappend nelems $e; lappend nwidths $w
        } else {
            lappend pelems $e; lappend pwidths $w
        }
    }
    lassign [pack $nelems $nwidths $row_w 0] nbands flip
    lassign [pack $pelems $pwidths $row_w $flip] pbands
    set bands [concat $nbands $pbands]
    set first_p [llength $nbands]

    # the rings' left sides; bands start right of the n-well's
    set ring_x1 0.0
    set ring_y1 0.0
    set nw_x1 [on_grid [expr {$ring_x1 + $well_margin + $nw_ptap + 0.2}]]
    set x0 [on_grid [expr {$nw_x1 + $ring_in}]]

    # bands bottom up, every other one upside down; a channel below each band joins its
    # terminals that point down with those of the band below that point up
    set y [expr {$ring_y1 + $ring_in}]
    set prev ""
    set prev_kinds {}
    set chans {}
    set taps {}
    set nw_y1 ""
    for {set i 0} {$i < [llength $bands]} {incr i} {
        lassign [lindex $bands $i] flip elems
        if {$i == $first_p} {
            set nw_y1 [on_grid [expr {[top $prev] + $nw_ndiff + $well_margin}]]
            set y [expr {max($y + $G, $nw_y1 - $well_margin + 0.05)}]
        }
        set probe [bias_band $S $elems $x0 0 $flip 1]
        set nets [nets_toward -1 $probe]
        if {$prev ne ""} {
            foreach n [nets_toward 1 $prev] { if {$n ni $nets} { lappend nets $n } }
        }
        if {[llength $nets]} {
            set c c$i
            set cy [expr {$y + ($prev eq "" ? 0 : $G)}]
            set y [channel $c $cy $nets]
            # a tap strip under the tracks of every channel that lies in one well and keeps
            # poly.9's 0.48 um from the resistors
            set by_res [expr {"res" in [lmap e $elems {lindex $e 0}] || "res" in $prev_kinds}]
            if {$prev ne "" && $i != $first_p && !$by_res} {
                lappend taps [list [on_grid [expr {($cy + $y) / 2.0}]] [expr {$i > $first_p}]]
            }
            lappend chans $c $nets
            if {$prev ne ""} { strap $prev $c }
            set y [expr {$y + $G}]
            set bx [bias_fit $S $elems $x0 $span $y $flip $c]
            set band [bias_band $S $elems $bx $y $flip]
            strap $band $c
        } else {
            set y [expr {$y + ($prev eq "" ? 0 : $consize::layout::BACK_GAP)}]
            set band [bias_band $S $elems $x0 $y $flip]
        }
        set prev $band
        set prev_kinds [lmap e $elems {lindex $e 0}]
        set y [top $band]
    }
    set last [llength $bands]
    set nets [nets_toward 1 $prev]
    if {[llength $nets]} {
        set c c$last
        set y [channel $c [expr {$y + $G}] $nets]
        lappend chans $c $nets
        strap $prev $c
    }
    if {$nw_y1 eq ""} { error "layout: shaper_bias has no pfet" }
    set nw_y2 [on_grid [expr {$y + 0.45}]]

    # spines right of the bands for every net but the supplies on more than one channel
    set seen [dict create]
    foreach {c nets} $chans { foreach n $nets { dict incr seen $n } }
    set spine_nets {}
    dict for {n k} $seen { if {$k > 1 && $n ni {VSS VDD}} { lappend spine_nets $n } }
    set right_max 0
    foreach {c nets} $chans {
        dict for {net t} [dict get $consize::layout::tracks $c] {
            set right_max [tcl::mathfunc::max $right_max {*}[dict get $t xs]]
        }
    }
    set spine_x [on_grid [expr {$right_max + 0.6}]]
    set spine_end [spines $spine_nets $spine_x]

    # n-well round the pfet bands, taps on the left, right and top; substrate ring round all
    set nw_x2 [on_grid [expr {$spine_end + 0.4}]]
    nwell_ring $nw_x1 $nw_y1 $nw_x2 $nw_y2 {l r t}
    set ring_x2 [on_grid [expr {$nw_x2 + $well_margin + $nw_ptap + 0.2}]]
    set ring_y2 [on_grid [expr {$nw_y2 + $well_margin + $nw_ptap + 0.2}]]
    ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
    foreach t $taps {
        lassign $t ty in_well
        if {$in_well} { tap_under $nw_x1 $nw_x2 $ty nsd nsc } else { tap_under $ring_x1 $ring_x2 $ty psd psc }
    }
    foreach {c nets} $chans {
        if {"VSS" in $nets} { to_ring $c VSS $ring_x1 }
        if {"VDD" in $nets} {
            if {[track_y $c VDD] < $nw_y1} { error "layout: VDD track in channel $c lies below the n-well" }
            to_ring $c VDD $nw_x1
        }
    }
    draw_tracks

    # ports and probes
    set named {}
    foreach net [concat [dict get $S ports] {VBN VBP VRN r2 su}] {
        if {$net in {VDD VSS} || $net in $named} continue
        set at ""
        foreach {c nets} $chans { if {$net in $nets} { set at $c; break } }
        if {$at eq ""} { error "layout: $net has no track to label" }
        if {$net in [dict get $S ports]} { port_track $net $at } else { name_track $net $at }
        lappend named $net
    }
    pin VDD metal1 $nw_x1 [expr {($nw_y1 + $nw_y2) / 2.0}]
    pin VSS metal1 $ring_x1 [expr {($ring_y1 + $ring_y2) / 2.0}]

    check_counts $S
    finish
    puts "drc errors (Magic, full): [drc_count]"
}
