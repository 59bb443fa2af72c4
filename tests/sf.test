# ---------------------------------------------------------------------------
# sf.test    source-follower prediction, bench figures and inputs
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

set consize::spice::runRoot [file join [temporaryDirectory] runs]
set tables [file join $root build tables]
set designPath [file join $root design sf.tcl]
set designText [viewFile $designPath]

# Return the error message of script, or "no error".
proc errorOf {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# Return 1 when a and b agree within rel.
proc near {a b rel} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

# Return a prediction row with the given figures and the rest neutral.
proc row {gain k tau1 tau2} {
    dict create corner tt gain $gain step_v $k tau1_s $tau1 tau2_s $tau2 equal_tau_fraction 1e-3
}

# Return a wave of the bench's shape: VRST steps by k at t0 (1 ns edge), the
# column line follows the prediction of row scaled by scale, plus offset
# times A k from t0 on.
proc syntheticWave {row scale offset {t0 100e-9} {span 3e-6} {dt 1e-9}} {
    set k [dict get $row step_v]
    set amplitude [expr {[dict get $row gain] * $k}]
    set wave [dict create t {} col {} pix {} vrst {}]
    for {set t 0.0} {$t <= $span + 1e-15} {set t [expr {$t + $dt}]} {
        set u [expr {$t - $t0}]
        set v 1.4
        if {$u >= 0} {
            set v [expr {1.4 + $scale * [consize::sf::response [dict get $row gain] $k \
                [dict get $row tau1_s] [dict get $row tau2_s] $u 1e-3] + $offset * $amplitude}]
        }
        set edge [expr {min(max(($t - $t0 + 0.5e-9) / 1e-9, 0.0), 1.0)}]
        dict lappend wave t $t
        dict lappend wave col $v
        dict lappend wave pix 0.4
        dict lappend wave vrst [expr {0.8 + $k * $edge}]
    }
    return $wave
}

# Write a wave dict as the bench's wrdata file; return its path.
proc writeWave {wave name} {
    set text " time v(COL) v(PIX) v(VRST)\n"
    foreach t [dict get $wave t] c [dict get $wave col] p [dict get $wave pix] \
            v [dict get $wave vrst] {
        append text [format " %.10e %.10e %.10e %.10e\n" $t $c $p $v]
    }
    makeFile $text $name
}

# step response
test sf-1.1 {response at tau1 = 2 tau2 against hand values} -body {
    # 1 - (2 e^(-t/2) - e^(-t)) / (2 - 1): t = 1 gives 0.154818, t = 2 gives 0.399576
    list [format %.6f [consize::sf::response 1 1 2.0 1.0 1.0 1e-3]] \
        [format %.6f [consize::sf::response 1 1 2.0 1.0 2.0 1e-3]] \
        [format %.6f [consize::sf::response 0.8 0.05 2.0 1.0 2.0 1e-3]]
} -result {0.154818 0.399576 0.015983}

test sf-1.2 {response at tau1 = tau2: the limit form 1 - (1 + t/tau) e^(-t/tau)} -body {
    # t = tau gives 1 - 2/e = 0.264241, t = 3 tau gives 1 - 4 e^-3 = 0.800852
    list [format %.6f [consize::sf::response 1 1 1.0 1.0 1.0 1e-3]] \
        [format %.6f [consize::sf::response 1 1 1.0 1.0 3.0 1e-3]]
} -result {0.264241 0.800852}

test sf-1.3 {continuous across the switch-over to the limit form} -body {
    set worst 0.0
    foreach t {0.2 1.0 2.5 6.0} {
        set inside [consize::sf::response 1 1 1.0 [expr {1 - 0.999e-3}] $t 1e-3]
        set outside [consize::sf::response 1 1 1.0 [expr {1 - 1.001e-3}] $t 1e-3]
        set worst [expr {max($worst, abs($inside - $outside))}]
    }
    expr {$worst < 1e-6}
} -result 1

test sf-1.4 {zero at t = 0 and A k at the end, either order of the time constants} -body {
    list [format %.9f [consize::sf::response 0.8 0.05 200e-9 40e-9 0 1e-3]] \
        [format %.9f [consize::sf::response 0.8 0.05 40e-9 200e-9 0 1e-3]] \
        [format %.6f [consize::sf::response 0.8 0.05 200e-9 40e-9 5e-6 1e-3]] \
        [expr {[consize::sf::response 0.8 0.05 200e-9 40e-9 150e-9 1e-3] ==
               [consize::sf::response 0.8 0.05 40e-9 200e-9 150e-9 1e-3]}]
} -result {0.000000000 0.000000000 0.040000 1}

test sf-1.5 {a time constant that is not positive fails} -body {
    consize::sf::response 1 1 0 1e-9 1e-9 1e-3
} -returnCodes error -match glob -result {time constants must be positive*}

# design inputs
test sf-2.1 {the committed design file reads} -body {
    dict get [consize::sf::readDesign $designPath] reset_vsd
} -result 0.4

test sf-2.2 {a missing key fails} -body {
    set path [makeFile [regsub -line {^step .*$} $designText {}] sf_nostep.tcl]
    consize::sf::readDesign $path
} -returnCodes error -match glob -result {*missing key 'step'}

test sf-2.3 {a garbled value fails} -body {
    set path [makeFile [regsub -line {^reset_current .*$} $designText {reset_current 0.5uA}] \
        sf_garbled.tcl]
    consize::sf::readDesign $path
} -returnCodes error -match glob -result {*'reset_current' must be a positive number*}

test sf-2.4 {a missing design file fails} -body {
    consize::sf::readDesign [file join [temporaryDirectory] nosuch_sf.tcl]
} -returnCodes error -match glob -result {*}

test sf-2.5 {the bench's parameters equal the design inputs} -body {
    set design [consize::sf::readDesign $designPath]
    set deck [viewFile [file join $root benches sf step.sp]]
    set differ {}
    foreach key {reset_level reset_vsd reset_current follower_current pixel_capacitance
            column_capacitance step} {
        if {![regexp -line "^\\.param\\s+$key\\s*=\\s*(\\S+)" $deck -> text]} {
            lappend differ "$key: no .param"
            continue
        }
        set value [string map {u e-6 f e-15 n e-9} $text]
        if {![near $value [dict get $design $key] 1e-9]} {
            lappend differ "$key: deck $text, design [dict get $design $key]"
        }
    }
    set differ
} -result {}

# choice among candidates
test sf-3.1 {the figure nearest the target wins, either order} -body {
    list [consize::sf::ranked {{a 180e-9 1} {b 230e-9 1}} 200e-9] \
        [consize::sf::ranked {{b 230e-9 1} {a 180e-9 1}} 200e-9]
} -result {{a b} {a b}}

test sf-3.2 {equal distances: the smaller area first, either order} -body {
    list [consize::sf::ranked {{big 100e-9 4} {small 400e-9 1}} 200e-9] \
        [consize::sf::ranked {{small 400e-9 1} {big 100e-9 4}} 200e-9]
} -result {{small big} {small big}}

test sf-3.3 {equal figures and areas: the earlier candidate first} -body {
    consize::sf::ranked {{first 150e-9 2} {second 150e-9 2}} 200e-9
} -result {first second}

test sf-3.4 {the first candidate that holds is chosen; none holding fails} -body {
    proc holdsAbove {limit x} { expr {$x > $limit} }
    list [consize::sf::firstPassing {1 5 7} {holdsAbove 4} test] \
        [errorOf {consize::sf::firstPassing {1 2} {holdsAbove 4} test}]
} -result {5 {no test candidate holds at every corner}}

# prediction file
test sf-4.1 {written and read back} -body {
    set r [dict create corner tt process tt temp_c 27 vdd_v 1.8]
    foreach c $consize::sf::columns {
        if {![dict exists $r $c]} { dict set r $c 1.5 }
    }
    set path [file join [temporaryDirectory] pred_ok.csv]
    consize::sf::writeCsv $path [list $r] design/sf.tcl
    dict get [consize::sf::readCsv $path] tt tau1_s
} -result 1.5

test sf-4.2 {a missing prediction file fails} -body {
    consize::sf::readCsv [file join [temporaryDirectory] nosuch.csv]
} -returnCodes error -match glob -result {*no such prediction file*}

test sf-4.3 {a garbled field fails} -body {
    set path [file join [temporaryDirectory] pred_ok.csv]
    set text [string map {,1.5, ,1.5x,} [viewFile $path]]
    consize::sf::readCsv [makeFile $text pred_bad.csv]
} -returnCodes error -match glob -result {*is not a number}

test sf-4.4 {a missing column fails} -body {
    set path [file join [temporaryDirectory] pred_ok.csv]
    set text [string map {tau2_s tau_two} [viewFile $path]]
    consize::sf::readCsv [makeFile $text pred_nocol.csv]
} -returnCodes error -match glob -result {*no column tau2_s}

test sf-4.5 {the post script fails without a prediction row for its corner} -body {
    set dir [makeDirectory post_run]
    writeWave [syntheticWave [row 0.8 0.05 200e-9 40e-9] 1.0 0.0] step_wave.txt
    file rename -force [file join [temporaryDirectory] step_wave.txt] $dir
    set code [catch {exec env SIGNOFF_DIR=$dir SIGNOFF_CORNER=nokit_corner \
        tclsh [file join $root benches sf step_post.tcl] 2>@1} out]
    list $code [string match {*no row for corner nokit_corner*} $out]
} -result {1 1}

# match_pct
test sf-5.1 {the prediction itself matches within numerical error} -body {
    set r [row 0.8 0.05 200e-9 40e-9]
    expr {[consize::sf::matchPct [syntheticWave $r 1.0 0.0] $r] < 0.05}
} -result 1

test sf-5.2 {an offset of 15.1% of A k above and below gives 15.1} -body {
    set r [row 0.8 0.05 200e-9 40e-9]
    list [format %.2f [consize::sf::matchPct [syntheticWave $r 1.0 0.151] $r]] \
        [format %.2f [consize::sf::matchPct [syntheticWave $r 1.0 -0.151] $r]] \
        [format %.2f [consize::sf::matchPct [syntheticWave $r 1.0 0.149] $r]]
} -result {15.10 15.10 14.90}

test sf-5.3 {a gain 2 times the prediction, and half of it, against hand values} -body {
    # largest at the window's end, 5 tau1 = 1 us: 1 - (200 e^-5 - 40 e^-25) / 160 = 0.991578,
    # so 99.16% and 49.58% of A k (the last 1 ns sample may fall just inside the end)
    set r [row 0.8 0.05 200e-9 40e-9]
    list [near [consize::sf::matchPct [syntheticWave $r 2.0 0.0] $r] 99.158 2e-4] \
        [near [consize::sf::matchPct [syntheticWave $r 0.5 0.0] $r] 49.579 2e-4]
} -result {1 1}

test sf-5.4 {the time constants swapped between bench and prediction match} -body {
    set r [row 0.8 0.05 200e-9 40e-9]
    set swapped [row 0.8 0.05 40e-9 200e-9]
    expr {[consize::sf::matchPct [syntheticWave $swapped 1.0 0.0] $r] < 0.05}
} -result 1

test sf-5.5 {tau1 taken 2 times too long is far off} -body {
    set r [row 0.8 0.05 200e-9 40e-9]
    set slow [row 0.8 0.05 400e-9 40e-9]
    expr {[consize::sf::matchPct [syntheticWave $slow 1.0 0.0] $r] > 15}
} -result 1

test sf-5.6 {a step of another height than the prediction's fails} -body {
    set r [row 0.8 0.05 200e-9 40e-9]
    consize::sf::matchPct [syntheticWave [row 0.8 0.1 200e-9 40e-9] 1.0 0.0] $r
} -returnCodes error -match glob -result {*steps VRST by 0.1 V, the prediction by 0.05 V}

test sf-5.7 {a wave shorter than 5 max(tau1, tau2) fails} -body {
    set r [row 0.8 0.05 200e-9 40e-9]
    consize::sf::matchPct [syntheticWave $r 1.0 0.0 100e-9 0.8e-6] $r
} -returnCodes error -match glob -result {*before t0 + 5 max(tau1, tau2)*}

test sf-5.8 {a garbled wave file fails} -body {
    set path [writeWave [syntheticWave [row 0.8 0.05 200e-9 40e-9] 1.0 0.0] wave_bad.txt]
    set text [regsub {\n (\S+) (\S+)} [viewFile $path] "\n \\1 nan"]
    consize::sf::readWave [makeFile $text wave_bad.txt]
} -returnCodes error -match glob -result {*line 2*}

test sf-5.9 {a missing wave file fails} -body {
    consize::sf::readWave [file join [temporaryDirectory] nosuch_wave.txt]
} -returnCodes error -match glob -result {*no wave file}

# fitted time constants
test sf-6.1 {the fit recovers 200 and 40 ns, given in either order} -body {
    set a [row 0.8 0.05 200e-9 40e-9]
    set b [row 0.8 0.05 40e-9 200e-9]
    set result {}
    foreach r [list $a $b] {
        lassign [consize::sf::window [syntheticWave $r 1.0 0.0] $r] times changes
        set fitted [consize::sf::fitTaus $times $changes $r]
        lappend result [format %.1f [expr {[lindex $fitted 0] * 1e9}]] \
            [format %.1f [expr {[lindex $fitted 1] * 1e9}]] \
            [expr {[consize::sf::tauErrPct $fitted $r] < 0.5}]
    }
    set result
} -result {200.0 40.0 1 200.0 40.0 1}

test sf-6.2 {the fit recovers a pair off the prediction; the error names the worse} -body {
    set predicted [row 0.8 0.05 200e-9 40e-9]
    set actual [row 0.8 0.05 230e-9 36e-9]
    lassign [consize::sf::window [syntheticWave $actual 1.0 0.0] $predicted] times changes
    set fitted [consize::sf::fitTaus $times $changes $predicted]
    list [format %.0f [expr {[lindex $fitted 0] * 1e9}]] \
        [format %.0f [expr {[lindex $fitted 1] * 1e9}]] \
        [format %.1f [consize::sf::tauErrPct $fitted $predicted]]
} -result {230 36 15.0}

test sf-6.3 {tau_err_pct takes the greater error, either order} -body {
    list [format %.1f [consize::sf::tauErrPct {220e-9 40e-9} [row 1 1 200e-9 40e-9]]] \
        [format %.1f [consize::sf::tauErrPct {200e-9 46e-9} [row 1 1 40e-9 200e-9]]]
} -result {10.0 15.0}

test sf-6.4 {the fitted amplitude over the step gives the follower gain} -body {
    set r [row 0.8 0.05 200e-9 40e-9]
    set actual [row 0.75 0.05 200e-9 40e-9]
    lassign [consize::sf::window [syntheticWave $actual 1.0 0.0] $r] times changes
    format %.4f [expr {[lindex [consize::sf::fitStep $times $changes $r] 0] / 0.05}]
} -result 0.7500

# second simulation: the follower's output resistance and gain by .ac, the
# reset device's gds by two operating points, at tt
test sf-7.1 {the prediction at tt against a second simulation} -body {
    set design [consize::sf::readDesign $designPath]
    set sizes [consize::sizes::read [file join $root cells sf sizes.tcl]]
    set reset [dict get $sizes devices mr]
    set follower [dict get $sizes devices mf]
    set corners [consize::corners::read [file join $root signoff sf.limits.toml]]
    set tt [consize::corners::find $corners tt]
    set p [consize::sf::predict $tables $tt $design $reset $follower]
    set header [consize::corners::header $tt]
    set fetLine {x%s %s sky130_fd_pr__pfet_01v8 w=%g l=%g nf=1 m=%d}
    set deck "* sf second simulation\n$header\n"
    append deck [format "$fetLine\n" f "0 gate col vdd" [expr {[dict get $follower wf] * 1e6}] \
        [expr {[dict get $follower l] * 1e6}] [dict get $follower m]]
    append deck [format "$fetLine\n" r "drain rgate vrst vrst" [expr {[dict get $reset wf] * 1e6}] \
        [expr {[dict get $reset l] * 1e6}] [dict get $reset m]]
    append deck "vdd vdd 0 1.8\n"
    append deck "vgate gate 0 dc [dict get $p pixel_v] ac 1\n"
    append deck "iload vdd col dc [dict get $design follower_current]\n"
    append deck "itest 0 col dc 0 ac 0\n"
    append deck "vrst vrst 0 [dict get $design reset_level]\n"
    append deck "vrg vrst rgate [dict get $p reset_vsg_v]\n"
    append deck "vdrain drain 0 [dict get $p pixel_v]\n"
    append deck ".control\n"
    append deck "op\nlet column_v = v(col)\nprint column_v\n"
    append deck "ac lin 1 1k 1k\nlet gain = real(v(col))\nprint gain\n"
    append deck "alter vgate ac = 0\nalter itest ac = 1\n"
    append deck "ac lin 1 1k 1k\nlet r2_ohm = real(v(col))\nprint r2_ohm\n"
    append deck "alter vdrain dc = [expr {[dict get $p pixel_v] - 1e-3}]\nop\nlet i_low = i(vdrain)\nset i_low = \"\$&i_low\"\n"
    append deck "alter vdrain dc = [expr {[dict get $p pixel_v] + 1e-3}]\nop\n"
    append deck "let gds_s = abs(i(vdrain) - \$i_low) / 2e-3\nprint gds_s\n"
    append deck ".endc\n.end\n"
    set values [dict get [consize::spice::run sf_second $deck] values]
    list [near [dict get $values column_v] [dict get $p column_v] 0.005] \
        [near [dict get $values gain] [dict get $p gain] 0.02] \
        [near [dict get $values r2_ohm] [dict get $p r2_ohm] 0.03] \
        [near [dict get $values gds_s] [dict get $p reset_gds_s] 0.05]
} -result {1 1 1 1}

cleanupTests
