# ---------------------------------------------------------------------------
# datasheet.test    consize datasheet: figures, inputs, plots and --check
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

set cases [file join $root tests cases datasheet]
set bin [file join $root bin consize]
set projects 0

# Return the error message of script, or "no error".
proc errorOf {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# Return the text of a file.
proc readText {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Write text to a file, making its folder.
proc writeText {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Apply a string map to a file; fail if nothing changed.
proc edit {path map} {
    set text [readText $path]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "edit [file tail $path]: the map changed nothing"
    }
    writeText $path $changed
}

# the test layout, drawn once
set gds [file join [temporaryDirectory] csa.gds]
if {![info exists ::env(PYTHON_EXE)] || [catch {exec $::env(PYTHON_EXE) [file join $cases gds.py] $gds 2>@1} msg]} {
    set gds "no test layout: [expr {[info exists msg] ? $msg : {PYTHON_EXE is not set}}]"
}

# Make a project folder from the cases, committed to its own git
# repository; return its path.
proc project {} {
    global cases gds projects
    set dir [file join [temporaryDirectory] project[incr projects]]
    file delete -force $dir
    foreach {from to} {
        amp.toml         signoff/amp.toml
        amp.limits.toml  signoff/amp.limits.toml
        report.json      build/signoff/amp/report.json
        values.csv       build/signoff/amp/spec/values.csv
        out_4ke.txt      build/signoff/amp/spec/va/tt/out_4ke.txt
        out_20ke.txt     build/signoff/amp/spec/va/tt/out_20ke.txt
        csa.sym          cells/csa/csa.sym
        sizes.tcl        cells/csa/sizes.tcl
        tt_27.csv        build/tables/pfet_01v8/tt_27.csv
    } {
        file mkdir [file dirname [file join $dir $to]]
        file copy [file join $cases $from] [file join $dir $to]
    }
    if {![file isfile $gds]} {
        error $gds
    }
    file mkdir [file join $dir build gds]
    file copy $gds [file join $dir build gds csa.gds]
    writeText [file join $dir .gitignore] "build/\n"
    exec git -C $dir init -q
    exec git -C $dir add -A
    exec git -C $dir -c user.name=tests -c user.email=tests@nokit commit -q -m cases
    return $dir
}

# Run consize datasheet in dir; return {exit-code output}.
proc datasheet {dir args} {
    global bin
    set here [pwd]
    cd $dir
    set code [catch {exec [info nameofexecutable] $bin datasheet {*}$args 2>@1} output]
    cd $here
    list $code [regsub {\nchild process exited abnormally$} $output {}]
}

# Run consize datasheet in dir; return the exit code and the output as one string.
proc outcome {dir args} {
    lassign [datasheet $dir {*}$args] code output
    return "$code $output"
}

# Return the lines of the datasheet at path that start with prefix.
proc linesOf {path prefix} {
    lmap line [split [readText $path] \n] {
        if {![string match "$prefix*" $line]} continue
        set line
    }
}

# numbers
test datasheet-sig-plain {four significant digits in plain notation} -body {
    lmap x {97.231320626 0.010457934 11352.0192 1377.8863 3.52 9.99996 -0.0012346 0 1.2e-7 5e5} {
        consize::datasheet::sig $x
    }
} -result {97.23 0.01046 11350 1378 3.520 10.00 -0.001235 0 0.0000001200 500000}

test datasheet-plain-limits {limits as written, without trailing zeros} -body {
    lmap x {80 1.0 0.005 120 2e-6} {consize::datasheet::plain $x}
} -result {80 1 0.005 120 0.000002}

test datasheet-median {median of an odd and an even count} -body {
    list [consize::datasheet::median {3 1 2}] [consize::datasheet::median {98 104 81.2 83}]
} -result {2 90.5}

test datasheet-sigma-hand {standard deviation of known values, n - 1} -body {
    # 90, 96, 93: mean 93, squares 9 + 9 + 0 = 18, 18 / 2 = 9
    consize::datasheet::sigma {90 96 93}
} -result 3.0

test datasheet-sigma-one-value {one value has no standard deviation} -body {
    errorOf {consize::datasheet::sigma {5}}
} -result {a standard deviation needs two values, not 1}

test datasheet-margin-two-sided {the nearer bound of a two-sided limit, either side} -body {
    set row {min 80 max 120}
    list [consize::datasheet::margin $row 81.2] [consize::datasheet::margin $row 118] \
        [consize::datasheet::margin $row 79] [consize::datasheet::margin {max 40} 41]
} -result {{1.2000000000000028 80} {2 120} {-1 80} {-1 40}}

test datasheet-worst-both-orders {the worst value is found whatever the order} -body {
    set row {min 80 max 120}
    set a {{where ss value 81.2} {where ff value 118} {where tt value 101}}
    set b [lreverse $a]
    list [dict get [consize::datasheet::worst $row $a] where] \
        [dict get [consize::datasheet::worst $row $b] where] \
        [dict get [consize::datasheet::worst {max 1} {{where a value 0.5} {where b value 0.2}}] where] \
        [dict get [consize::datasheet::worst {max 1} {{where b value 0.2} {where a value 0.5}}] where]
} -result {ss ss a a}

test datasheet-worst-past-limit {a value past the limit is worse than one just inside} -body {
    set row {min 40}
    dict get [consize::datasheet::worst $row {{where a value 40.5} {where b value 39.9} {where c value 41}}] where
} -result b

# TOML subset
test datasheet-toml-values {strings, numbers, booleans, arrays, inline tables and comments} -body {
    set path [makeFile {# a comment
top = "a # b" # trailing
[table]
n = -1.5e-3
flag = true
list = ["x", 'y', 3]
at = {temp = [-40, 125], vdd = 1.0}
[[row]]
name = "one\"quoted\""
[[row]]
name = "two"
} toml1.toml]
    set doc [consize::datasheet::readToml $path]
    list [dict get $doc top] [dict get $doc table n] [dict get $doc table flag] \
        [dict get $doc table list] [dict get $doc table at] [expr {[lmap r [dict get $doc row] {dict get $r name}] eq [list {one"quoted"} two]}]
} -result {{a # b} -1.5e-3 1 {x y 3} {temp {-40 125} vdd 1.0} 1}

test datasheet-toml-unparsed {an unparsed line fails, naming file and line} -body {
    set path [makeFile "kind = \"analog\"\n\n\[\[spec\]\]\nname = \"gain\"\nmin 80\n" toml2.toml]
    errorOf {consize::datasheet::readToml $path}
} -match glob -result {*toml2.toml: line 5 does not parse: min 80}

test datasheet-toml-bad-value {a value outside the subset fails, naming file and line} -body {
    set path [makeFile "a = 1\nlist = \[\n  1,\n\]\n" toml3.toml]
    errorOf {consize::datasheet::readToml $path}
} -match glob -result {*toml3.toml: line 2: array without its closing bracket*}

test datasheet-toml-real-files {signoff/csa.toml and its limits file are read whole} -body {
    set setup [consize::datasheet::readConfig $root signoff/csa.toml]
    list [dict get $setup name] [dict get $setup files] [llength [dict get $setup corners]] \
        [lmap row [dict get $setup rows] {
            if {![dict get $row locked]} continue
            dict get $row name
        }] \
        [lmap row [dict get $setup rows] {
            if {[dict get $row locked]} continue
            dict get $row name
        }]
} -result {csa {signoff/csa.toml signoff/csa.limits.toml} 15 {gain inl enc rise idd width height va_gain va_rise recovery_linearity baseline_spread psrr fe55_calibration} {gain_corners rise_corners enc_corners idd_corners}}

# the good case
set good [project]
set goodRun [datasheet $good signoff/amp.toml]
set sheet [file join $good doc amp-datasheet.md]

test datasheet-good-runs {the good case writes the datasheet and four plots} -body {
    list [lindex $goodRun 0] [lsort [glob -tails -directory [file join $good doc amp-datasheet] *.png]]
} -result {0 {gm_id.png layout.png out_20ke.png out_4ke.png}}

test datasheet-good-first-line {the first line says it is generated, by what and from what} -body {
    lindex [split [readText $sheet] \n] 0
} -result {<!-- generated by consize datasheet signoff/amp.toml from signoff/amp.toml, signoff/amp.limits.toml, build/signoff/amp/report.json and build/signoff/amp/spec/values.csv; do not edit -->}

test datasheet-good-gain {two-sided row: median at tt, sigma per condition, worst near the lower bound} -body {
    # corners (gain_corners): tt 98 104, ss 81.2 83, ff 118 117; typical (98 + 104) / 2 = 101
    # samples: condition 1 100 102 104 (sigma 2), condition 2 90 96 93 (sigma 3)
    # worst: ss 81.2, 1.2 above 80 (1.5 %); ff 118 is 2 below 120
    linesOf $sheet "| gain |"
} -result {{| gain | 80 to 120 | 81.20 | 101.0 | 118.0 | 3.000 (3) | ss | 1.200 (1.500 %) | mV/fC | met |}}

test datasheet-good-rise {the margin comes from a sample when it is worse than every corner} -body {
    # corners 25 30 20: worst ss; samples 26 35 27: 35 is 5 below 40 (12.5 %)
    # sigma of 26 35 27: mean 29.333, squares 11.111 + 32.111 + 5.444 = 48.667, sqrt(48.667 / 2) = 4.933
    linesOf $sheet "| rise |"
} -result {{| rise | at most 40 | 20.00 | 25.00 | 30.00 | 4.933 (3) | ss | 5.000 (12.50 %) | ns | met |}}

test datasheet-good-corner-row {a row with corner values alone: least, greatest, worst} -body {
    linesOf $sheet "| inl |"
} -result {{| inl | at most 1 | 0.2000 | 0.3000 | 0.5000 | - | ss | 0.5000 (50.00 %) | % of full scale | met |}}

test datasheet-good-geometry-pending {free-text where, and a pending row with its reason} -body {
    concat [linesOf $sheet "| width |"] [linesOf $sheet "| va_gain |"]
} -result {{| width | at most 40 | 37.50 | 37.50 | 37.50 | - | the bounding box of csa | 2.500 (6.250 %) | um | met |} {| va_gain | at most 10 | 4.000 | 4.000 | 4.000 | - | tt | 6.000 (60.00 %) | % | pending (not built yet: the model) |}}

test datasheet-good-folded {the project's corner rows are folded in, not listed twice} -body {
    list [llength [linesOf $sheet "| gain_corners |"]] [llength [linesOf $sheet "| rise_corners |"]] \
        [llength [linesOf $sheet "| gain |"]]
} -result {0 0 1}

test datasheet-good-stretch {stretch rows: met, and missed by how much} -body {
    # psrr: ss 38 against at least 40, missed by 2 dB (5 % of 40)
    concat [linesOf $sheet "| psrr |"] [linesOf $sheet "| baseline_spread |"]
} -result {{| psrr | at least 40 | 38.00 | ss | dB | missed by 2.000 dB (5.000 %) |} {| baseline_spread | at most 0.005 | 0.004000 | tt, sigma of 3 samples | V | met |}}

test datasheet-good-pins {pins in pin-number order with their descriptions} -body {
    concat [linesOf $sheet "| IN |"] [linesOf $sheet "| OUT |"] [linesOf $sheet "| VDD |"]
} -result {{| IN | 1 | in | detector input |} {| OUT | 2 | out | output, rises by Q/Cf |} {| VDD | 3 | inout | 1.8 V supply, "quoted" word |}}

test datasheet-good-area {width, height and area of both cells} -body {
    concat [linesOf $sheet "| csa |"] [linesOf $sheet "| csa_bias |"]
} -result {{| csa | 37.50 | 38.25 | 1406 |} {| csa_bias | - | - | 12350 |}}

test datasheet-good-gm-id-caption {the plot takes the vds nearest 1.2 V at vsb 0} -body {
    linesOf $sheet "Figure 3."
} -result {{Figure 3. gm/ID against ID/W of one unit of m1 at tt, 27 C, VSB = 0 and VDS = 1.25 V (the table's VDS nearest 1.2 V, voltages and currents as magnitudes), from build/tables/pfet_01v8/tt_27.csv (consize characterise).}}

test datasheet-good-run {the run section: commit, version, verdict, command} -body {
    set commit [exec git -C $good rev-parse --short HEAD]
    string map [list $commit COMMIT] [lrange [linesOf $sheet "- "] end-3 end]
} -match glob -result {{- Date: 20??-??-?? ??:?? UTC} {- Commit: COMMIT} {- Sign-off: signoff 1.6c, verdict OPEN} {- Datasheet: consize datasheet signoff/amp.toml}}

test datasheet-good-no-absolute-path {no absolute path and no seconds in the text} -body {
    set text [readText $sheet]
    list [string first $good $text] [regexp {[0-9]+:[0-9]+:[0-9]+} $text] [string first "seconds" $text]
} -result {-1 0 -1}

test datasheet-gm-id-points {the input device's points: its l and wf, vsb 0, vds 1.25, ID/W above 0} -body {
    set gmid [consize::datasheet::readGmId $good csa]
    list [dict get $gmid name] [dict get $gmid device] [dict get $gmid vds] [dict get $gmid points]
} -result {m1 pfet_01v8 1.25 {{0.01 25} {0.1 20} {1 15} {10 10}}}

test datasheet-date-utc {the Date line is the report's modification time in UTC} -body {
    set dir [project]
    file mtime [file join $dir build signoff amp report.json] [clock scan "2024-01-02 03:04:05" -gmt 1]
    datasheet $dir signoff/amp.toml
    linesOf [file join $dir doc amp-datasheet.md] "- Date: "
} -result {{- Date: 2024-01-02 03:04 UTC}}

test datasheet-uncommitted {an input that differs from the commit is said on the Commit line} -body {
    set dir [project]
    set path [file join $dir cells csa sizes.tcl]
    set text [readText $path]
    writeText $path "$text# before\n"
    exec git -C $dir -c user.name=tests -c user.email=tests@nokit commit -q -a -m before
    writeText $path $text
    datasheet $dir signoff/amp.toml
    linesOf [file join $dir doc amp-datasheet.md] "- Commit: "
} -match glob -result {{- Commit: * with uncommitted changes}}

test datasheet-reversed-values {least, greatest and worst do not depend on the order of values.csv} -body {
    set dir [project]
    set path [file join $dir build signoff amp spec values.csv]
    set lines [split [string trim [readText $path]] \n]
    writeText $path [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]\n
    lassign [datasheet $dir signoff/amp.toml] code output
    set sheetB [file join $dir doc amp-datasheet.md]
    list $code [linesOf $sheetB "| gain |"] [linesOf $sheetB "| inl |"] [linesOf $sheetB "| psrr |"]
} -result {0 {{| gain | 80 to 120 | 81.20 | 101.0 | 118.0 | 3.000 (3) | ss | 1.200 (1.500 %) | mV/fC | met |}} {{| inl | at most 1 | 0.2000 | 0.3000 | 0.5000 | - | ss | 0.5000 (50.00 %) | % of full scale | met |}} {{| psrr | at least 40 | 38.00 | ss | dB | missed by 2.000 dB (5.000 %) |}}}

test datasheet-just-past {a value just past its limit gives a negative margin and the missed status} -body {
    set dir [project]
    edit [file join $dir build signoff amp spec values.csv] {inl,ss,0.5, inl,ss,1.001,}
    edit [file join $dir build signoff amp report.json] \
        {{"name": "inl", "status": "pass"} {"name": "inl", "status": "fail"}}
    lassign [datasheet $dir signoff/amp.toml] code output
    list $code [linesOf [file join $dir doc amp-datasheet.md] "| inl |"]
} -result {0 {{| inl | at most 1 | 0.2000 | 0.3000 | 1.001 | - | ss | -0.001000 (-0.1000 %) | % of full scale | missed |}}}

test datasheet-folded-missed {a missed corner row shows on its locked row} -body {
    set dir [project]
    edit [file join $dir build signoff amp report.json] \
        {{"name": "gain_corners", "status": "pass"} {"name": "gain_corners", "status": "fail"}}
    lassign [datasheet $dir signoff/amp.toml] code output
    list $code [lindex [split [lindex [linesOf [file join $dir doc amp-datasheet.md] "| gain |"] 0] |] end-1]
} -result {0 { missed (gain_corners) }}

# failures
test datasheet-missing-report {a missing report.json fails} -body {
    set dir [project]
    file delete [file join $dir build signoff amp report.json]
    outcome $dir signoff/amp.toml
} -match glob -result {1 *build/signoff/amp/report.json: no such file*}

test datasheet-garbled-report {a report.json that is not JSON fails} -body {
    set dir [project]
    set path [file join $dir build signoff amp report.json]
    writeText $path [string range [readText $path] 0 400]
    outcome $dir signoff/amp.toml
} -match glob -result {1 *build/signoff/amp/report.json does not parse as JSON*}

test datasheet-missing-values {a missing values.csv fails} -body {
    set dir [project]
    file delete [file join $dir build signoff amp spec values.csv]
    outcome $dir signoff/amp.toml
} -match glob -result {1 *build/signoff/amp/spec/values.csv: no such file*}

test datasheet-garbled-values {a values.csv line that is not five CSV fields fails} -body {
    set dir [project]
    edit [file join $dir build signoff amp spec values.csv] [list "inl,ss,0.5,% of full scale,layout" {"inl,ss,0.5"}]
    outcome $dir signoff/amp.toml
} -match glob -result {1 *values.csv: line 9 does not parse as five CSV fields: "inl,ss,0.5"*}

test datasheet-row-without-figure {a row with no figure in values.csv fails} -body {
    set dir [project]
    set path [file join $dir build signoff amp spec values.csv]
    writeText $path [join [lmap line [split [readText $path] \n] {
        if {[string match inl,* $line]} continue
        set line
    }] \n]
    outcome $dir signoff/amp.toml
} -result {1 consize datasheet: row inl: no figure in values.csv}

test datasheet-figure-without-unit {a value without its unit fails} -body {
    set dir [project]
    edit [file join $dir build signoff amp spec values.csv] [list "gain,tt sample 2,96,mV/fC" "gain,tt sample 2,96,"]
    outcome $dir signoff/amp.toml
} -result {1 consize datasheet: build/signoff/amp/spec/values.csv: line 5: row gain: value 96 has no unit}

test datasheet-unequal-samples {samples that print unequal numbers of values fail} -body {
    set dir [project]
    set path [file join $dir build signoff amp spec values.csv]
    writeText $path [join [lmap line [split [readText $path] \n] {
        if {$line eq "gain,tt sample 3,93,mV/fC,layout"} continue
        set line
    }] \n]
    outcome $dir signoff/amp.toml
} -result {1 consize datasheet: row gain: the samples print unequal numbers of values (1, 2)}

test datasheet-stale-input {an input changed since the sign-off fails, naming it} -body {
    set dir [project]
    set path [file join $dir cells csa sizes.tcl]
    writeText $path "[readText $path]# changed\n"
    outcome $dir signoff/amp.toml
} -result {1 consize datasheet: build/signoff/amp/report.json: input cells/csa/sizes.tcl differs from the file the sign-off read, so the figures do not belong to this tree; run signoff run signoff/amp.toml again}

test datasheet-missing-input {an input missing now fails, naming it} -body {
    set dir [project]
    file delete [file join $dir cells csa csa.sym]
    outcome $dir signoff/amp.toml
} -match glob -result {1 *input cells/csa/csa.sym is missing now*run signoff run signoff/amp.toml again}

test datasheet-missing-wave {a missing wave file fails} -body {
    set dir [project]
    file delete [file join $dir build signoff amp spec va tt out_20ke.txt]
    outcome $dir signoff/amp.toml
} -result {1 consize datasheet: build/signoff/amp/spec/va/tt/out_20ke.txt: no such wave file}

test datasheet-garbled-wave {a wave row that is not three numbers fails} -body {
    set dir [project]
    set path [file join $dir build signoff amp spec va tt out_4ke.txt]
    writeText $path "[readText $path] 1.2e-07 0.9\n"
    outcome $dir signoff/amp.toml
} -match glob -result {1 *out_4ke.txt: line 14 is not three numbers*}

test datasheet-pin-without-descr {a symbol pin without descr fails} -body {
    set dir [project]
    set path [file join $dir cells csa csa.sym]
    edit $path {{ descr="detector input"} {}}
    # The symbol is an input of the report, so its new hash is recorded there.
    package require sha256
    package require json
    edit [file join $dir build signoff amp report.json] [list [dict get [json::json2dict \
        [readText [file join $dir build signoff amp report.json]]] inputs cells/csa/csa.sym] \
        [sha2::sha256 -hex -filename $path]]
    outcome $dir signoff/amp.toml
} -match glob -result {1 *cells/csa/csa.sym: line 12: pin IN has no descr}

test datasheet-missing-symbol {a missing symbol fails} -body {
    set dir [project]
    set report [file join $dir build signoff amp report.json]
    edit $report [list {"cells/csa/csa.sym"} {"cells/csa/other.sym"}]
    file copy [file join $dir cells csa csa.sym] [file join $dir cells csa other.sym]
    file delete [file join $dir cells csa csa.sym]
    outcome $dir signoff/amp.toml
} -result {1 consize datasheet: cells/csa/csa.sym: no such symbol}

test datasheet-table-no-rows {a device table without the input device's l and wf fails} -body {
    set dir [project]
    set path [file join $dir build tables pfet_01v8 tt_27.csv]
    writeText $path [string map {,3.5e-07,2e-06, ,3.6e-07,2e-06,} [readText $path]]
    outcome $dir signoff/amp.toml
} -result {1 consize datasheet: build/tables/pfet_01v8/tt_27.csv: no row with l 3.5e-07 and wf 2e-06 at vsb 0 (the input device m1)}

test datasheet-no-gnuplot {without gnuplot the command fails} -body {
    set dir [project]
    set bare [file join [temporaryDirectory] bare-bin]
    file mkdir $bare
    file delete -force [file join $bare git]
    file link -symbolic [file join $bare git] [lindex [auto_execok git] 0]
    set saved $::env(PATH)
    set ::env(PATH) $bare
    set result [outcome $dir signoff/amp.toml]
    set ::env(PATH) $saved
    set result
} -result {1 consize datasheet: gnuplot: 'gnuplot' is not on PATH; the plots need gnuplot}

test datasheet-no-klayout {without KLayout's Python module the command fails} -body {
    set dir [project]
    set fake [file join [temporaryDirectory] fake-python]
    writeText $fake "#!/bin/sh\necho \"ModuleNotFoundError: No module named 'klayout'\"\nexit 1\n"
    file attributes $fake -permissions 0755
    set saved $::env(PYTHON_EXE)
    set ::env(PYTHON_EXE) $fake
    set a [outcome $dir signoff/amp.toml]
    unset ::env(PYTHON_EXE)
    set b [outcome $dir signoff/amp.toml]
    set ::env(PYTHON_EXE) $saved
    join [list $a $b] \n
} -match glob -result {1 consize datasheet: KLayout (*fake-python layout_png.py) failed: ModuleNotFoundError: No module named 'klayout'*
1 consize datasheet: PYTHON_EXE is not set*}

# --check
test datasheet-check-equal {--check with only the Date and Commit lines changed passes} -body {
    set dir [project]
    datasheet $dir signoff/amp.toml
    set path [file join $dir doc amp-datasheet.md]
    set text [regsub -line {^- Date: .*$} [readText $path] {- Date: 2000-01-01 00:00 UTC}]
    writeText $path [regsub -line {^- Commit: .*$} $text {- Commit: 0000000}]
    outcome $dir signoff/amp.toml --check
} -result {0 wrote build/datasheet/amp-datasheet.md and its plots in build/datasheet/amp-datasheet/
build/datasheet/amp-datasheet.md equals doc/amp-datasheet.md (Date and Commit lines aside)}

test datasheet-check-changed-figure {--check with a changed figure fails and prints the lines} -body {
    set dir [project]
    datasheet $dir signoff/amp.toml
    edit [file join $dir build signoff amp spec values.csv] {psrr,ss,38, psrr,ss,39,}
    outcome $dir signoff/amp.toml --check
} -match glob -result {1 *- doc/amp-datasheet.md:*: | psrr | at least 40 | 38.00 | ss | dB | missed by 2.000 dB (5.000 %) |
+ build/datasheet/amp-datasheet.md:*: | psrr | at least 40 | 39.00 | ss | dB | missed by 1.000 dB (2.500 %) |
consize datasheet: build/datasheet/amp-datasheet.md differs from doc/amp-datasheet.md*}

test datasheet-check-missing {--check without the committed datasheet fails} -body {
    set dir [project]
    outcome $dir signoff/amp.toml --check
} -match glob -result {1 consize datasheet: doc/amp-datasheet.md: no such datasheet to compare with*}

test datasheet-check-out {--check compares with the --out file and leaves it alone} -body {
    set dir [project]
    datasheet $dir signoff/amp.toml --out doc/other.md
    set before [readText [file join $dir doc other.md]]
    set result [datasheet $dir signoff/amp.toml --out doc/other.md --check]
    list [lindex $result 0] [expr {$before eq [readText [file join $dir doc other.md]]}] \
        [file isfile [file join $dir build datasheet other.md]] \
        [file isfile [file join $dir build datasheet other layout.png]] \
        [lindex [split $before \n] 0]
} -result {0 1 1 1 {<!-- generated by consize datasheet signoff/amp.toml --out doc/other.md from signoff/amp.toml, signoff/amp.limits.toml, build/signoff/amp/report.json and build/signoff/amp/spec/values.csv; do not edit -->}}

for {set k 1} {$k <= $projects} {incr k} {
    file delete -force [file join [temporaryDirectory] project$k]
}
file delete -force $gds [file join [temporaryDirectory] bare-bin] [file join [temporaryDirectory] fake-python]
cleanupTests
