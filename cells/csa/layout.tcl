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

    # the sinks common-centroid over two rows, ABBA above BAAB, a dummy at each row end
    lassign [cc_rows m3 m4 [dict get $S devices m3 m] 2 dummy:VSS] sinks_a sinks_b

    # sink degeneration
    set rs [res_row_up $S {r3 r4} 0 0 1]

    # first nfet band: sinks and the feedback mirror, IN on the top track of cB
    set y  [channel cB [expr {[top $rs] + $G}] {s3 s4 f2 fd VSS IN}]
    set n1 [mos_band $S [list $sinks_a {mfd mfc}] 0 [expr {$y + $G}] -gap 0.8]
    set y  [channel cC [expr {[top $n1] + $G}] {VBN VCN fd}]
    strap $rs cB; strap $n1 cB; strap $n1 cC
    # the sinks stay under their first row; the cascode moves right until the band's stubs
    # into cC clear those of n1
    set n2_groups [list $sinks_b [lrepeat [dict get $S devices m6 m] m6]]
    for {set gap 0.0} {$gap <= 8.0} {set gap [expr {$gap + 0.05}]} {
        set n2 [mos_band $S $n2_groups 0 [expr {$y + $G}] -flip 1 -gap $gap -dry 1]
        if {[strap_fits $n2 cC]} break
    }
    set n2 [mos_band $S $n2_groups 0 [expr {$y + $G}] -flip 1 -gap $gap]
    set y  [channel cD [expr {[top $n2] + $G}] {s4 s3 f2 OUT VDD a8 ft fd VSS IN}]
    strap $n2 cC; strap $n2 cD

    # load, its cascode and the feedback stage, in the VDD well; the feedback pair ABBA with a
    # dummy at each end; the row starts where its stubs down into cD clear those from n2
    set pair [lindex [cc_rows mfa mfb [dict get $S devices mfa m] 1 dummy:VDD] 0]
    set p2_groups [list [lrepeat [dict get $S devices m8 m] m8] [lrepeat [dict get $S devices m10 m] m10] {mft} $pair]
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

    # Cf and Cinj above the input device, over no other wiring. The Cf string is mirrored so
    # that its IN plate (cf1) and the IN plate of Cinj (ci3's bottom) both sit at the right
    # end, next to the spines. OUT leaves cf4 at the left end and runs above the string
    # between two VSS lines: unscreened, its coupling to the inner plates raised Cf by about
    # 6% (gain 78.5 mV/fC at ff_hot).
    set cf_names [dict keys [dict filter [dict get $S devices] script {name dev} {expr {[dict get $dev role] eq "cf"}}]]
    set ci_names [dict keys [dict filter [dict get $S devices] script {name dev} {expr {[dict get $dev role] eq "cinj"}}]]
    set cf [mim_string $S $cf_names 0 [expr {$well_top + 1.0}] [llength $cf_names] 0 1]
    set ci [mim_string $S $ci_names 0 [expr {[top $cf] + 3.77}] [llength $ci_names]]
    lassign [dict get $cf top] cf_x cf_y
    lassign [dict get $cf bot] out_x out_y
    lassign [dict get $ci top] inj_x inj_y
    lassign [dict get $ci bot] cin_x cin_y
    # the OUT wire's lower VSS line the wide-metal space above the plates (0.395 um inside
    # the units' boxes)
    set flank [expr {$::consize::layout::WIRE4_W + $::consize::layout::M4_S}]
    set out_gap 0.9
    set out_flank [expr {$::consize::layout::WIRE4_W + $out_gap}]
    set out_rise [expr {[top $cf] - 0.395 + $::consize::layout::M4_S_WIDE + $::consize::layout::WIRE4_W / 2.0 + $out_flank}]

    # spines: IN between two VSS spines, then OUT and the inner nets
    set xs [expr {max($well_right, [right $cf], [right $ci], [right $rs]) + 0.6}]
    set x_vss [::consize::layout::grid [expr {$xs + $::consize::layout::SPINE_W / 2.0}]]
    set x_in  [::consize::layout::grid [expr {$x_vss + $::consize::layout::SPINE_P}]]
    set x_vss2 [::consize::layout::grid [expr {$x_in + $::consize::layout::SPINE_P}]]
    set vss_ys [list [expr {$cf_y - $flank}] [expr {$cf_y + $flank}] \
        [expr {$out_rise - $out_flank}] [expr {$out_rise + $out_flank}] \
        [expr {$cin_y - $flank}] [expr {$cin_y + $flank}]]
    set xe [spines {VSS IN VSS OUT s3 s4 f2 fd} $xs \
        [dict create IN [list $cf_y $cin_y] OUT [list $out_rise] VSS $vss_ys]]

    # IN from the plates to its spine, flanked by VSS metal4; the flanks start the wide-metal
    # space clear of cf1's plate (0.395 um inside its box) and one metal4 space clear of ci3's
    # bottom-plate contact (0.24 um right of its centre)
    flanked_wire4 $cf_x $x_in $cf_y [expr {[right $cf] - 0.395 + $::consize::layout::M4_S_WIDE + 0.2}] \
        [list $x_vss $x_vss2]
    flanked_wire4 $cin_x $x_in $cin_y [expr {$cin_x + 0.24 + $::consize::layout::M4_S + 0.2}] \
        [list $x_vss $x_vss2]
    drop4 IN $cf_y; drop4 IN $cin_y
    set x_out [dict get $::consize::layout::spines OUT]
    seg m4 0.4 [list $out_x $out_y $out_x $out_rise]
    flanked_wire4 $out_x $x_out $out_rise [list [expr {$out_x + $out_flank}] [expr {$out_x - $out_flank}]] \
        [list $x_vss $x_vss2] $out_gap
    drop4 OUT $out_rise

    # substrate ring
    set ring_right [expr {$xe + 0.3}]
    set ring_top [expr {[top $ci] + 0.6}]
    ptap_ring -1.0 -0.7 $ring_right $ring_top
    to_ring cB VSS -1.0; to_ring cD VSS -1.0; to_ring cE VSS -1.0
    draw_tracks

    # IN shield: VSS metal3 over its tracks and their stubs up to the row above, joined to the
    # first VSS spine; VSS metal4 over its spine up to the Cf string
    shield_track cB IN VSS $x_vss [term_top $n1 IN]
    shield_track cD IN VSS $x_vss [term_top $p2 IN]
    shield_track cE IN VSS $x_vss [term_top $p1 IN]
    shield_spine IN [expr {[track_y cB IN] - 0.5}] [expr {[bottom $cf] - 0.3}]

    # ports
    port_track VBN cC; port_track VCN cC; port_track VBP cE; port_track VCP cE
    port_track VFB cE
    port_track VBL cE; port_track IN cE; port_track OUT cE
    name_track s3 cB; name_track s4 cB; name_track f2 cB; name_track a8 cD
    name_track ft cD; name_track fd cC
    pin INJ metal4 $inj_x $inj_y
    pin VDD metal1 -0.45 [expr {($well_bottom + $well_top) / 2.0}]
    pin VSS metal1 -1.0 [expr {$ring_top / 2.0}]

    check_counts $S
    finish
    puts "drc errors (Magic, full): [drc_count]"
}
