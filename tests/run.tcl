# ---------------------------------------------------------------------------
# run.tcl    test runner: every suite in its own tclsh
# ---------------------------------------------------------------------------

# Listed misses (tests/misses.txt, name TAB reason) that fail are printed and
# not counted; a listed miss that passes, or is not found, counts as failed.
# A skipped test counts as failed, because a check that can't run fails.

set testsDir [file dirname [file normalize [info script]]]
set root [file dirname $testsDir]

# Child side: run one test file under tcltest and write one result line per test to resFile.
proc child {file resFile tmpDir} {
    global root
    set ::argv {}
    set ::argc 0
    set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
    package require tcltest
    tcltest::configure -tmpdir $tmpDir -testdir [file dirname $file]
    set res [open $resFile w]
    fconfigure $res -buffering line
    set ::childRes $res
    rename ::tcltest::test ::tcltest::TestOriginal
    # Run one test as tcltest does, then record whether it passed, failed or was skipped.
    proc ::tcltest::test {name args} {
        variable numTests
        variable testLevel
        if {[info exists testLevel] && $testLevel > 0} {
            return [uplevel 1 [list ::tcltest::TestOriginal $name {*}$args]]
        }
        foreach k {Passed Failed Skipped} {
            set before($k) [expr {[info exists numTests($k)] ? $numTests($k) : 0}]
        }
        set code [catch {uplevel 1 [list ::tcltest::TestOriginal $name {*}$args]} out opts]
        set outcome fail
        if {$numTests(Passed) > $before(Passed)} { set outcome pass }
        if {$numTests(Skipped) > $before(Skipped)} { set outcome skip }
        if {$numTests(Failed) > $before(Failed) || $code != 0} { set outcome fail }
        puts $::childRes [list $outcome $name]
        return -options $opts $out
    }
    if {[catch {uplevel #0 [list source $file]} msg]} {
        puts $::childRes [list loaderror $msg]
    }
    puts $::childRes [list done]
    close $res
    exit 0
}

# Read tests/misses.txt into a dict name -> reason.
proc readMisses {path} {
    set misses {}
    if {![file exists $path]} { return $misses }
    set f [open $path r]
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        set tab [string first \t $line]
        if {$tab < 0} {
            error "$path: line without a tab between name and reason: $line"
        }
        dict set misses [string range $line 0 $tab-1] [string trim [string range $line $tab+1 end]]
    }
    close $f
    return $misses
}

# Return how many suites run at once: JOBS, else the core count, else 1.
proc jobCount {} {
    if {[info exists ::env(JOBS)]} {
        if {![string is integer -strict $::env(JOBS)] || $::env(JOBS) < 1} {
            puts "FAILED: JOBS '$::env(JOBS)' is not a positive whole number"
            puts "0 passed, 1 failed"
            exit 1
        }
        return $::env(JOBS)
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Copy what suite k's pipe gives to its output file; at its end record the
# exit code and take the suite off the running list.
proc drain {k} {
    global pipe output
    puts -nonewline $output($k) [read $pipe($k)]
    if {![eof $pipe($k)]} return
    close $output($k)
    fconfigure $pipe($k) -blocking 1
    if {[catch {close $pipe($k)} msg]} {
        set ::exitCode($k) 1
        set ::exitText($k) $msg
    } else {
        set ::exitCode($k) 0
        set ::exitText($k) ""
    }
    set at [lsearch -exact $::running $k]
    set ::running [lreplace $::running $at $at]
}

# Start suite k in a child whose output goes to outFile.
proc start {k file resFile tmpDir outFile} {
    global pipe output
    set output($k) [open $outFile w]
    set pipe($k) [open |[list [info nameofexecutable] [info script] --child $file $resFile \
        $tmpDir 2>@1] r]
    fconfigure $pipe($k) -blocking 0
    fileevent $pipe($k) readable [list drain $k]
    lappend ::running $k
}

# Parent side: run each file in a child, tally the results, print the summary.
proc main {files} {
    global testsDir
    set all [expr {[llength $files] == 0}]
    if {$all} {
        set files [lsort [glob -nocomplain -directory $testsDir *.test]]
    }
    if {[llength $files] == 0} {
        puts "FAILED: no test files found in $testsDir"
        puts "0 passed, 1 failed"
        exit 1
    }
    set misses [readMisses [file join $testsDir misses.txt]]
    set tmpBase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set scratch [file join $tmpBase consize-tests-[pid]]
    file delete -force $scratch
    file mkdir [file join $scratch home]
    set ::env(HOME) [file join $scratch home]
    set passed 0
    set failed 0
    set seen {}
    # Suites run JOBS at a time (the core count by default), each into its own
    # output file, and are reported in order.
    set jobs [jobCount]
    set ::running {}
    set i 0
    foreach file $files {
        set file [file normalize $file]
        incr i
        set resFile($i) [file join $scratch $i.results]
        set outFile($i) [file join $scratch $i.out]
        set tmpDir [file join $scratch $i.tmp]
        file mkdir $tmpDir
        set tail($i) [file tail $file]
        while {[llength $::running] >= $jobs} {
            vwait ::running
        }
        start $i $file $resFile($i) $tmpDir $outFile($i)
    }
    while {[llength $::running] > 0} {
        vwait ::running
    }
    for {set k 1} {$k <= $i} {incr k} {
        puts "==== $tail($k)"
        set f [open $outFile($k) r]
        puts -nonewline [read $f]
        close $f
        flush stdout
        set lines {}
        if {[file exists $resFile($k)]} {
            set f [open $resFile($k) r]
            set lines [split [string trim [read $f]] \n]
            close $f
        }
        if {$::exitCode($k) != 0 || [lindex $lines end] ne "done"} {
            puts "FAILED: $tail($k): the test file did not run to its end: $::exitText($k)"
            incr failed
        }
        foreach line $lines {
            set rest [lassign $line outcome name]
            switch -- $outcome {
                done { continue }
                loaderror {
                    puts "FAILED: $tail($k): error while loading: $name"
                    incr failed
                    continue
                }
            }
            dict set seen $name 1
            if {[dict exists $misses $name]} {
                if {$outcome eq "pass"} {
                    puts "listed miss now passes: $name"
                    incr failed
                } else {
                    puts "miss: $name: [dict get $misses $name]"
                }
            } elseif {$outcome eq "pass"} {
                incr passed
            } else {
                puts "FAILED: $tail($k): $name ([expr {$outcome eq {skip} ? {skipped} : {failed}}])"
                incr failed
            }
        }
    }
    dict for {name reason} $misses {
        if {$all && ![dict exists $seen $name]} {
            puts "listed miss not found: $name"
            incr failed
        }
    }
    file delete -force $scratch
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

if {[lindex $argv 0] eq "--child"} {
    child {*}[lrange $argv 1 end]
} else {
    main $argv
}
