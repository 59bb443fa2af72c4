# ---------------------------------------------------------------------------
# netlist.tcl    shaper and shaper_bias subcircuits from a sizes dict
# ---------------------------------------------------------------------------

namespace eval shapercut {
    variable kit {
        nfet sky130_fd_pr__nfet_01v8
        pfet sky130_fd_pr__pfet_01v8
    }
}

# Return one device line, or a series chain when series > 1: every
# element is the same unit (W, L, nf = 1) repeated with m.
proc shapercut::device {name type drain gate source bulk sizes} {
    variable kit
    set w      [dict get $sizes w]
    set l      [dict get $sizes l]
    set m      [dict get $sizes m]
    set series [expr {[dict exists $sizes series] ? [dict get $sizes series] : 1}]
    set area   [format %.4g [expr {$w * 0.29}]]
    set perim  [format %.4g [expr {2 * ($w + 0.29)}]]
    set lines {}
    set top $drain
    for {set k 1} {$k <= $series} {incr k} {
        set bottom [expr {$k == $series ? $source : "${name}_s$k"}]
        set label  [expr {$series == 1 ? $name : "${name}_$k"}]
        lappend lines [format "X%-8s %-8s %-8s %-8s %-4s %s W=%s L=%s nf=1 ad=%s as=%s pd=%s ps=%s m=%s" \
            $label $top $gate $bottom $bulk [dict get $kit $type] $w $l $area $area $perim $perim $m]
        set top $bottom
    }
    join $lines \n
}

# Return a MIM capacitor of m units, or nothing for m = 0.
proc shapercut::mim {name plus minus sizes} {
    if {[dict get $sizes m] == 0} { return "" }
    format "X%-8s %-8s %-8s sky130_fd_pr__cap_mim_m3_1 W=%s L=%s m=%s" \
        $name $plus $minus [dict get $sizes w] [dict get $sizes l] [dict get $sizes m]
}

# Return a res_xhigh_po_0p35 chain of series units.
proc shapercut::resistor {name plus minus bulk sizes} {
    set series [dict get $sizes series]
    set lines {}
    set top $plus
    for {set k 1} {$k <= $series} {incr k} {
        set bottom [expr {$k == $series ? $minus : "${name}_n$k"}]
        lappend lines [format "X%-8s %-8s %-8s %-4s sky130_fd_pr__res_xhigh_po_0p35 L=%s mult=1 m=1" \
            ${name}_$k $top $bottom $bulk [dict get $sizes l]]
        set top $bottom
    }
    join $lines \n
}

# Return the shaper and shaper_bias subcircuits for the sizes dict.
# SHAPER_MISMATCH_ONLY (shaper or shaper_bias) turns the kit's mismatch
# off inside the other cell, to split the baseline spread between them.
proc shapercut::netlist {sizes} {
    set only [expr {[info exists ::env(SHAPER_MISMATCH_ONLY)] ? $::env(SHAPER_MISMATCH_ONLY) : ""}]
    set quiet ".param mismatch_factor=0"
    set lines {}
    lappend lines "* ---------------------------------------------------------------------------"
    lappend lines "* shaper.spice    shaper and shaper_bias from the sizes dict"
    lappend lines "* ---------------------------------------------------------------------------"
    lappend lines ".subckt shaper IN OUT VBS VGN VTN VSP VCN VCP VDD VSS"
    if {$only eq "shaper_bias"} { lappend lines $quiet }
    lappend lines "* gain stage"
    lappend lines [device M1  pfet a1  sum VDD VDD [dict get $sizes M1]]
    lappend lines [device M2  pfet OUT VCP a1  VDD [dict get $sizes M2]]
    lappend lines [device M3  nfet OUT VCN a3  VSS [dict get $sizes M3]]
    lappend lines [device M4  nfet a3  VGN VSS VSS [dict get $sizes M4]]
    lappend lines "* feedback and coupling"
    lappend lines [mim CC  IN  sum [dict get $sizes CC]]
    lappend lines [mim CFS OUT sum [dict get $sizes CFS]]
    lappend lines [mim CL  OUT VSS [dict get $sizes CL]]
    lappend lines "* transconductor across Cfs"
    lappend lines [device MT1  nfet VDD OUT ts  VSS [dict get $sizes MT]]
    lappend lines [device MT2  nfet sum VBS ts  VSS [dict get $sizes MT]]
    lappend lines [device MTT  nfet ts  VTN VSS VSS [dict get $sizes MTT]]
    lappend lines [device MTS  pfet sum VSP VDD VDD [dict get $sizes MTS]]
    lappend lines ".ends shaper"
    lappend lines ""
    lappend lines ".subckt shaper_bias VGN VTN VSP VCN VCP VDD VSS"
    if {$only eq "shaper"} { lappend lines $quiet }
    lappend lines "* PTAT core"
    lappend lines [device MB1 nfet VBN VBN VSS VSS [dict get $sizes MB1]]
    lappend lines [device MB2 nfet VBP VBN r2  VSS [dict get $sizes MB2]]
    lappend lines [resistor RB r2 VSS VSS [dict get $sizes RB]]
    lappend lines [device MB3 pfet VBN VBP VDD VDD [dict get $sizes MB3]]
    lappend lines [device MB4 pfet VBP VBP VDD VDD [dict get $sizes MB3]]
    lappend lines "* cascode gates"
    lappend lines [device MB5 pfet VCN VBP VDD VDD [dict get $sizes MB3]]
    lappend lines [device MB6 nfet VCN VCN VSS VSS [dict get $sizes MB6]]
    lappend lines [device MB7 nfet VCP VRN VSS VSS [dict get $sizes FCP]]
    lappend lines [device MB8 pfet VCP VCP VDD VDD [dict get $sizes MB8]]
    lappend lines "* long-channel current-source lines"
    lappend lines [device MB9  pfet VGN VBP VDD VDD [dict get $sizes FGN]]
    lappend lines [device MB10 nfet VGN VGN VSS VSS [dict get $sizes DGN]]
    lappend lines [device MB11 pfet VTN VBP VDD VDD [dict get $sizes FTN]]
    lappend lines [device MB12 nfet VTN VTN VSS VSS [dict get $sizes DTN]]
    lappend lines [device MB13 nfet VSP VRN VSS VSS [dict get $sizes FSP]]
    lappend lines [device MB15 pfet VRN VBP VDD VDD [dict get $sizes FRN]]
    lappend lines [device MB16 nfet VRN VRN VSS VSS [dict get $sizes DRN]]
    lappend lines [device MB14 pfet VSP VSP VDD VDD [dict get $sizes DSP]]
    lappend lines "* bias line decoupling"
    lappend lines [device MD1  nfet VSS VBN VSS VSS [dict get $sizes MDN]]
    lappend lines [device MD2  pfet VDD VBP VDD VDD [dict get $sizes MDP]]
    lappend lines [device MD6  nfet VSS VRN VSS VSS [dict get $sizes MDN]]
    lappend lines [device MD3  nfet VSS VGN VSS VSS [dict get $sizes MDN]]
    lappend lines [device MD4  nfet VSS VTN VSS VSS [dict get $sizes MDN]]
    lappend lines [device MD5  pfet VDD VSP VDD VDD [dict get $sizes MDP]]
    lappend lines "* start-up"
    lappend lines [device MS1 pfet su  VSS VDD VDD [dict get $sizes MS1]]
    lappend lines [device MS2 nfet su  VBN VSS VSS [dict get $sizes MS2]]
    lappend lines [device MS3 nfet VBP su  VBN VSS [dict get $sizes MS3]]
    lappend lines ".ends shaper_bias"
    join $lines \n
}
