# ---------------------------------------------------------------------------
# benchlib.tcl  bench measure blocks run on test decks
# ---------------------------------------------------------------------------
# tests/cases holds the decks; each run has its own folder under runBase.
set casesDir [file join [file dirname [file normalize [info script]]] cases]
set runBase [makeDirectory benchruns]

# Return the lines (indentation stripped) of the block `* measure: NAME ...` in a bench file.
proc measureBlock {bench name} {
    set f [open $bench r]
    set lines [split [read $f] \n]
    close $f
    set start -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[regexp "^\\* measure: [string map {. \\.} $name](\\s|$)" [lindex $lines $i]]} {
            set start $i
            break
        }
    }
    if {$start < 0} { error "$bench: no measure block '$name'" }
    set block {}
    for {set i [expr {$start + 1}]} {$i < [llength $lines]} {incr i} {
        set line [string trimleft [lindex $lines $i]]
        if {$line eq "* end measure"} { return $block }
        lappend block $line
    }
    error "$bench: measure block '$name' has no '* end measure'"
}

# Return the lines of a block up to and including the first line starting with prefix.
proc blockUpTo {block prefix} {
    set n [lsearch -glob $block "$prefix*"]
    if {$n < 0} { error "no line starting '$prefix' in the block" }
    lrange $block 0 $n
}

# Return a tests/cases file's text with the string map applied; fail if the map changed nothing.
proc caseText {file map} {
    set text [viewFile $file $::casesDir]
    set out [string map $map $text]
    if {[llength $map] > 0 && $out eq $text} { error "$file: the map changed nothing" }
    return $out
}

# Write case text plus control lines as a deck in its own run folder, run ngspice on it in batch
# mode there, and return its output (stdout and stderr). Fails if ngspice exits non-zero.
proc runDeck {name caseText controlLines} {
    set dir [file join $::runBase $name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    close $f
    set f [open [file join $dir deck.sp] w]
    puts $f [string trimright $caseText \n]
    puts $f ".control\n[join $controlLines \n]\n.endc\n.end"
    close $f
    set here [pwd]
    cd $dir
    try {
        set out [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    return $out
}

# Run a deck as runDeck does and fail on any line ngspice starts with "Error".
proc measureRun {name caseText controlLines} {
    set out [runDeck $name $caseText $controlLines]
    foreach line [split $out \n] {
        if {[string match Error* [string trim $line]]} { error "$name: ngspice: [string trim $line]" }
    }
    return $out
}

# Return the number ngspice printed as `name = number`; fail if there is none.
proc printed {out name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $out -> v] || ![string is double -strict $v]} {
        error "no $name printed"
    }
    return $v
}

# Hand value and check: |measured/expected - 1| <= tol; prints both numbers.
proc near {what measured expected tol} {
    puts "$what: measured $measured, expected $expected"
    expr {abs($measured / $expected - 1) <= $tol}
}

