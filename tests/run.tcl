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
    set i 0
    foreach file $files {
        set file [file normalize $file]
        set tail [file tail $file]
        incr i
        set resFile [file join $scratch $i.results]
        set tmpDir [file join $scratch $i.tmp]
        file mkdir $tmpDir
        puts "==== $tail"
        flush stdout
        set code [catch {
            exec [info nameofexecutable] [info script] --child $file $resFile $tmpDir \
                >@ stdout 2>@ stderr
        } msg]
        set lines {}
        if {[file exists $resFile]} {
            set f [open $resFile r]
            set lines [split [string trim [read $f]] \n]
            close $f
        }
        if {$code != 0 || [lindex $lines end] ne "done"} {
            puts "FAILED: $tail: the test file did not run to its end: $msg"
            incr failed
        }
        foreach line $lines {
            set rest [lassign $line outcome name]
            switch -- $outcome {
                done { continue }
                loaderror {
                    puts "FAILED: $tail: error while loading: $name"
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
                puts "FAILED: $tail: $name ([expr {$outcome eq {skip} ? {skipped} : {failed}}])"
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
