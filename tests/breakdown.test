# ---------------------------------------------------------------------------
# breakdown.test    ENC of each device of the noise bench
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

set consize::spice::runRoot [file join [temporaryDirectory] runs]
set tau $consize::breakdown::tau
set pi [expr {acos(-1)}]

# Return the error message of script, or "no error".
proc errorOf {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# Return ok when value is within tolerance (relative) of reference, else the difference.
proc within {value reference tolerance} {
    set relative [expr {$value / $reference - 1}]
    if {abs($relative) <= $tolerance} { return ok }
    format "%.6g is %+.3f %% from %.6g" $value [expr {100 * $relative}] $reference
}

# Return a log grid from low to high with count points a decade.
proc logGrid {low high count} {
    set decades [expr {log10($high / $low)}]
    set points [expr {round($decades * $count)}]
    set grid {}
    for {set k 0} {$k <= $points} {incr k} {
        lappend grid [expr {$low * 10 ** ($decades * $k / $points)}]
    }
    return $grid
}

# Return the text of the noise bench.
proc benchText {} {
    set f [open $consize::breakdown::bench r]
    set text [read $f]
    close $f
    return $text
}

# Return a noise1 plot on the bench's grid with constant densities: sources is a
# list of vector name, density; each total named in totals is the root sum of
# squares of its sources, and onoise_spectrum that of all, times scale.
proc plotOf {sources totals {scale 1.0}} {
    set freq [logGrid 1e3 1e9 20]
    set count [llength $freq]
    set vectors [dict create frequency $freq]
    set all 0.0
    foreach {name density} $sources {
        dict set vectors $name [lrepeat $count $density]
        set all [expr {$all + $density ** 2}]
    }
    foreach total $totals {
        set sum 0.0
        foreach {name density} $sources {
            if {[string match $total?* $name]} { set sum [expr {$sum + $density ** 2}] }
        }
        dict set vectors $total [lrepeat $count [expr {sqrt($sum)}]]
    }
    dict set vectors onoise_spectrum [lrepeat $count [expr {$scale * sqrt($all)}]]
    dict set vectors inoise_spectrum [lrepeat $count 1e-20]
    return $vectors
}

# Return the names of a breakdown's devices, in their order.
proc deviceNames {result} {
    lmap device [dict get $result devices] { dict get $device name }
}

# Return a breakdown with two top-level resistors: ra of density a and rb of density b.
proc twoResistors {a b} {
    set sources [list onoise_ra_thermal $a onoise_ra_1overf 0.0 onoise_rb_thermal $b onoise_rb_1overf 0.0]
    consize::breakdown::tally 10.0 [plotOf $sources {onoise_ra onoise_rb}] {}
}

# weighted integral
test breakdown-weighted-white {a constant density gives d^2/(8 tau)} -body {
    set freq [logGrid 1 100e9 40]
    set density 3e-8
    within [consize::breakdown::weighted $freq [lrepeat [llength $freq] $density] $tau] \
        [expr {$density ** 2 / (8 * $tau)}] 0.005
} -result ok

test breakdown-weighted-flicker {a density of K/f squared gives K/2} -body {
    set freq [logGrid 1e-2 1e12 200]
    set K 4e-14
    within [consize::breakdown::weighted $freq [lmap f $freq { expr {sqrt($K / $f)} }] $tau] \
        [expr {$K / 2}] 0.01
} -result ok

test breakdown-weighted-double {twice the density gives four times the integral} -body {
    set freq [logGrid 1e3 1e9 20]
    set once [lmap f $freq { expr {1e-8 + 1e-5 / sqrt($f)} }]
    set twice [lmap d $once { expr {2 * $d} }]
    within [consize::breakdown::weighted $freq $twice $tau] \
        [expr {4 * [consize::breakdown::weighted $freq $once $tau]}] 1e-12
} -result ok

test breakdown-weighted-falling-frequency {a frequency that does not rise is an error} -body {
    errorOf {consize::breakdown::weighted {1 10 10 100} {1 1 1 1} $tau}
} -result {weighted: frequency 10 does not rise above 10}

test breakdown-weighted-lengths {unequal vector lengths are an error} -body {
    errorOf {consize::breakdown::weighted {1 10 100} {1 1} $tau}
} -result {weighted: 3 frequencies but 2 densities}

# vector names
test breakdown-element-names {noise vectors of the bench name their devices} -body {
    set instances {xcsa csa xbias csa_bias}
    lmap vector {
        onoise.m.xcsa.xm1.msky130_fd_pr__pfet_01v8
        onoise.m.xcsa.xm1.msky130_fd_pr__pfet_01v8.1overf
        onoise.m.xbias.xmnr.msky130_fd_pr__nfet_01v8.rbdb
        onoise_r.xcsa.xr3.x0.rend1_thermal
        onoise_r.xbias.xrc6.x0.rend2
        onoise_r.xrrep.x0.rend1_1overf
        onoise_rnb3
        onoise_rbldac_thermal
        onoise_dclamp4_rs
    } {
        dict values [consize::breakdown::element $vector $instances]
    }
} -result {{csa.m1 mosfet {}} {csa.m1 mosfet 1overf} {csa_bias.mnr mosfet rbdb}\
{csa.r3 resistor thermal} {csa_bias.rc6 resistor {}} {rrep resistor 1overf} {rnb3 resistor {}}\
{rbldac resistor thermal} {dclamp4 diode rs}}

test breakdown-element-garbled {a vector name that fits no pattern is an error} -body {
    lmap vector {
        onoise.m.xcsa
        onoise.xcsa.xm1.id
        onoise_q1
        onoise_r.xcsa..rend1
        onoise.m.xcsa.xm1.msky130_fd_pr__pfet_01v8.id.x
        noise_rnb3
    } {
        errorOf {consize::breakdown::element $vector {xcsa csa}}
    }
} -result {{noise vector 'onoise.m.xcsa' fits no known name pattern}\
{noise vector 'onoise.xcsa.xm1.id' fits no known name pattern}\
{noise vector 'onoise_q1' fits no known name pattern}\
{noise vector 'onoise_r.xcsa..rend1' fits no known name pattern}\
{noise vector 'onoise.m.xcsa.xm1.msky130_fd_pr__pfet_01v8.id.x' fits no known name pattern}\
{noise vector 'noise_rnb3' fits no known name pattern}}

test breakdown-tally-garbled {a garbled vector in the plot fails the breakdown} -body {
    set vectors [plotOf {onoise_ra_thermal 1e-8} onoise_ra]
    dict set vectors onoise.xcsa.m1 [dict get $vectors onoise_ra]
    errorOf {consize::breakdown::tally 10.0 $vectors {}}
} -result {noise vector 'onoise.xcsa.m1' fits no known name pattern}

test breakdown-tally-total-only {an element with a total and no sources is an error} -body {
    set vectors [plotOf {onoise_ra_thermal 1e-8} onoise_ra]
    dict set vectors onoise_ra_thermalx [dict get $vectors onoise_ra]
    errorOf {consize::breakdown::tally 10.0 $vectors {}}
} -result {noise element ra_thermalx has 0 source and 1 total vectors}

test breakdown-instances {instances of the included cells, continuation lines joined} -body {
    consize::breakdown::instances [join {
        {* title}
        {.subckt wrap a b}
        {xinner a b csa}
        {.ends wrap}
        {XBIAS VBN VBP VCN VCP VFB vddb 0}
        {+ csa_bias}
        {xcsa IN OUT INJ VBL VBP VBN VCN VCP VFB vddp 0 csa}
        {xrrep rrep 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10.5 mult=1 m=1}
        {.control}
        {xlate a b csa}
    } \n]
} -result {xbias csa_bias xcsa csa}

# parts and sums
test breakdown-tally-parts {thermal, flicker and other parts of a mosfet and a resistor} -body {
    set m1 onoise.m.xcsa.xm1.msky130_fd_pr__pfet_01v8
    set sources [list $m1.id 3e-9 $m1.1overf 4e-9 $m1.rd 0.0 \
        onoise_r.xcsa.xr3.x0.rend1_thermal 2e-9 onoise_r.xcsa.xr3.x0.rend1_1overf 1e-9 \
        onoise_r.xcsa.xr3.x0.rend2_thermal 2e-9 onoise_r.xcsa.xr3.x0.rend2_1overf 0.0]
    set totals [list $m1 onoise_r.xcsa.xr3.x0.rend1 onoise_r.xcsa.xr3.x0.rend2]
    set result [consize::breakdown::tally [expr {10 * sqrt(34)}] [plotOf $sources $totals] {xcsa csa}]
    lmap device [dict get $result devices] {
        list [dict get $device name] {*}[lmap key {thermal_e flicker_e other_e total_e} {
            format %.4f [dict get $device $key]
        }]
    }
} -result {{csa.m1 30.0000 40.0000 0.0000 50.0000} {csa.r3 30.0000 0.0000 0.0000 30.0000}}

test breakdown-tally-order {devices come largest first whichever order they are given in} -body {
    list [deviceNames [twoResistors 1e-9 3e-9]] [deviceNames [twoResistors 3e-9 1e-9]]
} -result {{rb ra} {ra rb}}

test breakdown-tally-sum-inside {devices 0.09 % short of the plot's total pass} -body {
    set vectors [plotOf {onoise_ra_thermal 1e-8} onoise_ra [expr {sqrt(1.0009)}]]
    deviceNames [consize::breakdown::tally 10.0 $vectors {}]
} -result ra

test breakdown-tally-sum-outside {devices 0.11 % short of the plot's total fail} -body {
    set vectors [plotOf {onoise_ra_thermal 1e-8} onoise_ra [expr {sqrt(1.0011)}]]
    errorOf {consize::breakdown::tally 10.0 $vectors {}}
} -match regexp -result {^noise devices give .* together, the plot's onoise_spectrum .* \(-0\.110 %\)$}

test breakdown-tally-dropped-source {a source left out of the plot is an error} -body {
    set m1 onoise.m.xcsa.xm1.msky130_fd_pr__pfet_01v8
    set vectors [plotOf [list $m1.id 3e-9 $m1.1overf 4e-9] $m1]
    dict unset vectors $m1.1overf
    errorOf {consize::breakdown::tally 10.0 $vectors {xcsa csa}}
} -match glob -result {noise element csa.m1: its sources give * V^2, its total vectors * V^2}

test breakdown-tally-no-spectrum {a plot without onoise_spectrum is an error} -body {
    set vectors [plotOf {onoise_ra_thermal 1e-8} onoise_ra]
    dict unset vectors onoise_spectrum
    errorOf {consize::breakdown::tally 10.0 $vectors {}}
} -result {noise plot has no vector onoise_spectrum}

# report lines
test breakdown-lines {enc_e first, then each device largest first, %.4g} -body {
    set small {name csa_bias.mnr thermal_e 1.0 flicker_e 2.0 other_e 0.5 total_e 2.291287847}
    set large {name csa.m1 thermal_e 30.123456 flicker_e 40.0 other_e 0.0 total_e 50.07}
    set a [consize::breakdown::lines [dict create enc_e 71.5829 weighted 1e-7 devices [list $small $large]]]
    set b [consize::breakdown::lines [dict create enc_e 71.5829 weighted 1e-7 devices [list $large $small]]]
    list [expr {$a eq $b}] {*}$a
} -result {1 {enc_e = 71.58} {enc_csa_m1_e = 50.07} {enc_csa_m1_thermal_e = 30.12}\
{enc_csa_m1_flicker_e = 40} {enc_csa_bias_mnr_e = 2.291} {enc_csa_bias_mnr_thermal_e = 1}\
{enc_csa_bias_mnr_flicker_e = 2}}

test breakdown-lines-bad-name {a device name that is not a plain word is an error} -body {
    set device {name {csa m1} thermal_e 1.0 flicker_e 1.0 other_e 0.0 total_e 1.4}
    errorOf {consize::breakdown::lines [dict create enc_e 1.4 weighted 1e-7 devices [list $device]]}
} -result {device name 'csa m1' is not a plain word}

# raw file
test breakdown-raw-missing {a missing raw file is an error} -body {
    errorOf {consize::breakdown::noisePlot [file join [temporaryDirectory] nokit.raw]}
} -match glob -result {*/nokit.raw: no such raw file}

test breakdown-raw-garbled {a raw file without a binary section is an error} -body {
    set path [makeFile "Title: nothing\nPlotname: Noise Spectral Density Curves\n" breakdown_garbled.raw]
    errorOf {consize::breakdown::noisePlot $path}
} -match glob -result {*/breakdown_garbled.raw: plot at byte 0 has no Binary: section}

# bench changes
test breakdown-change-bench {the bench runs the nominal IREF and writes its noise1 plot; its meas lines stay} -body {
    set text [consize::breakdown::change [benchText]]
    list [regexp -all -line {^foreach k 1\.0$} $text] [regexp -all {foreach k 0\.95} $text] \
        [regexp -all -line {^  noise v\(OUT\) iq dec 20 1e3 1e9 1\n  setplot previous\n  set filetype=binary\n  write noise.raw$} $text] \
        [expr {[regexp -all -line {^\s*meas .*$} $text] == [regexp -all -line {^\s*meas .*$} [benchText]]}] \
        [regexp -all -line {^\s*meas .*>} $text]
} -result {1 0 1 1 0}

test breakdown-change-no-loop {a bench without the IREF loop line is an error} -body {
    set text [string map {"foreach k 0.95 1.0 1.05\n" ""} [benchText]]
    errorOf {consize::breakdown::change $text}
} -result {noise bench: the line 'foreach k 0.95 1.0 1.05' is there 0 times, not once}

test breakdown-change-no-setplot {a bench without setplot previous after the noise analysis is an error} -body {
    set text [string map {"  setplot previous\n" ""} [benchText]]
    errorOf {consize::breakdown::change $text}
} -match glob -result {noise bench: the line 'noise v(OUT) iq dec 20 1e3 1e9 1*setplot previous' is there 0 times, not once}

test breakdown-change-twice {a bench holding a line to change twice is an error} -body {
    set text [benchText]
    append text "foreach k 0.95 1.0 1.05\n"
    errorOf {consize::breakdown::change $text}
} -result {noise bench: the line 'foreach k 0.95 1.0 1.05' is there 2 times, not once}

# deck
test breakdown-deck {the deck: corner header, sign-off options, cell netlists, bench without its title} -body {
    set corner [consize::corners::find [consize::corners::read] tt]
    set deck [consize::breakdown::deck $corner]
    set lines [split $deck \n]
    set includes [lsearch -all -inline -regexp $lines {^\.include .*/cells/}]
    list [expr {[string first [consize::corners::header $corner] $deck] == 0}] \
        [llength [lsearch -all -exact $lines ".option rshunt=1e15 reltol=1e-4 abstol=1e-14"]] \
        [lmap line $includes { expr {[file pathtype [lindex $line 1]] eq "absolute"
            && [file isfile [lindex $line 1]]} }] \
        [lmap line $includes { file tail [lindex $line 1] }] \
        [llength [lsearch -all -exact $lines "* csa noise testbench"]] \
        [dict get [consize::breakdown::instances $deck]]
} -result {1 1 {1 1} {csa.spice csa_bias.spice} 0 {xbias csa_bias xcsa csa}}

test breakdown-deck-by-name {a corner name gives the deck of that corner} -body {
    expr {[consize::breakdown::deck tt] eq [consize::breakdown::deck [consize::corners::find [consize::corners::read] tt]]}
} -result 1

test breakdown-deck-unknown-corner {an unknown corner name is an error} -body {
    errorOf {consize::breakdown::deck nocorner}
} -match glob -result {no corner 'nocorner' (corners: tt ss ff *)}

# run on the schematic
test breakdown-run-tt {at tt the devices' ENC add in quadrature to the bench's enc_e} -body {
    set corner [consize::corners::find [consize::corners::read] tt]
    set ::ttResult [consize::breakdown::run $corner]
    foreach line [consize::breakdown::lines $::ttResult] { puts $line }
    set sum 0.0
    foreach device [dict get $::ttResult devices] {
        set sum [expr {$sum + [dict get $device total_e] ** 2}]
    }
    within $sum [expr {[dict get $::ttResult enc_e] ** 2}] 0.005
} -result ok

test breakdown-run-input-device {at tt the input device csa.m1 is the largest contributor} -body {
    dict get [lindex [dict get $::ttResult devices] 0] name
} -result csa.m1

file delete -force $consize::spice::runRoot
cleanupTests
