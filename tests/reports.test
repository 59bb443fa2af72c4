# ---------------------------------------------------------------------------
# reports.test  the mc500 and crossings reports and the psrr block
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests benchlib.tcl]

# Write values.csv under folder/bench/spec with rows {row where value}.
proc writeValues {folder bench rows} {
    set dir [file join $folder $bench spec]
    file mkdir $dir
    set f [open [file join $dir values.csv] w]
    puts $f "row,where,value,unit,netlist"
    foreach r $rows {
        lassign $r row where value
        puts $f "$row,\"$where\",$value,x,layout"
    }
    close $f
}

# Write an op run log with baseline_v for sample k.
proc writeBaseline {folder k value} {
    set dir [file join $folder op spec op tt_sample_$k]
    file mkdir $dir
    set f [open [file join $dir run.log] w]
    puts $f "baseline_v = $value"
    close $f
}

# A folder of three samples: gain, rise, enc and idd values given as lists.
proc mcFolder {name gains rises encs idds baselines} {
    set folder [makeDirectory mc_$name]
    set k 0
    set rows {}
    foreach g $gains { lappend rows [list gain "tt sample [incr k]" $g] }
    set k 0
    foreach r $rises { lappend rows [list rise "tt sample [incr k]" $r] }
    writeValues $folder pulse $rows
    set k 0
    writeValues $folder noise [lmap e $encs { list enc "tt sample [incr k]" $e }]
    set k 0
    writeValues $folder op [lmap i $idds { list idd "tt sample [incr k]" $i }]
    set k 0
    foreach b $baselines { writeBaseline $folder [incr k] $b }
    return $folder
}

# Run a report script in the project's root; return {exit-code output}.
proc report {script args} {
    set here [pwd]
    cd $::root
    try {
        set code [catch {exec tclsh [file join benches csa $script] {*}$args 2>@1} out]
    } finally {
        cd $here
    }
    list $code [string map {"child process exited abnormally" ""} $out]
}

# Return the table line of row in report text.
proc line {text row} {
    foreach l [split $text \n] {
        if {[string match "| $row |*" $l]} { return $l }
    }
    error "no line for $row"
}

# Worked values: gains 85, 121, 100 -> mean 102, sigma sqrt(654/2) = 18.08, worst 121 (sample 2, 1 above
# 120); rise 20, 30, 40.1 -> mean 30.03, sigma 10.05, worst 40.1 (sample 3).
test reports-1.1 {mc500: mean, sigma, worst sample and count outside against a hand calculation} -body {
    set folder [mcFolder a {85 121 100} {20 30 40.1} {60 70 80} {9 9.5 9.9} {0.80 0.81 0.79}]
    lassign [report mc500_report.tcl $folder abc] code text
    list $code [line $text gain] [line $text rise]
} -result {0 {| gain | at least 80 at most 120 mV/fC | 3 | 102 | 18.1 | 121 (2) | 1 | 0 |} {| rise | at most 40 ns | 3 | 30.03 | 10.1 | 40.1 (3) | 1 | 0 |}}

test reports-1.2 {mc500: the worst gain is the one nearest its limit, in both orders} -body {
    set a [mcFolder b1 {79.9 118 100} {20 20 20} {60 60 60} {9 9 9} {0.80 0.81 0.79}]
    set b [mcFolder b2 {118 100 79.9} {20 20 20} {60 60 60} {9 9 9} {0.80 0.81 0.79}]
    list [lindex [split [line [lindex [report mc500_report.tcl $a abc] 1] gain] |] 6] \
        [lindex [split [line [lindex [report mc500_report.tcl $b abc] 1] gain] |] 6]
} -result {{ 79.9 (1) } { 79.9 (3) }}

# Worked values: baselines 0.80, 0.81, 0.79 -> sigma 10 mV.
test reports-1.3 {mc500: baseline sigma against a hand calculation} -body {
    set folder [mcFolder c {100 100 100} {20 20 20} {60 60 60} {9 9 9} {0.80 0.81 0.79}]
    string match "| baseline | 3 | 0.8000 V | 10.00 mV |*" [line [lindex [report mc500_report.tcl $folder abc] 1] baseline]
} -result 1

test reports-1.4 {mc500: a folder without the noise values fails} -body {
    set folder [mcFolder d {100 100 100} {20 20 20} {60 60 60} {9 9 9} {0.80 0.81 0.79}]
    file delete -force [file join $folder noise]
    report mc500_report.tcl $folder abc
} -match glob -result {1 {mc500_report: */noise/spec/values.csv: no values*}}

test reports-1.5 {mc500: a garbled value fails} -body {
    set folder [mcFolder e {100 x101 100} {20 20 20} {60 60 60} {9 9 9} {0.80 0.81 0.79}]
    lindex [report mc500_report.tcl $folder abc] 0
} -result 1

# Write a crossing case's values: six gains and three rise times.
proc crossingCase {folder name gains rises} {
    set rows [concat [lmap g $gains { list gain_corners $name $g }] [lmap r $rises { list rise_corners $name $r }]]
    writeValues [file join $folder $name] "" $rows
}

# A folder with every case of signoff/crossings.toml met, then the given cases changed.
proc crossingFolder {name changes} {
    set folder [makeDirectory cross_$name]
    foreach line [split [viewFile [file join $::root signoff crossings.toml]] \n] {
        if {[regexp {^name = "(.*)"$} $line -> c] && $c ne "csa-crossings"} {
            crossingCase $folder $c {90 91 92 93 94 95} {20 21 22}
        }
    }
    foreach {c gains rises} $changes { crossingCase $folder $c $gains $rises }
    return $folder
}

test reports-2.1 {crossings: a gain just past 120 and a rise just past 40 ns are each a miss} -body {
    set folder [crossingFolder a {tt_low {90 91 92 93 94 120.01} {20 21 22} ff_high {90 91 92 93 94 95} {20 21 40.01}}]
    lassign [report crossings_report.tcl $folder abc] code text
    list $code [lindex [split [line $text tt_low] |] 8] [lindex [split [line $text ff_high] |] 8] \
        [lindex [split [line $text ss_low] |] 8]
} -result {0 { misses gain } { misses rise } { met }}

test reports-2.2 {crossings: a case with no values is reported as such} -body {
    set folder [crossingFolder b {}]
    file delete -force [file join $folder sf_high]
    lindex [split [line [lindex [report crossings_report.tcl $folder abc] 1] sf_high] |] 8
} -result { no value (0 gains, 0 rise times) }

test reports-2.3 {crossings: without arguments the report exits non-zero} -body {
    lindex [report crossings_report.tcl] 0
} -result 1

# OUT = 0.01 of the supply: PSRR = 20 log10(100) = 40 dB.
test reports-3.1 {psrr block: an ideal 1/100 divider of the supply gives 40 dB} -body {
    set deck "* psrr test deck\nvdd vdd 0 dc 1.8 ac 1\nr1 vdd OUT 99k\nr2 OUT 0 1k\n"
    set out [measureRun psrr_divider $deck [concat {{ac lin 1 1e6 1e6}} \
        [measureBlock [file join $root benches csa psrr.sp] psrr] {{print psrr_db}}]]
    near psrr_db [printed $out psrr_db] 40.0 1e-6
} -result 1

cleanupTests
