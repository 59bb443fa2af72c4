# ---------------------------------------------------------------------------
# spice.tcl     ngspice batch runs and their outputs
# ---------------------------------------------------------------------------

namespace eval consize::spice {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # the simulator, and the folder that holds one fresh folder a run
    variable ngspice ngspice
    variable runRoot [file join $root build runs]

    # .spiceinit of every run folder: the kit's compatibility mode, one thread
    variable initLines {
        set ngbehavior=hsa
        set ng_nomodcheck
        set num_threads=1
    }

    # log lines that end a run as failed
    variable failPatterns {
        {^\s*Error}
        {[Ee]rror:}
        {aborted}
        {[Tt]imestep too small}
        {iteration limit}
        {[Tt]oo many iterations}
        {stepping failed}
        {[Ss]ingular matrix}
        {no convergence}
        {[Uu]nknown subckt}
        {[Uu]ndefined parameter}
        {no simulations run}
        {[Cc]annot open}
        {[Cc]ould not find}
    }

    # fields that meas prints after the value: at= (max, min), from= to= (pp, avg,
    # integ, rms), targ= trig= (trig-targ), with= (max_at)
    variable measFields {at from to targ trig with}

    variable counter 0
}

# Return a fresh folder under the run root for a run called name.
proc consize::spice::freshFolder {name} {
    variable runRoot
    variable counter
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        error "run name '$name' is not a plain word"
    }
    file mkdir $runRoot
    while 1 {
        set folder [file join $runRoot [format %s.%d.%d $name [pid] [incr counter]]]
        if {![file exists $folder]} {
            file mkdir $folder
            return $folder
        }
    }
}

# Write text to path through a temporary file in the same folder, then rename.
proc consize::spice::writeAtomic {path text {translation auto}} {
    file mkdir [file dirname $path]
    set tmp $path.tmp.[pid]
    set f [open $tmp w]
    fconfigure $f -translation $translation
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
    return $path
}

# Write rows (dicts) as CSV to path: a comment line, the columns, then one
# line a row, numbers with six significant digits.
proc consize::spice::writeCsv {path comment columns rows} {
    set text "# $comment\n"
    append text [join $columns ,] \n
    foreach row $rows {
        set fields {}
        foreach c $columns {
            set v [dict get $row $c]
            lappend fields [expr {[string is double -strict $v] ? [format %.6g $v] : $v}]
        }
        append text [join $fields ,] \n
    }
    writeAtomic $path $text
}

# Run deck (the text of a SPICE deck) in batch mode in a fresh folder.
# Return a dict: folder, log (the lines of stdout and stderr), values (the
# name = number lines in their order, as a dict).
proc consize::spice::run {name deck} {
    variable ngspice
    variable initLines
    set folder [freshFolder $name]
    set init {}
    foreach line [split [string trim $initLines] \n] {
        append init [string trim $line] \n
    }
    writeAtomic [file join $folder .spiceinit] $init
    writeAtomic [file join $folder run.sp] $deck
    set logPath [file join $folder ngspice.log]

    set oldDir [pwd]
    set hadOmp [info exists ::env(OMP_NUM_THREADS)]
    if {$hadOmp} { set oldOmp $::env(OMP_NUM_THREADS) }
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    set code [catch {exec $ngspice -b run.sp >& ngspice.log} msg opts]
    cd $oldDir
    if {$hadOmp} { set ::env(OMP_NUM_THREADS) $oldOmp } else { unset ::env(OMP_NUM_THREADS) }

    set log {}
    if {[file exists $logPath]} {
        set f [open $logPath r]
        set log [split [read $f] \n]
        close $f
    }
    if {$code != 0} {
        set why [lindex [dict get $opts -errorcode] 0]
        error "ngspice run $folder failed ($why): [tail $log]"
    }
    return [dict create folder $folder log $log values [check $folder $log]]
}

# Return the last lines of a log, joined for an error message.
proc consize::spice::tail {log {count 6}} {
    set lines {}
    foreach line $log {
        if {[string trim $line] ne ""} { lappend lines [string trim $line] }
    }
    join [lrange $lines end-[expr {$count - 1}] end] " | "
}

# Check the log of the run in folder; return its name = number lines as a dict.
proc consize::spice::check {folder log} {
    variable failPatterns
    set values [dict create]
    set number 0
    foreach line $log {
        incr number
        foreach pattern $failPatterns {
            if {[regexp -- $pattern $line]} {
                error "ngspice run $folder failed at log line $number: [string trim $line]"
            }
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.\[\]@:()-]*)\s+=\s+(\S+)(.*)$} $line -> key text rest]} {
            if {![isNumber $text]} {
                error "ngspice run $folder: log line $number does not parse as a number: [string trim $line]"
            }
            if {![isMeasTail $rest]} {
                error "ngspice run $folder: log line $number does not parse as name = number: [string trim $line]"
            }
            dict set values $key [expr {double($text)}]
        } elseif {[regexp {^\s*[A-Za-z_][A-Za-z0-9_.]*\s*=} $line]} {
            error "ngspice run $folder: log line $number does not parse as name = number: [string trim $line]"
        }
    }
    return $values
}

# Return 1 when rest, what follows the value on a result line, is empty or
# meas fields (at= 2.345e-07), each of a known name and with a number.
proc consize::spice::isMeasTail {rest} {
    variable measFields
    set rest [string trim $rest]
    while {$rest ne ""} {
        if {![regexp {^([a-z]+)=\s*(\S+)\s*(.*)$} $rest -> field text rest]} { return 0 }
        if {$field ni $measFields || ![isNumber $text]} { return 0 }
    }
    return 1
}

# Return 1 when text is a finite number.
proc consize::spice::isNumber {text} {
    if {![string is double -strict $text]} { return 0 }
    if {[string match -nocase *nan* $text] || [string match -nocase *inf* $text]} { return 0 }
    return 1
}

# Read the binary raw file at path (one or more plots, as ngspice's write
# with appendwrite makes them). Return a list of plots, each a dict:
# name (the plot name), points, vectors (a dict vector name -> list of values).
proc consize::spice::readRaw {path} {
    if {![file isfile $path]} {
        error "$path: no such raw file"
    }
    set f [open $path rb]
    set data [read $f]
    close $f

    # The headers are searched in a text copy: string commands on the binary
    # object itself would convert all of it back and forth at every plot.
    set text [encoding convertfrom iso8859-1 $data]
    set plots {}
    set at 0
    set size [string length $data]
    while {$at < $size} {
        set mark [string first "Binary:\n" $text $at]
        if {$mark < 0} {
            error "$path: plot at byte $at has no Binary: section"
        }
        set header [split [string range $text $at [expr {$mark - 1}]] \n]
        set fields [dict create]
        set names {}
        set inVariables 0
        foreach line $header {
            if {$inVariables} {
                set parts [regexp -all -inline {\S+} $line]
                if {[llength $parts] >= 3 && [string is integer -strict [lindex $parts 0]]} {
                    # the writer wraps device parameters as i(@...) or v(@...)
                    set name [lindex $parts 1]
                    regexp {^[iv]\((@.*)\)$} $name -> name
                    lappend names $name
                    continue
                }
                if {[string trim $line] eq ""} continue
                error "$path: unparsed variable line '$line'"
            }
            if {[regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
                if {$key eq "Variables"} {
                    set inVariables 1
                } else {
                    dict set fields $key [string trim $value]
                }
            } elseif {[string trim $line] ne ""} {
                error "$path: unparsed header line '$line'"
            }
        }
        foreach key {Plotname Flags {No. Variables} {No. Points}} {
            if {![dict exists $fields $key]} {
                error "$path: plot at byte $at has no '$key' line"
            }
        }
        set count [dict get $fields {No. Variables}]
        set points [dict get $fields {No. Points}]
        if {![string is integer -strict $count] || ![string is integer -strict $points]
                || $count != [llength $names]} {
            error "$path: plot '[dict get $fields Plotname]' has a garbled variable count"
        }
        if {[dict get $fields Flags] ne "real"} {
            error "$path: plot '[dict get $fields Plotname]' is not real ([dict get $fields Flags])"
        }
        set start [expr {$mark + 8}]
        set bytes [expr {8 * $count * $points}]
        if {$start + $bytes > $size} {
            error "$path: plot '[dict get $fields Plotname]' is cut short"
        }
        binary scan $data @${start}q[expr {$count * $points}] values
        set vectors [dict create]
        for {set k 0} {$k < $count} {incr k} {
            set column {}
            for {set p $k} {$p < $count * $points} {incr p $count} {
                lappend column [lindex $values $p]
            }
            dict set vectors [lindex $names $k] $column
        }
        lappend plots [dict create name [dict get $fields Plotname] points $points vectors $vectors]
        set at [expr {$start + $bytes}]
        while {$at < $size && [string index $text $at] eq "\n"} { incr at }
    }
    if {[llength $plots] == 0} {
        error "$path: no plot"
    }
    return $plots
}
