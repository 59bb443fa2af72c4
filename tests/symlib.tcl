# ---------------------------------------------------------------------------
# symlib.tcl    xschem symbol pins and netlisted instance lines
# ---------------------------------------------------------------------------

# Return the ports of `.subckt cell` in a SPICE file, continuation lines joined.
proc subcktPorts {spiceFile cell} {
    if {![file exists $spiceFile]} { error "$spiceFile: no such file" }
    set f [open $spiceFile r]
    set text [regsub -all {\n\+} [read $f] " "]
    close $f
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} continue
        if {![string equal -nocase $name $cell]} continue
        set ports {}
        foreach word $rest {
            if {[string match -nocase params:* $word] || [string first = $word] >= 0} break
            lappend ports $word
        }
        return $ports
    }
    error "$spiceFile: no .subckt $cell"
}

# Fail with the first difference between two pin lists; return nothing when equal.
proc comparePins {expected got} {
    set n [llength $expected]
    for {set i 0} {$i < $n} {incr i} {
        if {$i >= [llength $got]} {
            error "pin [expr {$i + 1}] ([lindex $expected $i]) missing:\
                [llength $got] pins where $n were expected"
        }
        if {[lindex $got $i] ne [lindex $expected $i]} {
            error "pin [expr {$i + 1}]: expected [lindex $expected $i], got [lindex $got $i]"
        }
    }
    if {[llength $got] > $n} {
        error "extra pins after pin $n: [lrange $got $n end]"
    }
}

# Return the pins of a symbol file in file order, one dict a B 5 line.
proc symbolPins {symFile} {
    if {![file exists $symFile]} { error "$symFile: no such symbol" }
    set f [open $symFile r]
    set lines [split [read $f] \n]
    close $f
    set pins {}
    foreach line $lines {
        if {![string match {B 5 *} $line]} continue
        if {![regexp {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}\s*$} $line -> props]} {
            error "$symFile: pin line not read: $line"
        }
        set pin [dict create name "" dir "" pinnumber "" descr ""]
        foreach {-> key value} [regexp -all -inline {(\w+)=("[^"]*"|\S+)} $props] {
            dict set pin $key [string trim $value \"]
        }
        lappend pins $pin
    }
    return $pins
}

# Return the type and format attributes of a symbol's K block.
proc symbolKind {symFile} {
    set f [open $symFile r]
    set text [read $f]
    close $f
    if {![regexp {\nK \{(.*?)\n\}\n} $text -> block]} {
        error "$symFile: no K block"
    }
    set type ""
    set format ""
    regexp {(?:^|\s)type=(\S+)} $block -> type
    regexp {(?:^|\s)format="([^"]*)"} $block -> format
    dict create type $type format $format
}

# Return the path of xschem on PATH; fail when there is none.
proc findXschem {} {
    foreach dir [split [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}] :] {
        if {$dir eq ""} continue
        set path [file join $dir xschem]
        if {[file isfile $path] && [file executable $path]} { return $path }
    }
    error "xschem is not on PATH: the symbols cannot be netlisted"
}

# Netlist a schematic in batch mode into outDir and return the netlist's path.
proc netlistSchematic {schematic libraryDirs outDir} {
    set xschem [findXschem]
    file mkdir $outDir
    set netlist [file join $outDir [file rootname [file tail $schematic]].spice]
    file delete $netlist

    # Every run gets a HOME of its own with a .xschem folder, and keeps its undo
    # in memory. Runs without either can exit with no netlist when several start
    # at once, and CI runs with an empty HOME.
    set home [file join $outDir home]
    file mkdir [file join $home .xschem]

    set rcFile [file join $outDir xschemrc]
    set f [open $rcFile w]
    puts $f [list set XSCHEM_LIBRARY_PATH [join $libraryDirs :]]
    puts $f {append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library}
    puts $f [list set netlist_dir $outDir]
    close $f

    set code [catch {
        exec env HOME=$home $xschem -n -s -q -x --rcfile $rcFile --tcl {set undo_type memory} \
            -o $outDir $schematic < /dev/null 2>@1
    } out opts]
    set said [expr {[string trim $out] eq "" ? "no output" : [string trim $out]}]
    if {$code} {
        set status [lindex [dict get $opts -errorcode] 2]
        error "xschem exited $status on $schematic: $said"
    }
    if {![file exists $netlist]} {
        error "xschem wrote no netlist for $schematic: $said"
    }
    set f [open $netlist r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[string tolower [lindex $lines end]] ne ".end"} {
        error "$netlist: cut off, no .end line"
    }
    return $netlist
}

# Return the words of instance name's line in a netlist; fail when there is none.
proc instanceLine {netlist name} {
    set f [open $netlist r]
    set lines [split [regsub -all {\n\+} [read $f] " "] \n]
    close $f
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $name]} { return $words }
    }
    error "$netlist: no instance line $name (symbol not found?)"
}

# Return the files a netlist includes, in order.
proc netlistIncludes {netlist} {
    set f [open $netlist r]
    set text [read $f]
    close $f
    set files {}
    foreach {-> file} [regexp -all -inline -nocase -line {^\s*\.include\s+(\S+)} $text] {
        lappend files [string trim $file {"'}]
    }
    return $files
}

# Check that instance name netlists as `name <ports in order> cell`.
proc checkInstance {netlist name cell ports} {
    set words [instanceLine $netlist $name]
    if {[lindex $words end] ne $cell} {
        error "$name ends with '[lindex $words end]', not the cell name $cell"
    }
    comparePins $ports [lrange $words 1 end-1]
}
