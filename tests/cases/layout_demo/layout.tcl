# Layout of layout_demo from its sizes.tcl (run from the project's root; see lib/consize/layout.tcl).
# Bottom to top: degeneration resistors, folding sinks, cascodes, the PMOS pair in its n-well;
# Cf and Cinj strings over the devices; spines on the right; a p+ guard ring round it all.
source [file join [pwd] lib consize layout.tcl]
namespace path ::consize::layout

main {
    set S [read_sizes tests/cases/layout_demo/sizes.tcl]
    begin [dict get $S cell]
    set G 0.2                                 ;# row to channel

    # resistors, their pads strapped into c0 (R3 up, R4 down)
    set r3 [res_row_up $S {R3} 0 0 1]
    set y [channel c0 [expr {[top $r3] + $G}] {s3 VSS s4}]
    set r4 [res_row_up $S {R4} 0 [expr {$y + $G}] -1]
    strap $r3 c0; strap $r4 c0

    # folding sinks: two rows facing the VBN channel
    set y [channel c1 [expr {[top $r4] + $G}] {s3 s4 f1 f2}]
    set s1 [mos_row_up $S {M3 M4 M4 M3} 0 [expr {$y + $G}]]
    set y [channel c2 [expr {[top $s1] + $G}] {VBN}]
    set s2 [mos_row_up $S {M4 M3 M3 M4} 0 [expr {$y + $G}] -flip 1]
    strap $s1 c1; strap $s1 c2; strap $s2 c2

    # cascodes
    set y [channel c3 [expr {[top $s2] + $G}] {s3 s4 f1 f2 c1 OUT}]
    set cs [mos_row_up $S {M5 M6 M6 M5} 0 [expr {$y + $G}] -pitch [row_pitch $S {M3}]]
    set y [channel c4 [expr {[top $cs] + $G}] {VCN}]
    strap $s2 c3; strap $cs c3; strap $cs c4

    # PMOS pair, common centroid with dummies, in an n-well with its VDD ring; the S/D tracks
    # run over the diffusion
    lassign [cc_rows M1 M2 8 2 MD1] pa pb
    set nwy1 [expr {$y + 0.35}]
    set p1 [mos_row_up $S $pa 0 [expr {$nwy1 + 0.2}]]
    channel_over c5 $p1 {f1 f2 VDD}
    set y [channel c6 [expr {[top $p1] + $G}] {VREF IN}]
    set y [channel c7 [expr {$y + 0.3}] {IN VREF}]
    set p2 [mos_row_up $S $pb 0 [expr {$y + $G}] -flip 1]
    channel_over c8 $p2 {f1 f2 VDD}
    strap_over $p1 c5; strap $p1 c6; strap $p2 c7; strap_over $p2 c8
    set nwx2 [expr {[right $p1] + 0.35}]
    set nwy2 [expr {[top $p2] + 0.2}]
    nwell_ring -0.25 $nwy1 $nwx2 $nwy2
    to_ring c5 VDD $nwx2; to_ring c8 VDD $nwx2

    # Cf (2 x 2) and Cinj (2 + 1) over the devices, Cinj above; the first top plates (IN)
    # leave downwards, the last bottom contacts (OUT, INJ) to the right
    set cf [mim_string $S {CF1 CF2 CF3 CF4} 0 [expr {$nwy2 - 18.4}] 2]
    set ci [mim_string $S {CI1 CI2 CI3} 0 [expr {[top $cf] + 1.14}] 2]
    set xs [expr {max([right $cf], [right $ci]) + 1.34}]
    lassign [dict get $cf top] fx fy; set fy2 [expr {[bottom $cf] - 0.5}]
    lassign [dict get $ci top] ix iy; set iy2 [expr {[bottom $ci] - 0.57}]
    lassign [dict get $cf bot] ox oy
    lassign [dict get $ci bot] jx jy

    # spines on the right, then the metal4 that comes down onto them
    set xe [spines {s3 s4 f1 f2 VREF IN OUT} $xs [dict create IN [list $fy2 $iy2] OUT [list $oy]]]
    set sp [set ::consize::layout::spines]
    seg m4 0.4 [list $fx $fy $fx $fy2 [dict get $sp IN] $fy2]
    seg m4 0.4 [list $ix $iy $ix $iy2 [dict get $sp IN] $iy2]
    seg m4 0.4 [list $ox $oy [dict get $sp OUT] $oy]
    seg m4 0.4 [list $jx $jy [expr {$xe - 0.3}] $jy]
    drop4 IN $fy2; drop4 IN $iy2; drop4 OUT $oy

    # guard ring (VSS) round everything
    set gx2 [expr {$xe + 0.6}]
    set gy2 [expr {max($nwy2 + 0.55, [top $ci] + 0.6)}]
    ptap_ring -0.75 -0.7 $gx2 $gy2
    to_ring c0 VSS -0.75
    draw_tracks

    # ports
    port_track VBN c2; port_track VCN c4; port_track VREF c6; port_track IN c6
    port_track OUT c3; port_track VDD c5
    pin INJ metal4 [expr {$xe - 0.4}] $jy
    pin VSS metal1 -0.75 [expr {$gy2 / 2.0}]
    dict for {c t} $::consize::layout::tracks { puts "TRK $c [dict map {n v} $t {dict get $v y}]" }
    foreach r {r3 r4 s1 s2 cs p1 p2 cf ci} { puts "BOX $r [dict get [set $r] box]" }
    check_counts $S
    finish
    puts "drc errors (Magic, full): [drc_count]"
}
