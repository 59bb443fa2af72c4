# ---------------------------------------------------------------------------
# shaper_size.test    the shaper's prediction against second simulations
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

set consize::spice::runRoot [file join [temporaryDirectory] runs]
set tables [file join $root build tables]
set design [consize::shaper::readDesign [file join $root design shaper.tcl]]
set corners [consize::corners::read [file join $root signoff shaper.limits.toml]]
set tt [consize::corners::find $corners tt]
set pixel [consize::sizes::read [file join $root cells shaper sizes.tcl]]
set bias [consize::sizes::read [file join $root cells shaper_bias sizes.tcl]]
set electron 1.602176634e-19

# Return 1 when a and b agree within rel.
proc near {a b rel} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

# Return the common part of a transistor-level deck at corner: models,
# both cells from their sizes, supplies, VBS, the CSA's output resistance
# (noiseless) into IN and the 10 fF load.
proc cellsDeck {corner source} {
    global pixel bias design
    join [list "* shaper against its prediction" [consize::corners::header $corner] \
        ".option rshunt=1e12 reltol=1e-4 abstol=1e-14" \
        [consize::netlist::subckt $pixel] [consize::netlist::subckt $bias] \
        "vdds vdds 0 {vdd}" "vddb vddb 0 {vdd}" "vvbs VBS 0 [dict get $design shaper_baseline]" \
        "xbias VGN VTN VSP VCN VCP vddb 0 shaper_bias" \
        "xshaper INC OUT VBS VGN VTN VSP VCN VCP vdds 0 shaper" \
        "rout src INC [dict get $design csa_output_resistance] noisy=0" \
        "cload OUT 0 [dict get $design load_capacitance]" $source] \n
}

# the linear solver

test shaper-size-1.1 {solve: a system that needs a row exchange} -body {
    lmap x [consize::shaper::solve {{0 2 1} {1 1 0} {2 0 3}} {5 3 5}] { format %.6f $x }
} -result {1.000000 2.000000 1.000000}

test shaper-size-1.2 {solve: a singular system fails} -body {
    consize::shaper::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -result {singular system}

# the design file

test shaper-size-2.1 {a design file without a key fails, naming it} -body {
    set text [string map {"discharge_current        0.25e-9" ""} \
        [viewFile [file join $root design shaper.tcl]]]
    consize::shaper::readDesign [makeFile $text nodischarge.tcl]
} -returnCodes error -match glob -result {*nodischarge.tcl: missing key 'discharge_current'}

test shaper-size-2.2 {a garbled value fails, naming the key} -body {
    set text [string map {"csa_rise                 25e-9" "csa_rise                 fast"} \
        [viewFile [file join $root design shaper.tcl]]]
    consize::shaper::readDesign [makeFile $text garbled.tcl]
} -returnCodes error -match glob -result {*garbled.tcl: key 'csa_rise' must be a positive number, not 'fast'}

test shaper-size-2.3 {consize size refuses a design file that names no block it sizes} -body {
    set path [makeFile "x 1\n" nokit.tcl]
    list [catch {exec [info nameofexecutable] [file join $root bin consize] size $path} msg] \
        [string match "*names no block that consize sizes*" $msg]
} -result {1 1}

# a chain of units against a direct run

# The chain's model takes it for one device of eight times the length, which
# BSIM4 does not follow exactly: about 13% high here.
test shaper-size-3.1 {a chain of eight nfet units carries an eighth of the unit's current at N times its density (ngspice .op, within 15%)} -body {
    set dev {model sky130_fd_pr__nfet_01v8 wf 0.42e-6 l 4e-6 m 2 series 8}
    set predicted [consize::shaper::currentAt $tables $tt mt $dev 0.9]
    set lines [list "* chain" [consize::corners::header $tt] "vg g 0 0.9" "vd d 0 0.6"]
    set nets [list d n1 n2 n3 n4 n5 n6 n7 0]
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "xm$k [lindex $nets $k] g [lindex $nets [expr {$k + 1}]] 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 m=2"
    }
    lappend lines ".control" "op" "let chain_a = -i(vd)" "print chain_a" ".endc" ".end"
    set simulated [dict get [consize::spice::run chain [join $lines \n]\n] values chain_a]
    list [near $predicted $simulated 0.15] [format %.3g $predicted] [format %.3g $simulated]
} -match glob -result {1 *}

# the prediction at tt against the transistor-level schematic

# The schematic has no wiring, so the prediction set against it leaves out
# the layout's parasitics of the design file.
set schematicDesign [dict replace $design coupling_parasitic 0 feedback_parasitic 0 \
    sum_parasitic 0 output_parasitic 0 extraction_peak_ratio 1]
set predicted [consize::shaper::predict $tables $tt $pixel $bias $schematicDesign]

test shaper-size-4.1 {peak time, peak gain and the ramp's offset at tt against a transient of the schematic} -body {
    set qe [dict get $design charge_electrons]
    set cf [dict get $design csa_capacitance]
    set step [expr {$qe * $electron / $cf}]
    set t0 200e-9
    set t1 [expr {$t0 + [dict get $design csa_rise] / 0.8}]
    set t2 [expr {$t1 + $step * $cf / [dict get $design discharge_current]}]
    set base [dict get $design input_level]
    set deck [cellsDeck $tt "vsrc src 0 pwl(0 $base $t0 $base $t1 [expr {$base + $step}] $t2 $base)"]
    append deck \n [join [list ".options klu" ".control" "tran 0.5n 1.8u 0 2n" \
        "meas tran base_v find v(OUT) at=[expr {$t0 - 1e-9}]" \
        "meas tran low_v min v(OUT) from=$t0 to=[expr {$t0 + 1e-6}]" \
        "meas tran low_s min_at v(OUT) from=$t0 to=[expr {$t0 + 1e-6}]" \
        "meas tran late_v find v(OUT) at=[expr {$t0 + [dict get $design offset_time]}]" \
        "let gain = (base_v - low_v) / $step" "let peak_ns = (low_s - $t0) * 1e9" \
        "let offset_e = (late_v - base_v) / (base_v - low_v) * $qe" \
        "print gain peak_ns offset_e" ".endc" ".end"] \n] \n
    set v [dict get [consize::spice::run transient $deck] values]
    list [near [dict get $predicted peak_ns] [dict get $v peak_ns] 0.08] \
        [near [dict get $predicted peak_gain] [dict get $v gain] 0.05] \
        [near [dict get $predicted offset_e] [dict get $v offset_e] 0.15] \
        [format "%.1f %.1f %.3f %.3f %.0f %.0f" [dict get $predicted peak_ns] [dict get $v peak_ns] \
            [dict get $predicted peak_gain] [dict get $v gain] [dict get $predicted offset_e] [dict get $v offset_e]]
} -match glob -result {1 1 1 *}

test shaper-size-4.2 {supply current and baseline at tt against an operating point of the schematic} -body {
    set deck [cellsDeck $tt "vsrc src 0 [dict get $design input_level]"]
    append deck \n [join [list ".control" "op" \
        "let idd_ua = (-i(vdds) - i(vddb) / [dict get $design column_pixels]) * 1e6" \
        "let baseline_v = v(OUT)" "print idd_ua baseline_v" ".endc" ".end"] \n] \n
    set v [dict get [consize::spice::run op $deck] values]
    list [near [dict get $predicted idd_ua] [dict get $v idd_ua] 0.05] \
        [expr {abs([dict get $predicted baseline_v] - [dict get $v baseline_v]) < 0.01}] \
        [format "%.3f %.3f %.4f %.4f" [dict get $predicted idd_ua] [dict get $v idd_ua] \
            [dict get $predicted baseline_v] [dict get $v baseline_v]]
} -match glob -result {1 1 *}

test shaper-size-4.3 {added noise at tt against a .noise of the schematic over the same band} -body {
    set deck [cellsDeck $tt "vsrc src 0 dc [dict get $design input_level] ac 1"]
    append deck \n [join [list ".control" \
        "noise v(OUT) vsrc dec 20 [dict get $design noise_low] [dict get $design noise_high] 1" \
        "setplot noise2" "let onoise_v = onoise_total" "print onoise_v" ".endc" ".end"] \n] \n
    set v [dict get [consize::spice::run noise $deck] values]
    set perElectron [expr {[dict get $predicted peak_gain] * $electron / [dict get $design csa_capacitance]}]
    set simulated [expr {[dict get $v onoise_v] / $perElectron}]
    list [near [dict get $predicted enc_e] $simulated 0.15] \
        [format "%.1f %.1f" [dict get $predicted enc_e] $simulated]
} -match glob -result {1 *}

# the model's integration against ngspice on the same linear circuit

test shaper-size-5.1 {the small-signal pulse against ngspice on the same linear circuit} -body {
    set ss [dict create rout 252e3 cx 1e-15 cc 74e-15 cfs 37e-15 cs 26e-15 co 45e-15 \
        gm_gain 18.4e-6 go 2.4e-8 gm_f 0.33e-6 tau_f 40e-9]
    lassign [consize::shaper::pulse $ss $design] peak gain offset
    set step [expr {[dict get $design charge_electrons] * $electron / [dict get $design csa_capacitance]}]
    set slope [expr {[dict get $design discharge_current] / [dict get $design csa_capacitance]}]
    set t1 [expr {10e-9 + [dict get $design csa_rise] / 0.8}]
    dict with ss {}
    set deck [join [list "* linear shaper" \
        "vsrc src 0 pwl(0 0 10n 0 $t1 $step 1u [expr {$step - $slope * (1e-6 - $t1)}])" \
        "r1 src x $rout" "cx x 0 $cx" "ccc x s $cc" "cfs s o $cfs" "cs s 0 $cs" "co o 0 $co" \
        "gf 0 s d 0 $gm_f" "eo ob 0 o 0 1" "rd ob d 1e6" "cd d 0 [expr {$tau_f / 1e6}]" \
        "ga o 0 s 0 $gm_gain" "rgo o 0 [expr {1 / $go}]" \
        ".control" "tran 0.1n 700n 0 0.1n" "meas tran low_v min v(o)" "meas tran low_s min_at v(o)" \
        "let gain = -low_v / $step" "let peak_ns = (low_s - 10n) * 1e9" "print gain peak_ns" \
        ".endc" ".end"] \n]
    set v [dict get [consize::spice::run linear $deck\n] values]
    list [near $peak [dict get $v peak_ns] 0.01] [near $gain [dict get $v gain] 0.01] \
        [format "%.2f %.2f %.4f %.4f" $peak [dict get $v peak_ns] $gain [dict get $v gain]]
} -match glob -result {1 1 *}

test shaper-size-5.2 {the ramp's steady offset of the linear circuit is gain times slope times Cfs / gm_f} -body {
    # A slow ramp of slope k at the input: the summing node passes Cc k to
    # the transconductor, OUT = -Cc k / gm_f.
    set ss [dict create rout 252e3 cx 1e-15 cc 74e-15 cfs 37e-15 cs 26e-15 co 45e-15 \
        gm_gain 18.4e-6 go 2.4e-8 gm_f 0.33e-6 tau_f 40e-9]
    set slope 24.27e3
    set samples [consize::shaper::transient $ss [list consize::shaper::ramp $slope] 3e-6 1e-9]
    set hand [expr {74e-15 * $slope / 0.33e-6}]
    list [near [lindex $samples end] $hand 0.01] [format "%.4f %.4f" [lindex $samples end] $hand]
} -match glob -result {1 *}

# the search's figures and limits

test shaper-size-6.1 {offCentre takes the worse end, in both orders} -body {
    list [format %.4f [consize::shaper::offCentre {80 130} 100]] \
        [format %.4f [consize::shaper::offCentre {130 80} 100]] \
        [format %.4f [consize::shaper::offCentre {70 110} 100]]
} -result {0.2624 0.2624 0.3567}

test shaper-size-6.2 {keep: the banks' columns of two units within ten, just past and at the bound} -body {
    set c [consize::shaper::startChoice]
    list [consize::shaper::keep [dict replace $c banks {cc 12 cfs 6}] banks] \
        [consize::shaper::keep [dict replace $c banks {cc 13 cfs 6}] banks] \
        [consize::shaper::keep [dict replace $c banks {cc 12 cfs 7}] banks]
} -result {1 0 0}

test shaper-size-6.3 {keep: a pair chain shorter than six units is left out} -body {
    set c [consize::shaper::startChoice]
    list [consize::shaper::keep [dict replace $c pair {series 6 lines 7}] pair] \
        [consize::shaper::keep [dict replace $c pair {series 5 lines 7}] pair]
} -result {1 0}

test shaper-size-6.4 {expand: the source's and the tail's feeders follow Cfs, two to one} -body {
    set c [consize::shaper::expand [dict replace [consize::shaper::startChoice] banks {cc 12 cfs 6} \
        pair {series 8 lines 8}]]
    list [dict get $c fsp m] [dict get $c ftn m] [dict get $c mt series] [dict get $c cc m] \
        [dict get $c dtn series] [dict get $c mtt series]
} -result {24 48 8 12 4 4}

# the comparison with the sign-off's run logs

# Write a run log of figures under folder/bench/corner.
proc runLog {folder bench corner text} {
    file mkdir [file join $folder $bench $corner]
    set f [open [file join $folder $bench $corner run.log] w]
    puts $f $text
    close $f
}

set cmpDir [makeDirectory compare]
set cmpCsv [makeFile "# generated\ncorner,peak_ns,peak_gain,offset_e,enc_e,idd_ua,baseline_v\ntt,100,1.5,250,36,1.25,1.35\n" pred.csv]

test shaper-size-7.1 {compare: the prediction's error against the run logs, of both signs} -setup {
    runLog $cmpDir shaper tt "noise line\npeak_ns = 1.1e2\npeak_gain = 1.5\noffset_e = 2.0e2\nidd_ua = 1.25\nbaseline_v = 1.35"
    runLog $cmpDir shaper_noise tt "enc_added_e = 40"
} -body {
    lmap r [consize::shaper::compare $cmpCsv $cmpDir] { format "%s %.2f" [lindex $r 1] [lindex $r 4] }
} -result {{peak_ns -9.09} {peak_gain 0.00} {offset_e 25.00} {enc_e -10.00} {idd_ua 0.00} {baseline_v 0.00}}

test shaper-size-7.2 {compare: a missing run log fails} -setup {
    file delete -force [file join $cmpDir shaper_noise]
} -body {
    consize::shaper::compare $cmpCsv $cmpDir
} -returnCodes error -match glob -result {*shaper_noise/tt/run.log: no such run log}

test shaper-size-7.3 {compare: a garbled figure fails} -setup {
    runLog $cmpDir shaper_noise tt "enc_added_e = nan"
} -body {
    consize::shaper::compare $cmpCsv $cmpDir
} -returnCodes error -match glob -result {*run.log: enc_added_e = 'nan' is not a number}

test shaper-size-7.4 {compare: a figure the log lacks fails} -setup {
    runLog $cmpDir shaper_noise tt "onoise = 1e-3"
} -body {
    consize::shaper::compare $cmpCsv $cmpDir
} -returnCodes error -match glob -result {*run.log: no figure enc_added_e}

test shaper-size-7.5 {readPrediction: a short line fails} -body {
    consize::shaper::readPrediction [makeFile "corner,peak_ns\ntt\n" short.csv]
} -returnCodes error -match glob -result {*short.csv: a line of 1 fields under a header of 2}

cleanupTests
