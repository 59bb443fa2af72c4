# ---------------------------------------------------------------------------
# spice.test    ngspice runs, their logs and raw files
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

set consize::spice::runRoot [file join [temporaryDirectory] runs]

# Return the text of tests/cases/name.
proc caseText {name} {
    set f [open [file join $::root tests cases $name] r]
    set text [read $f]
    close $f
    return $text
}

# Return the error message of script, or "no error".
proc errorOf {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# run
test spice-run-values {a run returns its name = number lines} -body {
    set run [consize::spice::run divider [caseText spice_rc.sp]]
    format %.6f [dict get $run values vb_v]
} -result 1.200000

test spice-run-fresh-folder {two runs of one name get two folders} -body {
    set a [dict get [consize::spice::run divider [caseText spice_rc.sp]] folder]
    set b [dict get [consize::spice::run divider [caseText spice_rc.sp]] folder]
    list [expr {$a ne $b}] [file exists [file join $a .spiceinit]] [file exists [file join $b run.sp]]
} -result {1 1 1}

test spice-run-one-thread {each run folder sets one thread} -body {
    set folder [dict get [consize::spice::run divider [caseText spice_rc.sp]] folder]
    set f [open [file join $folder .spiceinit] r]
    set text [read $f]
    close $f
    regexp {set num_threads=1} $text
} -result 1

test spice-run-no-operating-point {gmin and source stepping failing is an error naming the folder} -body {
    errorOf {consize::spice::run no_op [caseText spice_no_op.sp]}
} -match regexp -result {^ngspice run .*runs/no_op\.[0-9]+\.[0-9]+ failed at log line [0-9]+: .*(singular matrix|stepping failed)}

test spice-run-garbled-line {a result line that is not a number is an error} -body {
    errorOf {consize::spice::run garbled [caseText spice_garbled.sp]}
} -match regexp -result {runs/garbled\..*: log line [0-9]+ does not parse as a number: gain_dB = 1.2.3}

test spice-run-unknown-subcircuit {an unknown subcircuit is an error} -body {
    errorOf {consize::spice::run syntax [caseText spice_syntax.sp]}
} -match regexp -result {^ngspice run .*runs/syntax\..* failed}

test spice-run-missing-simulator {a simulator that is not there is an error} -body {
    set saved $consize::spice::ngspice
    set consize::spice::ngspice nokit-ngspice
    set msg [errorOf {consize::spice::run divider [caseText spice_rc.sp]}]
    set consize::spice::ngspice $saved
    set msg
} -match regexp -result {^ngspice run .*runs/divider\..* failed}

test spice-run-bad-name {a run name with a slash is refused} -body {
    errorOf {consize::spice::run ../divider [caseText spice_rc.sp]}
} -result {run name '../divider' is not a plain word}

# log lines
test spice-check-nan {a result of nan is an error} -body {
    errorOf {consize::spice::check here {{gm_S = nan}}}
} -result {ngspice run here: log line 1 does not parse as a number: gm_S = nan}

test spice-check-name-without-number {a name = line with two words is an error} -body {
    errorOf {consize::spice::check here {{} {gm_S = 1e-6 S}}}
} -result {ngspice run here: log line 2 does not parse as name = number: gm_S = 1e-6 S}

test spice-check-chatter {ngspice's own lines with = pass} -body {
    consize::spice::check here {{Doing analysis at TEMP = 27.000000 and TNOM = 27.000000} {x_V = 0.5}}
} -result {x_V 0.5}

# meas lines with trailing fields
test spice-run-meas-fields {meas results with at=, from= to=, targ= trig= and with= give their values} -body {
    set values [dict get [consize::spice::run meas [caseText spice_meas.sp]] values]
    dict map {name value} $values { format %.6g $value }
} -result {peak_v 1 low_v 0 swing_v 1 mean_v 0.5 area_vs 1e-07 edge_s 8e-08 peak_at_s 1e-07\
half_v 0.5 quarter_s 2.5e-08}

test spice-check-meas-at {the value is the number after the first =, the fields are left out} -body {
    consize::spice::check here {
        {peak_v              =  8.123456e-01 at=  2.345000e-07}
        {area_vs             =  5.86731e-08 from=  2.00000e-08 to=  1.50000e-07}
        {edge_s              =  2.360728e-08 targ=  3.843905e-08 trig=  1.483177e-08}
    }
} -result {peak_v 0.8123456 area_vs 5.86731e-8 edge_s 2.360728e-8}

test spice-check-meas-garbled {a meas line with a garbled field is an error} -body {
    lmap line {
        {peak_v = 8.123456e-01 at 2.345000e-07}
        {peak_v = 8.123456e-01 at= nan}
        {peak_v = 8.123456e-01 at=}
        {peak_v = 8.123456e-01 near= 2.345000e-07}
        {peak_v = 8.123456e-01 at= 2.345000e-07 s}
        {peak_v = 8.12x6e-01 at= 2.345000e-07}
    } {
        errorOf {consize::spice::check here [list $line]}
    }
} -result {{ngspice run here: log line 1 does not parse as name = number: peak_v = 8.123456e-01 at 2.345000e-07}\
{ngspice run here: log line 1 does not parse as name = number: peak_v = 8.123456e-01 at= nan}\
{ngspice run here: log line 1 does not parse as name = number: peak_v = 8.123456e-01 at=}\
{ngspice run here: log line 1 does not parse as name = number: peak_v = 8.123456e-01 near= 2.345000e-07}\
{ngspice run here: log line 1 does not parse as name = number: peak_v = 8.123456e-01 at= 2.345000e-07 s}\
{ngspice run here: log line 1 does not parse as a number: peak_v = 8.12x6e-01 at= 2.345000e-07}}

# raw files
set rawDeck {* raw test
v1 a 0 dc 1
r1 a b 1k
r2 b 0 1k
.control
set filetype=binary
set appendwrite
dc v1 0 1 0.5
write two.raw v(b)
dc v1 0 2 1
write two.raw v(b)
.endc
.end
}

test spice-raw-two-plots {a raw file with two appended plots reads as two plots} -body {
    set folder [dict get [consize::spice::run raw $rawDeck] folder]
    set plots [consize::spice::readRaw [file join $folder two.raw]]
    set result {}
    foreach plot $plots {
        lappend result [dict get $plot points] [dict get $plot vectors v(b)]
    }
    set result
} -result {3 {0.0 0.25 0.5} 3 {0.0 0.5 1.0}}

test spice-raw-missing {a missing raw file is an error} -body {
    errorOf {consize::spice::readRaw [file join [temporaryDirectory] none.raw]}
} -match glob -result {*none.raw: no such raw file}

test spice-raw-cut-short {a raw file cut short is an error} -body {
    set folder [dict get [consize::spice::run raw $rawDeck] folder]
    set f [open [file join $folder two.raw] rb]
    set data [read $f]
    close $f
    set cut [file join [temporaryDirectory] cut.raw]
    set f [open $cut wb]
    puts -nonewline $f [string range $data 0 end-4]
    close $f
    errorOf {consize::spice::readRaw $cut}
} -match glob -result {*cut.raw: plot 'DC transfer characteristic' is cut short}

test spice-raw-garbled-header {a raw header line that does not parse is an error} -body {
    set garbled [file join [temporaryDirectory] garbled.raw]
    set f [open $garbled wb]
    puts -nonewline $f "Title: x\nPlotname: p\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nthis is not a header\nVariables:\n\t0\tv(b)\tvoltage\nBinary:\n[binary format q 1.0]"
    close $f
    errorOf {consize::spice::readRaw $garbled}
} -match glob -result {*garbled.raw: unparsed header line 'this is not a header'}

file delete -force $consize::spice::runRoot {*}[glob -nocomplain -directory [temporaryDirectory] *.raw]
cleanupTests
