# ---------------------------------------------------------------------------
# layout.tcl    csa layout from its sizes, Magic batch script
# ---------------------------------------------------------------------------

source [file join [pwd] lib consize netlist.tcl]
source [file join [pwd] lib consize layout.tcl]
namespace path ::consize::layout

main {
    set S [read_sizes cells/csa/sizes.tcl]
    begin [dict get $S cell]
    set G 0.2

    # the sinks common-centroid over two rows: ABBA above BAAB
    lassign [cc_rows m3 m4 [dict get $S devices m3 m] 2] sinks_a sinks_b

    # sink degeneration
    set rs [res_row_up $S {r3 r4} 0 0 1]

    # folding sinks, cascode, feedback sink and its diode
    set y  [channel cB [expr {[top $rs] + $G}] {VSS s3 f2 s4 fd}]
    set n1 [mos_band $S [list $sinks_a {mfd}] 0 [expr {$y + $G}] -gap 0.8]
    set y  [channel cC [expr {[top $n1] + $G}] {VBN VCN fd}]
    strap $rs cB; strap $n1 cB; strap $n1 cC
    # the sinks stay under their first row; the groups after them move right until the
    # band's stubs into cC clear those of n1
    set n2_groups [list $sinks_b [lrepeat [dict get $S devices m6 m] m6] {mfc}]
    for {set gap 0.0} {$gap <= 8.0} {set gap [expr {$gap + 0.05}]} {
        set n2 [mos_band $S $n2_groups 0 [expr {$y + $G}] -flip 1 -gap $gap -dry 1]
        if {[strap_fits $n2 cC]} break
    }
    set n2 [mos_band $S $n2_groups 0 [expr {$y + $G}] -flip 1 -gap $gap]
    set cd_bottom [expr {[top $n2] + $G}]
    set y  [channel cD $cd_bottom {s4 s3 f2 OUT VSS IN VDD a8 ft fd}]
    strap $n2 cC; strap $n2 cD

    # load, its cascode and the feedback stage, in the VDD well; the row starts where its
    # stubs down into cD clear those coming up from n2
    set p2_groups [list [lrepeat [dict get $S devices m8 m] m8] [lrepeat [dict get $S devices m10 m] m10] {mft} {mfa mfb}]
    set p2_x [band_offset $S $p2_groups 0 8 [expr {$y + $G}] cD]
    set p2 [mos_band $S $p2_groups $p2_x [expr {$y + $G}]]
    set y  [channel cE [expr {[top $p2] + $G}] {OUT VBP VCP VFB VBL VSS IN}]

    # input device: one row of units with a dummy at each end
    set p1 [mos_row_up $S [list dummy:VDD {*}[lrepeat [dict get $S devices m1 m] m1] dummy:VDD] 0 [expr {$y + $G}] -flip 1]
    channel_over cP $p1 {f2 VDD}
    strap $p2 cD; strap $p2 cE; strap $p1 cE; strap_over $p1 cP

    # VDD well taps on both sides and above
    set well_bottom [expr {[track_y cD VDD] - 0.45}]
    set well_top [expr {[top $p1] + 0.2}]
    set well_right [expr {max([right $p1], [right $p2]) + 0.35}]
    nwell_ring -0.45 $well_bottom $well_right $well_top {l r t}
    to_ring cD VDD -0.45; to_ring cP VDD -0.45

    # Cf and Cinj above the input device, over no other wiring
    # IN leaves Cf upwards, between the two strings, so that it passes under no plate of Cf.
    set cf_names [dict keys [dict filter [dict get $S devices] script {name dev} {expr {[dict get $dev role] eq "cf"}}]]
    set ci_names [dict keys [dict filter [dict get $S devices] script {name dev} {expr {[dict get $dev role] eq "cinj"}}]]
    set cf [mim_string $S $cf_names 0 [expr {$well_top + 1.0}] [llength $cf_names]]
    set ci [mim_string $S $ci_names 0 [expr {[top $cf] + 1.8}] [llength $ci_names]]
    lassign [dict get $cf top] cf_x cf_y
    lassign [dict get $cf bot] out_x out_y
    lassign [dict get $ci top] inj_x inj_y
    lassign [dict get $ci bot] cin_x cin_y
    set cf_rise [expr {[top $cf] + 0.9}]

    # spines: OUT innermost, IN between two VSS spines at the outer edge
    set xs [expr {max($well_right, [right $cf], [right $ci], [right $rs]) + 0.6}]
    set xe [spines {OUT s3 s4 f2 fd VSS IN VSS} $xs \
        [dict create IN [list $cf_rise $cin_y] OUT [list $out_y] VSS [list $cin_y]]]
    set sp [set ::consize::layout::spines]
    seg m4 0.4 [list $cf_x $cf_y $cf_x $cf_rise [dict get $sp IN] $cf_rise]
    seg m4 0.4 [list $cin_x $cin_y [dict get $sp IN] $cin_y]
    seg m4 0.4 [list $out_x $out_y [dict get $sp OUT] $out_y]
    drop4 IN $cf_rise; drop4 IN $cin_y; drop4 OUT $out_y

    # substrate ring
    set ring_right [expr {$xe + 0.3}]
    set ring_top [expr {[top $ci] + 0.6}]
    ptap_ring -1.0 -0.7 $ring_right $ring_top
    to_ring cB VSS -1.0; to_ring cD VSS -1.0; to_ring cE VSS -1.0
    draw_tracks

    # IN shield: VSS metal3 over its tracks, VSS metal4 over its spine below the drops
    shield_track cD IN VSS [expr {$xs - 0.3}]
    shield_track cE IN VSS [expr {$xs - 0.3}]
    shield_spine IN [expr {[track_y cD IN] - 0.5}] [expr {$cf_rise - 0.55}]

    # ports
    port_track VBN cC; port_track VCN cC; port_track VBP cE; port_track VCP cE
    port_track VFB cE
    port_track VBL cE; port_track IN cE; port_track OUT cE
    name_track s3 cB; name_track s4 cB; name_track f2 cB; name_track a8 cD
    name_track ft cD; name_track fd cC
    seg m4 0.4 [list $inj_x $inj_y $inj_x [expr {$inj_y - 1.6}]]
    pin INJ metal4 $inj_x [expr {$inj_y - 1.5}]
    pin VDD metal1 -0.45 [expr {($well_bottom + $well_top) / 2.0}]
    pin VSS metal1 -1.0 [expr {$ring_top / 2.0}]

    check_counts $S
    finish
    puts "drc errors (Magic, full): [drc_count]"
}
