# ---------------------------------------------------------------------------
# layout.tcl    Magic drawing and channel routing from a sizes dict
# ---------------------------------------------------------------------------

namespace eval consize::layout {
    # Rules that bite, in um, read from the kit's Magic rule deck (sky130A.tech, drc section).
    variable GRID 0.005         ;# manufacturing grid
    variable LI_W 0.17          ;# li.1 width, li.3 spacing 0.17
    variable MCON 0.17          ;# mcon.1 size; met1 overlap 0.03 (met1.4), 0.06 one way (met1.5)
    variable M1_W 0.14          ;# met1.1 width, met1.2 spacing
    variable M1_S 0.14
    variable VIA1 0.26          ;# via1 with its 0.055 enclosure (via.1a + 2 via.4a)
    variable VIA1_ENC 0.03      ;# met1/met2 beyond that, in one direction (via.5a, met2.5)
    variable M2_S 0.14          ;# met2.2 spacing
    variable VIA2 0.28          ;# via2 with enclosure (via2.1a + 2 via2.4)
    variable VIA2_M2 0.045      ;# met2 beyond that, one direction (via2.4a)
    variable VIA2_M3 0.025      ;# met3 beyond that, all sides (met3.4)
    variable M3_W 0.30          ;# met3.1 width, met3.2 spacing 0.3
    variable M3_S 0.30
    variable VIA3 0.32          ;# via3 with enclosure (via3.1 + 2 via3.4)
    variable M4_W 0.30          ;# met4.1 width, met4.2 spacing 0.3
    variable M4_S 0.30
    variable M4_S_WIDE 0.80     ;# met4.5a spacing to metal4 wider than 3 um (a MIM top plate)
    variable TAP_W 0.17         ;# tap strip = one licon wide, as the kit's guard rings
    variable RING_INSET 0.4     ;# contacts stop this short of a ring's corner (mcon.2 0.19)
    variable NW_ENC_TAP 0.18    ;# nwell encloses n+ tap (nsd.?, Magic: surround nsd nwell)
    variable NW_S_PTAP 0.13     ;# p+ tap to nwell (Magic: spacing psd nwell)
    variable NW_S_NDIFF 0.34    ;# n+ diffusion to nwell (difftap.8)
    variable NW_S 1.27          ;# nwell.2a spacing
    variable DIFF_S 0.28        ;# diffusion spacing used by the kit's generator (difftap.3 0.27)
    variable CAPM_S 0.84        ;# capm.2a MIM to MIM
    variable CAPM_M3_S 1.34     ;# capm.11 MIM to unrelated metal3
    variable CAPM_M3_ENC 0.20   ;# generator's bottom-plate (metal3) margin around the MIM
    variable RES_S 0.48         ;# generator's spacing between precision resistors
    variable RES_PAD 1.08       ;# resistor end: pad centre to the cell's end
    # Routing pitches derived from the rules above.
    variable TRACK_W 0.28       ;# metal2 track: holds a via2 (0.28) and a via1 (0.26)
    variable TRACK_P 0.42       ;# TRACK_W + M2_S
    variable STUB_W 0.26        ;# metal1 stub = via1 width
    variable SPINE_W 0.33       ;# metal3 spine: via2 + 2 VIA2_M3
    variable SPINE_P 0.65       ;# SPINE_W + M3_S, rounded up
    variable VIA_END 0.20       ;# metal beyond the centre of the last via on a track/spine
    variable WIRE4_W 0.40       ;# metal4 wires
    # Generator facts (sky130A.tcl: ruleset and the pfet/nfet draw procedures).
    variable G2DC 0.145         ;# gate edge to diffusion contact centre (gate_to_diffcont)
    variable G2PC_P 0.32        ;# gate edge to poly contact centre, pfet
    variable G2PC_N 0.275       ;# same, nfet
    variable DIFF_EXT 0.29      ;# diffusion beyond the gate (diff_extension)
    variable SD_M1_HW 0.115     ;# half width of the metal1 over a diffusion contact
    # State of the cell being drawn.
    variable cell ""
    variable gcache [dict create]
    variable bbcache [dict create]
    variable tracks [dict create]
    variable chans [dict create]
    variable stubs [dict create]
    variable spines [dict create]
    variable placed [dict create]
    variable portno 0
    variable ninst 0
    variable drc_ran 0
}

# ---------------------------------------------------------------- basics

# Run a layout script body; on any error print it and leave Magic with exit code 1.
proc consize::layout::main {body} {
    if {[catch {uplevel 1 $body} err opts]} {
        puts stderr "layout: [dict get $opts -errorinfo]"
        exit 1
    }
    quit -noprompt
}

# Round a length in um to the grid.
proc consize::layout::grid {u} {
    variable GRID
    return [expr {round($u / $GRID) * $GRID}]
}

# Metres (SI, from the sizes dict) to um on the grid.
proc consize::layout::um {m} {
    return [grid [expr {$m * 1e6}]]
}

# Format um for Magic ("1.23um").
proc consize::layout::U {u} {
    return [format %.3fum [grid $u]]
}

# Paint a layer over the rectangle x1 y1 x2 y2 (um, any corner order).
proc consize::layout::rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    box values [U $xa] [U $ya] [U $xb] [U $yb]
    paint $layer
}

# A square of side s centred at x y on a layer.
proc consize::layout::square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Via1 at x y; its metal1 and metal2 overhangs are left to the stub and track through it.
proc consize::layout::via1 {x y} {
    variable VIA1
    square via1 $x $y $VIA1
}

# Via2 at x y, with a metal3 patch on all sides (met3.4).
proc consize::layout::via2 {x y} {
    variable VIA2; variable VIA2_M3
    square m3 $x $y [expr {$VIA2 + 2*$VIA2_M3}]
    square via2 $x $y $VIA2
}

# Via3 at x y, with metal4 over it (met4.3) and metal3 beyond it (via3.5).
proc consize::layout::via3 {x y} {
    variable VIA3; variable WIRE4_W
    square m4 $x $y $WIRE4_W
    square via3 $x $y $VIA3
}

# An orthogonal wire of width w on a layer through the points {x y x y ...} (um).
proc consize::layout::seg {layer w pts} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] \
            [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
    }
}

# Start a new top cell named cell (nothing is read from disk).
proc consize::layout::begin {name} {
    variable cell $name
    foreach v {gcache bbcache tracks chans stubs spines placed} { variable $v [dict create] }
    variable portno 0
    variable drc_ran 0
    drc off
    units internal
    box values 0 0 0 0
    if {[cellname list exists $name] ne "0" && [cellname list exists $name] ne ""} {
        error "cell $name exists already"
    }
    load $name -silent
    box values 0 0 0 0
}

# ---------------------------------------------------------------- sizes

# Read a sizes file (comments dropped) and return its dict; uses consize::sizes::read if loaded.
proc consize::layout::read_sizes {path} {
    if {[info commands ::consize::sizes::read] ne ""} {
        return [::consize::sizes::read $path]
    }
    if {![file readable $path]} { error "sizes: cannot read $path" }
    set f [open $path r]; set text [read $f]; close $f
    set body ""
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} { append body $line \n }
    }
    if {[catch {dict size $body}]} { error "sizes: $path is not a dict" }
    foreach k {cell ports devices} {
        if {![dict exists $body $k]} { error "sizes: $path has no key $k" }
    }
    return $body
}

# The device dict of instance name in sizes (error if absent).
proc consize::layout::dev {sizes name} {
    if {![dict exists $sizes devices $name]} { error "sizes: no device $name" }
    return [dict get $sizes devices $name]
}

# ---------------------------------------------------------------- generator cells

# Generator cell for model with kit parameters params (um); one cell per parameter set.
proc consize::layout::gcell {model params} {
    variable gcache
    set key [list $model $params]
    if {[dict exists $gcache $key]} { return [dict get $gcache $key] }
    set p [dict merge [sky130::${model}_defaults] $params]
    if {[info commands sky130::${model}_check] ne ""} {
        set p [sky130::${model}_check $p]
    }
    set g [magic::gencell_makecell sky130::$model {*}$p]
    load [set consize::layout::cell] -silent
    dict set gcache $key $g
    return $g
}

# Place generator cell g with its origin at x y (um) in orientation o; name it inst.
proc consize::layout::place {g inst x y {o 0}} {
    variable ninst
    box values 0 0 0 0
    set use [getcell $g $o child 0 0 parent [expr {round([grid $x]/0.005)}] [expr {round([grid $y]/0.005)}]]
    select cell $use
    identify $inst
    select clear
    return $inst
}

# Bounding box {x1 y1 x2 y2} (um) of generator cell g about its origin, orientation 0.
proc consize::layout::bbox {g} {
    variable bbcache
    if {[dict exists $bbcache $g]} { return [dict get $bbcache $g] }
    box values 0 0 0 0
    set use [getcell $g child 0 0 parent 0 0]
    select cell $use
    set b [lmap v [box values] {grid [expr {$v * 0.005}]}]
    delete
    select clear
    dict set bbcache $g $b
    return $b
}

# Count a placed unit of device name (checked against m by check_counts).
proc consize::layout::count {name} {
    variable placed
    dict incr placed $name
}

# Fail unless every device of sizes was placed exactly m times.
proc consize::layout::check_counts {sizes} {
    variable placed
    set bad {}
    dict for {name d} [dict get $sizes devices] {
        set m [dict get $d m]
        set n [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
        if {$n != $m} { lappend bad "$name placed $n of m=$m" }
    }
    if {[llength $bad]} { error "layout: [join $bad {; }]" }
}

# ---------------------------------------------------------------- MOS units and rows

# Is model a MOS device known to this library?
proc consize::layout::is_mos {model} {
    return [expr {$model in {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}}]
}

# Generator cell of one MOS unit of device d: nf = 1, no guard ring, gate contact on one side.
proc consize::layout::mos_cell {d} {
    set model [dict get $d model]
    if {![is_mos $model]} { error "layout: $model is not a MOS model" }
    set w [um [dict get $d wf]]; set l [um [dict get $d l]]
    return [gcell $model [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100]]
}

# Terminals of a MOS unit of device d with gate centre x y; flip 1 puts the gate contact below.
# Returns {net x y dir kind}: a point on the terminal's metal1, the way (1 up, -1 down) out of
# it, and sd or g.
proc consize::layout::mos_terms {d x y flip} {
    variable G2DC; variable G2PC_P; variable G2PC_N
    set w [um [dict get $d wf]]; set l [um [dict get $d l]]
    set g2pc [expr {[dict get $d model] eq "sky130_fd_pr__pfet_01v8" ? $G2PC_P : $G2PC_N}]
    set s [expr {$flip ? -1 : 1}]
    set dx [expr {$l/2.0 + $G2DC}]
    set ysd [expr {$y - $s*($w/2.0 - 0.1)}]
    set yg [expr {$y + $s*($w/2.0 + $g2pc)}]
    return [list \
        [list [dict get $d d] [expr {$x-$dx}] $ysd [expr {-$s}] sd] \
        [list [dict get $d s] [expr {$x+$dx}] $ysd [expr {-$s}] sd] \
        [list [dict get $d g] $x $yg $s g]]
}

# Metal1 plate that shorts gate, source and drain of a dummy unit of device d at x y.
proc consize::layout::dummy_plate {d x y flip} {
    variable G2DC; variable G2PC_P; variable G2PC_N; variable SD_M1_HW
    set w [um [dict get $d wf]]; set l [um [dict get $d l]]
    set g2pc [expr {[dict get $d model] eq "sky130_fd_pr__pfet_01v8" ? $G2PC_P : $G2PC_N}]
    set s [expr {$flip ? -1 : 1}]
    set hx [expr {$l/2.0 + $G2DC + $SD_M1_HW}]
    rect m1 [expr {$x-$hx}] [expr {$y - $s*$w/2.0}] [expr {$x+$hx}] \
        [expr {$y + $s*($w/2.0 + $g2pc + $SD_M1_HW)}]
}

# Device dict of a unit named n in a row of names: a device of sizes, or for dummy:NET a
# shorted dummy (d, g and s on NET) of the size and body of the row's first real device.
proc consize::layout::unit_dev {sizes names n} {
    if {![string match dummy:* $n]} { return [dev $sizes $n] }
    foreach m $names {
        if {![string match dummy:* $m]} {
            set d [dev $sizes $m]
            set net [string range $n 6 end]
            return [dict merge $d [list d $net g $net s $net role dummy]]
        }
    }
    error "layout: a row of dummies only"
}

# Pitch (um) of a row of units of the devices in names: widest diffusion plus spacing.
proc consize::layout::row_pitch {sizes names} {
    variable DIFF_EXT; variable DIFF_S
    set p 0
    foreach n [lsort -unique $names] {
        set l [um [dict get [unit_dev $sizes $names $n] l]]
        set p [expr {max($p, $l + 2*$DIFF_EXT + $DIFF_S)}]
    }
    return [grid $p]
}

# A row of MOS units: names lists the device of each unit, left to right; x is the row's left
# edge and y the gates' centre line. A dummy (a device whose role is dummy, or dummy:NET, see
# unit_dev) has d, g and s on one net and gets a metal1 plate over them; a dummy:NET unit is
# not in the sizes and not counted. Options: -flip 1 (gate contacts below), -pitch um, -dry 1
# (place nothing, only return the terminals and box).
# Returns {terms {...} box {x1 y1 x2 y2} y gate-line w smallest-W}.
proc consize::layout::mos_row {sizes names x y args} {
    set o [dict merge {-flip 0 -pitch 0 -dry 0} $args]
    set flip [dict get $o -flip]
    set dry [dict get $o -dry]
    set pitch [dict get $o -pitch]
    if {$pitch == 0} { set pitch [row_pitch $sizes $names] }
    set terms {}; set bb {}; set wmin 1e9
    set xc [expr {$x + $pitch/2.0}]
    foreach n $names {
        set d [unit_dev $sizes $names $n]
        set g [mos_cell $d]
        set wmin [expr {min($wmin, [um [dict get $d wf]])}]
        lassign [mos_origin $g $xc $y $flip] ox oy
        if {!$dry} {
            if {[string match dummy:* $n]} {
                set inst [format DUMMY_%d [incr consize::layout::ninst]]
            } else {
                count $n
                set inst [format %s_%d $n [dict get [set consize::layout::placed] $n]]
            }
            place $g $inst $ox $oy [expr {$flip ? "v" : "0"}]
        }
        set bb [bbox_union $bb [bbox_at $g $ox $oy $flip]]
        if {[dict exists $d role] && [dict get $d role] eq "dummy"} {
            foreach t {d g s} {
                if {[dict get $d $t] ne [dict get $d d]} { error "layout: dummy $n is not shorted" }
            }
            if {!$dry} { dummy_plate $d $xc $y $flip }
            lappend terms [lindex [mos_terms $d $xc $y $flip] 0]
        } else {
            lappend terms {*}[mos_terms $d $xc $y $flip]
        }
        set xc [expr {$xc + $pitch}]
    }
    return [list terms $terms box $bb y $y w $wmin]
}

# Centre {x y} (um) of the gate of MOS generator cell g about its origin (measured in the cell).
proc consize::layout::gate_off {g} {
    variable bbcache
    if {[dict exists $bbcache gate,$g]} { return [dict get $bbcache gate,$g] }
    load $g
    select top cell
    set b [box values]
    select clear
    select area [expr {[string match *pfet* $g] ? "pfet" : "nfet"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load [set consize::layout::cell] -silent
    set c [list [grid [expr {($x1+$x2)*0.0025}]] [grid [expr {($y1+$y2)*0.0025}]]]
    dict set bbcache gate,$g $c
    return $c
}

# Origin {x y} at which to place MOS cell g so that its gate centre lands on x y.
proc consize::layout::mos_origin {g x y flip} {
    lassign [gate_off $g] gx gy
    return [list [expr {$x - $gx}] [expr {$flip ? $y + $gy : $y - $gy}]]
}

# Distances {below above} from the gate centre line to the bottom and top of a row of names.
proc consize::layout::mos_extent {sizes names flip} {
    set lo 0; set hi 0
    foreach n [lsort -unique $names] {
        set g [mos_cell [unit_dev $sizes $names $n]]
        lassign [bbox_at $g {*}[mos_origin $g 0 0 $flip] $flip] x1 y1 x2 y2
        set lo [expr {min($lo, $y1)}]; set hi [expr {max($hi, $y2)}]
    }
    return [list [expr {-$lo}] $hi]
}

# A row of MOS units (see mos_row) whose bottom edge is at ybot.
proc consize::layout::mos_row_up {sizes names x ybot args} {
    set o [dict merge {-flip 0} $args]
    lassign [mos_extent $sizes $names [dict get $o -flip]] below above
    return [mos_row $sizes $names $x [grid [expr {$ybot + $below}]] {*}$args]
}

# Groups of MOS units side by side on one gate line, each group at its own pitch (see
# mos_row), from left edge x, the band's bottom edge at ybot. Options as mos_row's, and -gap um
# between groups. Returns the merged {terms box y w} of the groups.
proc consize::layout::mos_band {sizes groups x ybot args} {
    set o [dict merge {-flip 0 -gap 0 -dry 0} $args]
    set flip [dict get $o -flip]
    set below 0
    foreach names $groups {
        set below [expr {max($below, [lindex [mos_extent $sizes $names $flip] 0])}]
    }
    set y [grid [expr {$ybot + $below}]]
    set terms {}; set bb {}; set w 1e9
    foreach names $groups {
        set pitch [row_pitch $sizes $names]
        set r [mos_row $sizes $names $x $y -flip $flip -pitch $pitch -dry [dict get $o -dry]]
        lappend terms {*}[dict get $r terms]
        set bb [bbox_union $bb [dict get $r box]]
        set w [expr {min($w, [dict get $r w])}]
        set x [grid [expr {$x + [llength $names]*$pitch + [dict get $o -gap]}]]
    }
    return [list terms $terms box $bb y $y w $w]
}

# Horizontal resistors (see res_row) whose bottom edge is at ybot.
proc consize::layout::res_row_up {sizes names x ybot dir {gap 0}} {
    lassign [bbox [res_cell [dev $sizes [lindex $names 0]]]] x1 y1 x2 y2
    return [res_row $sizes $names $x [grid [expr {$ybot - $x1}]] $dir $gap]
}

# Top, bottom, left and right edges of a row or block returned by the placing procs.
proc consize::layout::top {r} { return [lindex [dict get $r box] 3] }
proc consize::layout::bottom {r} { return [lindex [dict get $r box] 1] }
proc consize::layout::left {r} { return [lindex [dict get $r box] 0] }
proc consize::layout::right {r} { return [lindex [dict get $r box] 2] }

# Bounding box of generator cell g with its origin at x y (flip 1: upside down).
proc consize::layout::bbox_at {g x y {flip 0}} {
    lassign [bbox $g] x1 y1 x2 y2
    if {$flip} { lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2 }
    return [list [expr {$x+$x1}] [expr {$y+$y1}] [expr {$x+$x2}] [expr {$y+$y2}]]
}

# Union of two boxes (an empty box is the identity).
proc consize::layout::bbox_union {a b} {
    if {$a eq ""} { return $b }
    if {$b eq ""} { return $a }
    lassign $a a1 a2 a3 a4; lassign $b b1 b2 b3 b4
    return [list [expr {min($a1,$b1)}] [expr {min($a2,$b2)}] [expr {max($a3,$b3)}] [expr {max($a4,$b4)}]]
}

# Common-centroid interleaving of devices a and b, n units each, over rows rows: ABBA ABBA ...
# in even rows, BAAB BAAB ... in odd rows (n/rows units of each a row), with dummy (a device
# name, dummy:NET, or "") at each end of each row. One row of ABBA groups is common-centroid
# when n is even; any other odd number of rows is refused.
proc consize::layout::cc_rows {a b n rows {dummy ""}} {
    set single [expr {$rows == 1 && $n % 2 == 0}]
    if {!$single && ($n % $rows != 0 || $rows % 2 != 0)} {
        error "layout: $n units of $a and $b do not split into an even number ($rows) of rows"
    }
    set k [expr {2 * $n / $rows}]
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        if {$dummy ne ""} { lappend row $dummy }
        for {set i 0} {$i < $k} {incr i} {
            lappend row [expr {(($i + 1) / 2 + $r) % 2 == 0 ? $a : $b}]
        }
        if {$dummy ne ""} { lappend row $dummy }
        lappend out $row
    }
    return $out
}

# ---------------------------------------------------------------- resistors

# Generator cell of one res_xhigh_po_0p35 unit of device d (straight, no guard ring).
proc consize::layout::res_cell {d} {
    set model [dict get $d model]
    if {$model ne "sky130_fd_pr__res_xhigh_po_0p35"} { error "layout: $model is not res_xhigh_po_0p35" }
    return [gcell $model [list l [um [dict get $d l]] w 0.35 m 1 nx 1 guard 0 snake 0]]
}

# Horizontal resistors end to end, from left edge x on centre line y; names lists devices.
# Both pads of each resistor are strapped on side dir (1 up, -1 down). gap (um) between
# resistors, at least the generator's spacing (the default).
# Returns {terms {...} box {...}}.
proc consize::layout::res_row {sizes names x y dir {gap 0}} {
    variable RES_S; variable RES_PAD
    set gap [expr {max($gap, $RES_S)}]
    set terms {}; set bb {}
    foreach n $names {
        set d [dev $sizes $n]
        set g [res_cell $d]
        lassign [bbox $g] bx1 by1 bx2 by2
        set half $by2
        set xc [expr {$x + $half}]
        count $n
        place $g [format %s_%d $n [dict get [set consize::layout::placed] $n]] $xc $y 90
        set bb [bbox_union $bb [list $x [expr {$y+$bx1}] [expr {$xc+$half}] [expr {$y+$bx2}]]]
        lappend terms [list [dict get $d p] [expr {$xc - $half + $RES_PAD}] $y $dir r]
        lappend terms [list [dict get $d n] [expr {$xc + $half - $RES_PAD}] $y $dir r]
        set x [expr {$xc + $half + $gap}]
    }
    return [list terms $terms box $bb]
}

# ---------------------------------------------------------------- channels and straps

# A channel of horizontal metal2 tracks, one per net of nets, bottom up from y.
# Returns the channel's top edge.
proc consize::layout::channel {name y nets} {
    variable chans; variable tracks; variable TRACK_W; variable TRACK_P
    if {[dict exists $chans $name]} { error "layout: channel $name twice" }
    dict set chans $name [list y $y nets $nets]
    set k 0
    foreach n $nets {
        set ty [grid [expr {$y + $TRACK_W/2.0 + $k*$TRACK_P}]]
        dict set tracks $name $n [list y $ty xs {}]
        incr k
    }
    return [grid [expr {$y + [llength $nets]*$TRACK_P - ($TRACK_P - $TRACK_W)}]]
}

# Height of a channel of n tracks.
proc consize::layout::chan_h {n} {
    variable TRACK_P; variable TRACK_W
    return [grid [expr {$n*$TRACK_P - ($TRACK_P - $TRACK_W)}]]
}

# Y of net's track in channel chan (error if the channel has none).
proc consize::layout::track_y {chan net} {
    variable tracks
    if {![dict exists $tracks $chan $net]} { error "layout: channel $chan has no track for $net" }
    return [dict get $tracks $chan $net y]
}

# Note that net's track in chan must reach x.
proc consize::layout::track_reach {chan net x} {
    variable tracks
    set xs [dict get $tracks $chan $net xs]
    lappend xs $x
    dict set tracks $chan $net xs $xs
}

# Strap the terminals of a row ({terms ...} from mos_row or res_row) that point towards
# channel chan: a metal1 stub from the terminal to its track and a via1. Terminals pointing
# the other way are left for another channel.
proc consize::layout::strap {row chan} {
    foreach t [dict get $row terms] {
        set stub [stub_box $chan $t]
        if {$stub eq ""} continue
        lassign $stub net x1 y1 x2 y2
        stub_check $chan $net $x1 $y1 $x2 $y2
        rect m1 $x1 $y1 $x2 $y2
        set x [lindex $t 1]
        via1 $x [track_y $chan $net]
        track_reach $chan $net $x
    }
}

# The metal1 stub {net x1 y1 x2 y2} from terminal t {net x y dir ...} of a row to its track in
# channel chan, or "" where t points away from chan or chan runs over a row's diffusion.
proc consize::layout::stub_box {chan t} {
    variable STUB_W; variable VIA1; variable VIA1_ENC
    set chans [set consize::layout::chans]
    lassign $t net x y dir
    set cy [dict get $chans $chan y]
    if {($cy - $y) * $dir <= 0 || [dict exists $chans $chan over]} { return "" }
    set yend [expr {[track_y $chan $net] + $dir*($VIA1/2.0 + $VIA1_ENC)}]
    set h [expr {$STUB_W/2.0}]
    return [list $net [expr {$x-$h}] [expr {min($y,$yend)}] [expr {$x+$h}] [expr {max($y,$yend)}]]
}

# Fail if a new stub of net comes closer than the metal1 spacing to another stub (of the
# same net too, unless the two are on one line); record it unless record is 0.
proc consize::layout::stub_check {chan net x1 y1 x2 y2 {record 1}} {
    variable stubs; variable M1_S
    if {[dict exists $stubs $chan]} {
        foreach s [dict get $stubs $chan] {
            lassign $s n a1 b1 a2 b2
            if {$n eq $net && abs($a1 - $x1) < 1e-6} continue
            if {$x1 < $a2 + $M1_S && $a1 < $x2 + $M1_S && $y1 < $b2 + $M1_S && $b1 < $y2 + $M1_S} {
                error "layout: stub of $net at x=$x1 crosses the stub of $n in channel $chan"
            }
        }
    }
    if {$record} { dict lappend stubs $chan [list $net $x1 $y1 $x2 $y2] }
}

# Return 1 when the stubs of row into channel chan would clear every stub drawn there.
proc consize::layout::strap_fits {row chan} {
    foreach t [dict get $row terms] {
        set stub [stub_box $chan $t]
        if {$stub ne "" && [catch {stub_check $chan {*}$stub 0}]} { return 0 }
    }
    return 1
}

# Left edge, from x upwards in 5 nm steps up to xmax, at which a band of groups (see
# mos_band) straps into channel chan clear of the stubs there.
proc consize::layout::band_offset {sizes groups x xmax ybot chan args} {
    for {} {$x <= $xmax} {set x [grid [expr {$x + 0.005}]]} {
        if {[strap_fits [mos_band $sizes $groups $x $ybot {*}$args -dry 1] $chan]} {
            return $x
        }
    }
    error "layout: no offset up to $xmax lets the band strap into channel $chan"
}

# A channel of tracks over the diffusion of a MOS row (its S/D contacts run across them),
# centred on the gate line; fails if they do not fit inside the smallest W.
proc consize::layout::channel_over {name row nets} {
    variable chans; variable tracks; variable TRACK_P; variable VIA1; variable VIA1_ENC
    if {[dict exists $chans $name]} { error "layout: channel $name twice" }
    set n [llength $nets]
    set need [expr {($n-1)*$TRACK_P + $VIA1 + 2*$VIA1_ENC}]
    if {$need > [dict get $row w] + 1e-6} {
        error "layout: $n tracks over channel $name need [grid $need] um of W, not [dict get $row w]"
    }
    set y0 [expr {[dict get $row y] - ($n-1)*$TRACK_P/2.0}]
    dict set chans $name [list y $y0 nets $nets over 1]
    set k 0
    foreach net $nets {
        dict set tracks $name $net [list y [grid [expr {$y0 + $k*$TRACK_P}]] xs {}]
        incr k
    }
}

# Strap the S/D terminals of a row to the tracks of channel_over chan over it: a via1 on each
# contact's metal1, with a metal1 patch for the via's overhang (via.5a).
proc consize::layout::strap_over {row chan} {
    variable STUB_W; variable VIA1; variable VIA1_ENC
    foreach t [dict get $row terms] {
        lassign $t net x y dir kind
        if {$kind ne "sd"} continue
        set ty [track_y $chan $net]
        rect m1 [expr {$x-$STUB_W/2.0}] [expr {$ty-$VIA1/2.0-$VIA1_ENC}] \
            [expr {$x+$STUB_W/2.0}] [expr {$ty+$VIA1/2.0+$VIA1_ENC}]
        via1 $x $ty
        track_reach $chan $net $x
    }
}

# Paint every track from its leftmost to its rightmost via.
proc consize::layout::draw_tracks {} {
    variable tracks; variable TRACK_W; variable VIA_END
    dict for {chan nets} $tracks {
        dict for {net t} $nets {
            set xs [dict get $t xs]
            if {[llength $xs] == 0} { error "layout: track $net in channel $chan joins nothing" }
            set y [dict get $t y]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $VIA_END}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $VIA_END}]
            rect m2 $x1 [expr {$y - $TRACK_W/2.0}] $x2 [expr {$y + $TRACK_W/2.0}]
        }
    }
}

# A metal3 spine of net at x joining all of net's tracks (via2 on each) and the extra points
# ys (y values where metal4 comes down with a via3, see drop4).
proc consize::layout::spine {net x {ys {}}} {
    variable tracks; variable SPINE_W; variable VIA_END; variable spines
    set all $ys
    dict for {chan nets} $tracks {
        if {[dict exists $nets $net]} {
            set ty [dict get $nets $net y]
            track_reach $chan $net $x
            via2 $x $ty
            lappend all $ty
        }
    }
    if {[llength $all] < 2} { error "layout: spine of $net joins fewer than two points" }
    set h [expr {$SPINE_W/2.0}]
    rect m3 [expr {$x-$h}] [expr {[tcl::mathfunc::min {*}$all] - $VIA_END}] \
        [expr {$x+$h}] [expr {[tcl::mathfunc::max {*}$all] + $VIA_END}]
    dict set spines $net $x
}

# Spines for nets, left to right from x at the spine pitch; extra maps net -> metal4 ys.
# Returns the x right of the last spine.
proc consize::layout::spines {nets x {extra {}}} {
    variable SPINE_P; variable SPINE_W
    set x [expr {$x + $SPINE_W/2.0}]
    foreach n $nets {
        set ys [expr {[dict exists $extra $n] ? [dict get $extra $n] : {}}]
        spine $n [grid $x] $ys
        set x [expr {$x + $SPINE_P}]
    }
    return [grid [expr {$x - $SPINE_P + $SPINE_W/2.0}]]
}

# Bring a metal4 wire down onto net's spine at height y (via3 at the crossing).
proc consize::layout::drop4 {net y} {
    variable spines
    if {![dict exists $spines $net]} { error "layout: no spine for $net" }
    via3 [dict get $spines $net] $y
}

# Strap a track to a ring's metal1 at x (a via1 where the track crosses the ring).
proc consize::layout::to_ring {chan net x} {
    variable VIA1; variable VIA1_ENC
    track_reach $chan $net $x
    square m1 $x [track_y $chan $net] [expr {$VIA1 + 2*$VIA1_ENC}]
    via1 $x [track_y $chan $net]
}

# ---------------------------------------------------------------- shields

# Metal3 over the track of net in chan and over its neighbour, the guard net's track in the
# same channel, from the tracks' left end to x2, and up to ytop when given (over the stubs that
# leave the track for the row above); via2s every 4 um tie it to the guard track.
proc consize::layout::shield_track {chan net guard x2 {ytop ""}} {
    variable tracks; variable TRACK_W
    set yn [track_y $chan $net]
    set yg [track_y $chan $guard]
    set x1 [expr {[tcl::mathfunc::min {*}[dict get $tracks $chan $net xs]] - 0.2}]
    set ya [expr {min($yn, $yg) - $TRACK_W/2.0 - 0.03}]
    set yb [expr {max($yn, $yg) + $TRACK_W/2.0 + 0.03}]
    if {$ytop ne "" && $ytop > $yb} { set yb $ytop }
    rect m3 $x1 $ya $x2 $yb
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.5} {set x [expr {$x + 4.0}]} {
        via2 [grid $x] $yg
    }
}

# Highest y of the terminals of row on net (error if it has none).
proc consize::layout::term_top {row net} {
    set ys {}
    foreach t [dict get $row terms] {
        if {[lindex $t 0] eq $net} { lappend ys [lindex $t 2] }
    }
    if {![llength $ys]} { error "layout: the row has no terminal on $net" }
    return [tcl::mathfunc::max {*}$ys]
}

# Metal4 over the spine of net from y1 to y2, wide enough to cover the guard spines one pitch
# either side of it; via3s every 4 um tie it to both.
proc consize::layout::shield_spine {net y1 y2} {
    variable spines; variable SPINE_P
    set x [dict get $spines $net]
    rect m4 [expr {$x - $SPINE_P - 0.25}] $y1 [expr {$x + $SPINE_P + 0.25}] $y2
    for {set y [expr {$y1 + 0.4}]} {$y < $y2 - 0.4} {set y [expr {$y + 4.0}]} {
        foreach xg [list [expr {$x - $SPINE_P}] [expr {$x + $SPINE_P}]] {
            via3 [grid $xg] [grid $y]
        }
    }
}

# ---------------------------------------------------------------- rings

# Tap contacts (ctype, with mcon over them) in the box x1 y1 x2 y2, one contact wide: one
# continuous strip, or for pitch > 0 single contacts centred on the multiples of pitch along
# it, so that every strip and ring drawn with one pitch has its contacts in the same columns.
proc consize::layout::tap_contacts {ctype x1 y1 x2 y2 {pitch 0}} {
    variable MCON
    if {$pitch == 0} {
        rect $ctype $x1 $y1 $x2 $y2
        rect mcon $x1 $y1 $x2 $y2
        return
    }
    set along_x [expr {$x2 - $x1 > $y2 - $y1}]
    lassign [expr {$along_x ? [list $x1 $x2] : [list $y1 $y2]}] lo hi
    set h [expr {$MCON / 2.0}]
    set n 0
    set first [expr {int(ceil(($lo + $h) / $pitch - 1e-9))}]
    for {set k $first} {$k * $pitch + $h <= $hi + 1e-9} {incr k} {
        set u [grid [expr {$k * $pitch}]]
        if {$along_x} {
            set box [list [expr {$u - $h}] $y1 [expr {$u + $h}] $y2]
        } else {
            set box [list $x1 [expr {$u - $h}] $x2 [expr {$u + $h}]]
        }
        rect $ctype {*}$box
        rect mcon {*}$box
        incr n
    }
    if {$n == 0} { error "layout: no tap contact fits between $lo and $hi at a pitch of $pitch um" }
}

# A tap ring on centre lines x1 y1 x2 y2: diffusion dtype, contacts ctype, li and metal1
# (mcon) all round, or on the sides named in which (b t l r) only. The contacts stop short
# of the corners, as in the kit's guard rings; pitch > 0 spaces them (see tap_contacts).
proc consize::layout::tap_ring {x1 y1 x2 y2 dtype ctype {which {b t l r}} {pitch 0}} {
    variable TAP_W; variable MCON; variable RING_INSET
    set h [expr {$TAP_W / 2.0}]
    set hm [expr {$MCON/2.0 + 0.03}]
    set all [dict create b [list $x1 $y1 $x2 $y1] t [list $x1 $y2 $x2 $y2] \
                         l [list $x1 $y1 $x1 $y2] r [list $x2 $y1 $x2 $y2]]
    set sides [lmap k $which {dict get $all $k}]
    foreach s $sides {
        lassign $s a b c d
        rect $dtype [expr {$a-$h}] [expr {$b-$h}] [expr {$c+$h}] [expr {$d+$h}]
        rect li [expr {$a-$h}] [expr {$b-$h}] [expr {$c+$h}] [expr {$d+$h}]
        rect m1 [expr {$a-$hm}] [expr {$b-$hm}] [expr {$c+$hm}] [expr {$d+$hm}]
    }
    foreach s $sides {
        lassign $s a b c d
        set ia [expr {$a == $c ? 0 : $RING_INSET}]; set ib [expr {$b == $d ? 0 : $RING_INSET}]
        tap_contacts $ctype [expr {$a-$h+$ia}] [expr {$b-$h+$ib}] [expr {$c+$h-$ia}] \
            [expr {$d+$h-$ib}] $pitch
    }
}

# Closed p+ tap guard ring (on the substrate net, VSS) on centre lines x1 y1 x2 y2; pitch as
# tap_ring's.
proc consize::layout::ptap_ring {x1 y1 x2 y2 {pitch 0}} {
    tap_ring $x1 $y1 $x2 $y2 psd psc {b t l r} $pitch
}

# N-well over x1 y1 x2 y2 (centre lines of its n+ tap ring), with the ring or the sides
# named in which; pitch as tap_ring's.
proc consize::layout::nwell_ring {x1 y1 x2 y2 {which {b t l r}} {pitch 0}} {
    variable TAP_W; variable NW_ENC_TAP
    set g [expr {$TAP_W/2.0 + $NW_ENC_TAP}]
    rect nwell [expr {$x1-$g}] [expr {$y1-$g}] [expr {$x2+$g}] [expr {$y2+$g}]
    tap_ring $x1 $y1 $x2 $y2 nsd nsc $which $pitch
}

# ---------------------------------------------------------------- MIM strings

# Generator cell of one cap_mim_m3_1 unit of device d.
proc consize::layout::mim_cell {d} {
    set model [dict get $d model]
    if {$model ne "sky130_fd_pr__cap_mim_m3_1"} { error "layout: $model is not cap_mim_m3_1" }
    return [gcell $model [list w [um [dict get $d w]] l [um [dict get $d l]] nx 1 ny 1]]
}

# MIM units in series, in the order of names (each unit's n is the next one's p), placed row
# by row upwards from the bottom-left corner x y (um), cols units a row, gap um between the
# metal3 plates (default: capm.11 less the plate's margin). Unit k's bottom-plate contact is
# joined on metal4 to unit k+1's top plate. With mirror 1 each unit is drawn mirrored (its
# bottom-plate contact on its left) and the string runs right to left, so that the first
# unit's top plate is at the right end.
# Returns {top {x y} bot {x y} box {x1 y1 x2 y2}}: the centre of the first unit's top plate
# (metal4) and of the last unit's bottom-plate contact (metal4).
proc consize::layout::mim_string {sizes names x y cols {gap 0} {mirror 0}} {
    variable CAPM_M3_S; variable CAPM_M3_ENC; variable WIRE4_W
    if {$gap == 0} { set gap [expr {$CAPM_M3_S - $CAPM_M3_ENC}] }
    set units {}
    set k 0
    foreach n $names {
        set d [dev $sizes $n]
        if {$k > 0 && [dict get $prev n] ne [dict get $d p]} {
            error "layout: MIM string breaks between [lindex $names [expr {$k-1}]] and $n"
        }
        set g [mim_cell $d]
        lassign [bbox $g] bx1 by1 bx2 by2
        set r [expr {$k / $cols}]; set c [expr {$k % $cols}]
        if {$mirror} { set c [expr {$cols - 1 - $c}] }
        set left [expr {$x + $c*($bx2-$bx1+$gap)}]
        set oy [grid [expr {$y + $r*($by2-$by1+$gap) - $by1}]]
        count $n
        set inst [format %s_%d $n [dict get [set consize::layout::placed] $n]]
        set w [um [dict get $d w]]
        if {$mirror} {
            set ox [grid [expr {$left + $bx2}]]
            place $g $inst $ox $oy h
            set tx [grid [expr {$ox - $bx1 - $CAPM_M3_ENC - $w/2.0}]]
            set cx [expr {$ox - $bx2 + 0.26}]
            set x1 [expr {$ox - $bx2}]; set x2 [expr {$ox - $bx1}]
        } else {
            set ox [grid [expr {$left - $bx1}]]
            place $g $inst $ox $oy 0
            set tx [grid [expr {$ox + $bx1 + $CAPM_M3_ENC + $w/2.0}]]
            set cx [expr {$ox + $bx2 - 0.26}]
            set x1 [expr {$ox + $bx1}]; set x2 [expr {$ox + $bx2}]
        }
        lappend units [list tx $tx ty $oy cx $cx cy $oy y1 [expr {$oy+$by1}] y2 [expr {$oy+$by2}] \
            x1 $x1 x2 $x2]
        set prev $d
        incr k
    }
    set bb {}
    foreach u $units {
        set bb [bbox_union $bb [list [dict get $u x1] [dict get $u y1] [dict get $u x2] [dict get $u y2]]]
    }
    for {set k 0} {$k < [llength $units] - 1} {incr k} {
        set a [lindex $units $k]; set b [lindex $units [expr {$k+1}]]
        if {[dict get $a cy] == [dict get $b ty]} {
            seg m4 $WIRE4_W [list [dict get $a cx] [dict get $a cy] [dict get $b tx] [dict get $b ty]]
        } else {
            set yg [grid [expr {([dict get $a y2] + [dict get $b y1]) / 2.0}]]
            seg m4 $WIRE4_W [list [dict get $a cx] [dict get $a cy] [dict get $a cx] $yg \
                [dict get $b tx] $yg [dict get $b tx] [dict get $b ty]]
        }
    }
    set f [lindex $units 0]; set e [lindex $units end]
    return [list top [list [dict get $f tx] [dict get $f ty]] \
                 bot [list [dict get $e cx] [dict get $e cy]] box $bb]
}

# A metal4 wire from x1 to x2 at height y with a VSS metal4 line on either side, gap um away
# (one metal4 space by default), from xf (one value, or {below above}) to the last of x2 + 0.2
# and the ties; each line is tied by a via3 to the VSS spines at the x values in ties.
proc consize::layout::flanked_wire4 {x1 x2 y xf ties {gap 0}} {
    variable WIRE4_W; variable M4_S
    if {$gap == 0} { set gap $M4_S }
    set off [expr {$WIRE4_W + $gap}]
    seg m4 $WIRE4_W [list $x1 $y $x2 $y]
    set xend [tcl::mathfunc::max [expr {$x2 + 0.2}] {*}$ties]
    if {[llength $xf] == 1} { set xf [list $xf $xf] }
    foreach s {-1 1} start $xf {
        set yf [grid [expr {$y + $s*$off}]]
        seg m4 $WIRE4_W [list $start $yf $xend $yf]
        foreach xt $ties { via3 $xt $yf }
    }
}

# ---------------------------------------------------------------- ports and output

# Label net as a port on layer at x y (um), in the top cell; a small square of the layer.
proc consize::layout::pin {net layer x y} {
    variable portno
    set h 0.07
    box values [U [expr {$x-$h}]] [U [expr {$y-$h}]] [U [expr {$x+$h}]] [U [expr {$y+$h}]]
    label $net c $layer
    port make [incr portno]
}

# Name an inner net with a label (no port) on its track in chan, at the track's left end, so
# that the extracted netlist carries the name.
proc consize::layout::name_track {net chan} {
    variable tracks
    set t [dict get $tracks $chan $net]
    set x [tcl::mathfunc::min {*}[dict get $t xs]]
    set y [dict get $t y]
    box values [U [expr {$x-0.07}]] [U [expr {$y-0.07}]] [U [expr {$x+0.07}]] [U [expr {$y+0.07}]]
    label $net c metal2
}

# Label net on its track in chan, at the track's left end.
proc consize::layout::port_track {net chan} {
    variable tracks
    set t [dict get $tracks $chan $net]
    pin $net metal2 [tcl::mathfunc::min {*}[dict get $t xs]] [dict get $t y]
}

# Run Magic's full DRC on the top cell; return the number of errors, printing each rule.
# Call it after finish: once a DRC has run, Magic 8.3.629 writes GDS without the generator
# cells' URPM (79/20), and the resistors read back as res_generic_po.
proc consize::layout::drc_count {} {
    variable cell; variable drc_ran
    set drc_ran 1
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        set at [lmap b [lrange $boxes 0 5] {lmap v $b {grid [expr {$v * 0.005}]}}]
        puts stderr "drc: $why: [llength $boxes] at [join $at {; }]"
        incr n [llength $boxes]
    }
    return $n
}

# Write build/gds/<cell>.gds and build/lef/<cell>.lef under root; return the size {w h} in um.
proc consize::layout::finish {{root .}} {
    variable cell; variable drc_ran
    if {$drc_ran} { error "layout: finish must come before drc_count" }
    select top cell
    set b [lmap v [box values] {expr {$v * 0.005}}]
    file mkdir [file join $root build gds] [file join $root build lef]
    gds write [file join $root build gds $cell.gds]
    set lef [file join $root build lef $cell.lef]
    lef write $lef
    set f [open $lef r]; set text [read $f]; close $f
    set f [open $lef w]
    puts -nonewline $f "# generated by cells/$cell/layout.tcl (Magic lef write); do not edit\n$text"
    close $f
    set size [list [grid [expr {[lindex $b 2]-[lindex $b 0]}]] [grid [expr {[lindex $b 3]-[lindex $b 1]}]]]
    puts "layout: $cell [lindex $size 0] x [lindex $size 1] um"
    return $size
}

# ---------------------------------------------------------------- drawn MOS arrays

namespace eval consize::layout {
    variable ARR_SD      0.145  ;# diffusion contact centre to gate edge, and to diffusion end
    variable ARR_CT      0.17   ;# diffusion and poly contact (licon) size
    variable ARR_CT_IN   0.06   ;# diffusion beyond a contact across the strip (licon.5)
    variable ARR_LI_EXT  0.08   ;# li beyond a contact along the column (li.5)
    variable ARR_STRIP_S 0.27   ;# diffusion to diffusion between strips (difftap.3)
    variable ARR_POLY_EXT 0.13  ;# poly beyond the diffusion (poly.8)
    variable ARR_PC_HW   0.165  ;# half the poly pad around a poly contact (licon.8, 0.08)
    variable ARR_PC_OUT  0.32   ;# last diffusion end to the gate contact's centre
}

# Layout of the units of device name: fold blocks of strips, each strip a run of gates on one
# diffusion. A device with series N > 1 is a chain of N units, drawn as m strips stacked in
# each block (one strip per parallel chain) and folded over fold blocks, the chain running
# left to right in block 0 and turning at the ends; a device with series 1 is m gates as
# fingers, strips strips of m/strips fingers. Returns {k nets strips gates cols}: the gates a
# strip, the net of every column of every block ({block {net ...}}), and the strips a block.
proc consize::layout::array_plan {sizes name fold strips swap} {
    set d [dev $sizes $name]
    set n [expr {[dict exists $d series] ? [dict get $d series] : 1}]
    set m [dict get $d m]
    lassign [expr {$swap ? [list [dict get $d s] [dict get $d d]] : [list [dict get $d d] [dict get $d s]]}] a b
    if {$n == 1} {
        if {$fold != 1} { error "layout: $name has no series chain to fold" }
        if {$m % $strips} { error "layout: $name m=$m does not split into $strips strips" }
        set k [expr {$m / $strips}]
        set nets {}
        for {set c 0} {$c <= $k} {incr c} { lappend nets [expr {$c % 2 ? $b : $a}] }
        return [list k $k strips $strips blocks [list $nets] units [list $k]]
    }
    if {$fold < 1 || $fold > $n} { error "layout: $name series=$n cannot fold $fold times" }
    set k [expr {($n + $fold - 1) / $fold}]
    if {($fold - 1) * $k >= $n} { error "layout: $name series=$n leaves an empty block in $fold folds" }
    set chain [list $a]
    for {set i 1} {$i < $n} {incr i} { lappend chain "${name}_n$i" }
    lappend chain $b
    set blocks {}; set units {}
    for {set f 0} {$f < $fold} {incr f} {
        set first [expr {$f * $k}]
        set u [expr {min($k, $n - $first)}]
        set nets [lrepeat [expr {$k + 1}] ""]
        for {set i 0} {$i <= $u} {incr i} {
            set c [expr {$f % 2 ? $k - $i : $i}]
            lset nets $c [lindex $chain [expr {$first + $i}]]
        }
        lappend blocks $nets
        lappend units $u
    }
    return [list k $k strips $m blocks $blocks units $units]
}

# Column pitch and the width of the array (diffusion ends and gate contact) of device d with
# k gates a strip.
proc consize::layout::array_width {d k} {
    variable ARR_SD; variable ARR_PC_OUT; variable ARR_PC_HW
    set p [grid [expr {[um [dict get $d l]] + 2*$ARR_SD}]]
    return [list $p [grid [expr {$k*$p + 2*$ARR_SD + $ARR_PC_OUT + $ARR_PC_HW}]]]
}

# Draw device name as an array (see array_plan) with its left edge at x and its bottom edge
# at ybot. The gates of every strip join on a poly bar above the top strip (below the bottom
# one with -flip 1), contacted past the right end. Options: -fold N (blocks), -strips N (for
# series 1), -swap 1 (d and s exchanged: s towards the bar), -chains C (of a series device,
# only C of its m parallel chains, for a device drawn as several arrays), -inner 1 (with
# -fold 1, the chain's inner nets get terminals too, away from the bar, so that the arrays
# of one device can be joined), -dry 1.
# Terminals: the gate at the bar's contact, pointing out of the bar side; d columns (the
# chain's start) point towards the bar side and s columns away from it.
# Returns {terms {...} box {x1 y1 x2 y2} w W}.
proc consize::layout::mos_array {sizes name x ybot args} {
    variable ARR_SD; variable ARR_CT; variable ARR_CT_IN; variable ARR_LI_EXT
    variable ARR_STRIP_S; variable ARR_POLY_EXT; variable ARR_PC_HW; variable ARR_PC_OUT
    variable G2PC_P; variable G2PC_N; variable STUB_W; variable MCON
    set o [dict merge {-flip 0 -fold 1 -strips 1 -swap 0 -dry 0 -chains 0 -inner 0} $args]
    set d [dev $sizes $name]
    set model [dict get $d model]
    if {![is_mos $model]} { error "layout: $name ($model) is not a MOS device" }
    set pfet [expr {$model eq "sky130_fd_pr__pfet_01v8"}]
    set w [um [dict get $d wf]]; set l [um [dict get $d l]]
    set plan [array_plan $sizes $name [dict get $o -fold] [dict get $o -strips] [dict get $o -swap]]
    set k [dict get $plan k]; set ns [dict get $plan strips]
    set copies [dict get $d m]
    set inner [dict get $o -inner]
    if {[dict get $o -chains] > 0} {
        if {![dict exists $d series] || [dict get $d series] < 2} { error "layout: $name has no chains to split" }
        set ns [dict get $o -chains]
        set copies $ns
    }
    if {$inner && [llength [dict get $plan blocks]] != 1} { error "layout: -inner needs $name unfolded" }
    set blocks [dict get $plan blocks]; set units [dict get $plan units]
    set nb [llength $blocks]
    lassign [array_width $d $k] p width
    set flip [dict get $o -flip]; set dry [dict get $o -dry]
    set g2pc [expr {$pfet ? $G2PC_P : $G2PC_N}]
    set diff [expr {$pfet ? "pdiff" : "ndiff"}]
    set dc [expr {$pfet ? "pdiffc" : "ndiffc"}]
    set pc polycont

    # local frame: y up from the array's bottom edge, the bar on top; flip mirrors it
    set sp [expr {$w + $ARR_STRIP_S}]
    set nstrips [expr {$nb * $ns}]
    set y_low [expr {$ARR_POLY_EXT}]
    set y_top [expr {$y_low + ($nstrips - 1)*$sp + $w}]
    set pcy [expr {$y_top + $g2pc}]
    set height [grid [expr {$pcy + $ARR_PC_HW}]]
    set Y [list apply {{ybot height flip y} {
        expr {$flip ? $ybot + $height - $y : $ybot + $y}
    }} $ybot $height $flip]
    set R [list apply {{Y layer x1 y1 x2 y2} {
        consize::layout::rect $layer $x1 [{*}$Y $y1] $x2 [{*}$Y $y2]
    }} $Y]
    set xc0 [expr {$x + $ARR_SD}]
    set cx {}
    for {set c 0} {$c <= $k} {incr c} { lappend cx [grid [expr {$xc0 + $c*$p}]] }

    # strip s (0 at the bar) of block b: bottom and top of its diffusion
    set strip_y [list apply {{y_top sp w s} {
        set t [expr {$y_top - $s*$sp}]
        list [expr {$t - $w}] $t
    }} $y_top $sp $w]

    set terms {}
    set hc [expr {$ARR_CT/2.0}]
    for {set b 0} {$b < $nb} {incr b} {
        set nets [lindex $blocks $b]
        set used [lsearch -all -not -exact $nets ""]
        set c1 [lindex $used 0]; set c2 [lindex $used end]
        lassign [{*}$strip_y [expr {$b*$ns}]] -> top_b
        lassign [{*}$strip_y [expr {$b*$ns + $ns - 1}]] bot_b
        for {set s 0} {$s < $ns} {incr s} {
            lassign [{*}$strip_y [expr {$b*$ns + $s}]] y1 y2
            if {!$dry} {
                {*}$R $diff [expr {[lindex $cx $c1] - $ARR_SD}] $y1 [expr {[lindex $cx $c2] + $ARR_SD}] $y2
                foreach c $used {
                    set xc [lindex $cx $c]
                    {*}$R $dc [expr {$xc-$hc}] [expr {$y1+$ARR_CT_IN}] [expr {$xc+$hc}] [expr {$y2-$ARR_CT_IN}]
                }
            }
        }
        # columns: li down the block, and on into the next block where the chain turns
        foreach c $used {
            set xc [lindex $cx $c]
            set net [lindex $nets $c]
            set lo [expr {$bot_b + $ARR_CT_IN - $ARR_LI_EXT}]
            set hi [expr {$top_b - $ARR_CT_IN + $ARR_LI_EXT}]
            if {$b + 1 < $nb && [lindex $blocks [expr {$b+1}] $c] eq $net} {
                lassign [{*}$strip_y [expr {($b+1)*$ns + $ns - 1}]] bot_n
                set lo [expr {$bot_n + $ARR_CT_IN - $ARR_LI_EXT}]
            }
            if {!$dry} { {*}$R li [expr {$xc-$hc}] $lo [expr {$xc+$hc}] $hi }
            if {!$inner && [string match "${name}_n*" $net]} continue
            # a terminal: d side columns (the chain's start, even fingers) at the top strip
            set d_side [expr {$net eq [lindex $blocks 0 0]}]
            if {$d_side && $b != 0} continue
            if {!$d_side && $b != $nb - 1} continue
            set ys [expr {$d_side ? [lindex [{*}$strip_y 0] 1] : [lindex [{*}$strip_y [expr {$nstrips-1}]] 0]}]
            set ya [expr {$d_side ? $ys - $w + $ARR_CT_IN : $ys + $ARR_CT_IN}]
            set yb [expr {$d_side ? $ys - $ARR_CT_IN : $ys + $w - $ARR_CT_IN}]
            if {!$dry} {
                {*}$R mcon [expr {$xc-$hc}] $ya [expr {$xc+$hc}] $yb
                {*}$R m1 [expr {$xc-$STUB_W/2.0}] [expr {$ya-0.06}] [expr {$xc+$STUB_W/2.0}] [expr {$yb+0.06}]
            }
            set dir [expr {($d_side ? 1 : -1) * ($flip ? -1 : 1)}]
            set ym [expr {$d_side ? $yb : $ya}]
            lappend terms [list $net $xc [{*}$Y $ym] $dir sd]
        }
    }

    # gates: poly over each gate position down to the lowest strip that has it, the bar, and
    # the bar's contact past the right end
    for {set j 0} {$j < $k} {incr j} {
        set low ""
        for {set b 0} {$b < $nb} {incr b} {
            set nets [lindex $blocks $b]
            if {[lindex $nets $j] ne "" && [lindex $nets [expr {$j+1}]] ne ""} {
                set low [lindex [{*}$strip_y [expr {$b*$ns + $ns - 1}]] 0]
            }
        }
        set gx1 [expr {[lindex $cx $j] + $ARR_SD}]
        if {!$dry} { {*}$R poly $gx1 [expr {$low - $ARR_POLY_EXT}] [expr {$gx1 + $l}] [expr {$pcy + $ARR_PC_HW}] }
    }
    set gx [grid [expr {[lindex $cx end] + $ARR_SD + $ARR_PC_OUT}]]
    if {!$dry} {
        {*}$R poly [expr {[lindex $cx 0] + $ARR_SD}] [expr {$pcy - $ARR_PC_HW}] [expr {$gx + $ARR_PC_HW}] [expr {$pcy + $ARR_PC_HW}]
        {*}$R $pc [expr {$gx-$hc}] [expr {$pcy-$hc}] [expr {$gx+$hc}] [expr {$pcy+$hc}]
        {*}$R li [expr {$gx-$hc-0.08}] [expr {$pcy-$hc}] [expr {$gx+$hc+0.08}] [expr {$pcy+$hc}]
        {*}$R mcon [expr {$gx-$hc}] [expr {$pcy-$hc}] [expr {$gx+$hc}] [expr {$pcy+$hc}]
        {*}$R m1 [expr {$gx-$STUB_W/2.0}] [expr {$pcy-$hc-0.06}] [expr {$gx+$STUB_W/2.0}] [expr {$pcy+$hc+0.06}]
        for {set i 0} {$i < $copies} {incr i} { count $name }
    }
    lappend terms [list [dict get $d g] $gx [{*}$Y $pcy] [expr {$flip ? -1 : 1}] g]
    set box [list $x $ybot [grid [expr {$x + $width}]] [grid [expr {$ybot + $height}]]]
    return [list terms $terms box $box w $w]
}

# Fold options of device name for mos_array: {-fold F} for every fold of a series chain that
# leaves no block empty, {-strips S} for every equal split of the fingers of series 1.
proc consize::layout::array_options {sizes name} {
    set d [dev $sizes $name]
    set n [expr {[dict exists $d series] ? [dict get $d series] : 1}]
    set m [dict get $d m]
    set out {}
    if {$n == 1} {
        for {set s 1} {$s <= $m} {incr s} { if {$m % $s == 0} { lappend out [list -strips $s] } }
    } else {
        for {set f 1} {$f <= $n} {incr f} {
            if {($f - 1) * (($n + $f - 1) / $f) < $n} { lappend out [list -fold $f] }
        }
    }
    return $out
}

# Specs {name option ...} of a band of arrays side by side (gap um apart), each given the fold
# (see array_options) that makes the band lowest within width um, then narrowest. Fails when
# no choice fits.
proc consize::layout::fit_band {sizes specs width {gap 0.6}} {
    set choices {}
    foreach spec $specs {
        set name [lindex $spec 0]
        set opts {}
        foreach o [array_options $sizes $name] {
            set r [mos_array $sizes $name 0 0 {*}[lrange $spec 1 end] {*}$o -dry 1]
            lappend opts [list $o [right $r] [top $r]]
        }
        lappend choices $opts
    }
    set best ""
    set pick [lrepeat [llength $specs] 0]
    while 1 {
        set w [expr {-$gap}]; set h 0
        foreach opts $choices i $pick {
            lassign [lindex $opts $i] o ow oh
            set w [expr {$w + $ow + $gap}]
            set h [expr {max($h, $oh)}]
        }
        if {$w <= $width + 1e-9 && ($best eq "" || $h < [lindex $best 1] - 1e-9 ||
                (abs($h - [lindex $best 1]) < 1e-9 && $w < [lindex $best 2]))} {
            set best [list $pick $h $w]
        }
        # next choice, counting through the options of every spec
        set k 0
        while {$k < [llength $pick]} {
            lset pick $k [expr {[lindex $pick $k] + 1}]
            if {[lindex $pick $k] < [llength [lindex $choices $k]]} break
            lset pick $k 0
            incr k
        }
        if {$k == [llength $pick]} break
    }
    if {$best eq ""} {
        error "layout: the arrays [lmap s $specs {lindex $s 0}] do not fit side by side in $width um"
    }
    return [lmap spec $specs opts $choices i [lindex $best 0] {
        concat $spec [lindex $opts $i 0]
    }]
}
