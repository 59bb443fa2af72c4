# ---------------------------------------------------------------------------
# arrays.test    drawn MOS arrays planned without Magic
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib consize layout.tcl]

set sizes {
    cell t
    ports {A B G VSS}
    devices {
        ch  {model sky130_fd_pr__nfet_01v8 d A g G s VSS b VSS wf 4.2e-07 l 4e-06 m 4 series 4}
        lg  {model sky130_fd_pr__nfet_01v8 d A g G s B b VSS wf 4.2e-07 l 4e-06 m 1 series 8}
        fi  {model sky130_fd_pr__pfet_01v8 d A g G s B b B wf 2e-06 l 5e-07 m 6}
        cap {model sky130_fd_pr__cap_mim_m3_1 p A n B w 2e-06 l 2e-06 m 1}
    }
}

# Terminals of a dry array as {net dir kind}, in order.
proc terms {name args} {
    lmap t [dict get [consize::layout::mos_array $::sizes $name 0 0 {*}$args -dry 1] terms] {
        list [lindex $t 0] [lindex $t 3] [lindex $t 4]
    }
}

# chains and fingers
test arrays-1.1 {parallel chains share their inner nets column by column} -body {
    consize::layout::array_plan $sizes ch 1 1 0
} -result {k 4 strips 4 blocks {{A ch_n1 ch_n2 ch_n3 VSS}} units 4}

test arrays-1.2 {a folded chain turns at the block ends and the last block may be short} -body {
    dict get [consize::layout::array_plan $sizes lg 3 1 0] blocks
} -result {{A lg_n1 lg_n2 lg_n3} {lg_n6 lg_n5 lg_n4 lg_n3} {lg_n6 lg_n7 B {}}}

test arrays-1.3 {fingers alternate drain and source, swapped on request} -body {
    list [dict get [consize::layout::array_plan $sizes fi 1 2 0] blocks] \
        [dict get [consize::layout::array_plan $sizes fi 1 1 1] blocks]
} -result {{{A B A B}} {{B A B A B A B}}}

test arrays-1.4 {folds that leave a block empty and uneven finger strips are not offered} -body {
    list [consize::layout::array_options $sizes lg] [consize::layout::array_options $sizes fi]
} -result {{{-fold 1} {-fold 2} {-fold 3} {-fold 4} {-fold 8}} {{-strips 1} {-strips 2} {-strips 3} {-strips 6}}}

# terminals
test arrays-2.1 {a chain brings out its drain and gate on the bar side and its source away} -body {
    list [terms ch] [terms ch -flip 1]
} -result {{{A 1 sd} {VSS -1 sd} {G 1 g}} {{A -1 sd} {VSS 1 sd} {G -1 g}}}

test arrays-2.2 {with -inner the inner nets leave on the source side} -body {
    terms ch -inner 1 -chains 2
} -result {{A 1 sd} {ch_n1 -1 sd} {ch_n2 -1 sd} {ch_n3 -1 sd} {VSS -1 sd} {G 1 g}}

test arrays-2.3 {every finger column is a terminal} -body {
    llength [terms fi]
} -result 8

test arrays-2.4 {a fold or a chain split that does not fit the device is refused} -body {
    list [catch {terms fi -fold 2} e1] $e1 [catch {terms fi -chains 2} e2] $e2 \
        [catch {terms fi -strips 4} e3] $e3
} -result {1 {layout: fi has no series chain to fold} 1 {layout: fi has no chains to split} 1 {layout: fi m=6 does not split into 4 strips}}

# geometry
test arrays-3.1 {columns at L + 0.29 um, strips at W + 0.27 um} -body {
    set b [dict get [consize::layout::mos_array $sizes ch 0 0 -dry 1] box]
    list [lindex [consize::layout::array_width [consize::layout::dev $sizes ch] 4] 0] \
        [format %.3f [lindex $b 2]] [format %.3f [lindex $b 3]]
} -result {4.29 17.935 3.060}

test arrays-3.2 {fit_band folds to the lowest band within the width, then the narrowest} -body {
    list [consize::layout::fit_band $sizes {lg} 40] [consize::layout::fit_band $sizes {lg} 30] \
        [consize::layout::fit_band $sizes {lg fi} 40]
} -result {{{lg -fold 1}} {{lg -fold 2}} {{lg -fold 3} {fi -strips 1}}}

test arrays-3.3 {a band that cannot fit is refused} -body {
    list [catch {consize::layout::fit_band $sizes {lg fi} 4} e] $e
} -result {1 {layout: the arrays lg fi do not fit side by side in 4 um}}

cleanupTests
