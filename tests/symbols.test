# ---------------------------------------------------------------------------
# symbols.test    xschem symbols netlisted against their subcircuits
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set casesDir [file join $root tests cases]

source [file join $root tests symlib.tcl]

# Return a cell's folder, symbol and subcircuit netlist.
proc cellDir {cell} { file join $::root cells $cell }
proc cellSymbol {cell} { file join [cellDir $cell] $cell.sym }
proc cellSpice {cell} { file join [cellDir $cell] $cell.spice }

# Netlist tests/cases/<cell>_top.sch with the symbol taken from libraryDir.
proc netlistTop {cell libraryDir run} {
    netlistSchematic [file join $::casesDir ${cell}_top.sch] [list $libraryDir] \
        [makeDirectory $run]
}

# Write a cell folder whose symbol has the names of two pins swapped; return the folder.
# xschem orders @pinlist by the ports of the .subckt that spice_sym_def includes,
# matched by pin name, so the copy needs the cell's netlist beside it.
proc swappedCell {cell first second} {
    set text [viewFile [cellSymbol $cell]]
    set swapped [string map [list "\{name=$first " "\{name=$second " \
        "\{name=$second " "\{name=$first "] $text]
    if {$swapped eq $text} { error "swappedCell $cell: no pin $first or $second" }
    set dir [makeDirectory swapped_$cell]
    set f [open [file join $dir $cell.sym] w]
    puts -nonewline $f $swapped
    close $f
    file copy -force [cellSpice $cell] $dir
    return $dir
}

# Write an executable stand-in for xschem that runs the shell lines given; return its folder.
proc fakeXschem {name lines} {
    set dir [makeDirectory $name]
    set path [file join $dir xschem]
    set f [open $path w]
    puts $f "#!/bin/sh\n$lines"
    close $f
    file attributes $path -permissions 0755
    return $dir
}

set csaPorts {IN OUT INJ VBL VBP VBN VCN VCP VFB VDD VSS}
set biasPorts {VBN VBP VCN VCP VFB VDD VSS}

# ---------------------------------------------------------------------------
# pin list comparison
# ---------------------------------------------------------------------------

test symbols-1.1 {equal pin lists pass} -body {
    comparePins {IN OUT INJ VDD VSS} {IN OUT INJ VDD VSS}
} -result {}

test symbols-1.2 {two pins swapped fail} -body {
    comparePins {IN OUT INJ VDD VSS} {OUT IN INJ VDD VSS}
} -returnCodes error -result {pin 1: expected IN, got OUT}

test symbols-1.3 {one pin short fails} -body {
    comparePins {IN OUT INJ VDD VSS} {IN OUT INJ VDD}
} -returnCodes error -result {pin 5 (VSS) missing: 4 pins where 5 were expected}

test symbols-1.4 {one pin extra fails} -body {
    comparePins {IN OUT INJ VDD VSS} {IN OUT INJ VDD VSS VSUB}
} -returnCodes error -result {extra pins after pin 5: VSUB}

test symbols-1.5 {an empty list against a full one fails} -body {
    comparePins {IN OUT} {}
} -returnCodes error -result {pin 1 (IN) missing: 0 pins where 2 were expected}

test symbols-1.6 {subckt ports: continuation lines joined, parameters dropped} -body {
    set spice [makeFile "* nokit cells\n.subckt other A B\n.ends other\n.SUBCKT amp IN OUT\n+ VDD VSS params: gain=2\n.ends amp\n" ports.spice]
    list [subcktPorts $spice amp] [subcktPorts $spice other]
} -result {{IN OUT VDD VSS} {A B}}

test symbols-1.7 {subckt ports: a cell the file does not define fails} -body {
    subcktPorts [cellSpice csa] csa_bias
} -returnCodes error -match glob -result {*csa.spice: no .subckt csa_bias}

test symbols-1.8 {subckt ports of the two cells' netlists} -body {
    list [subcktPorts [cellSpice csa] csa] [subcktPorts [cellSpice csa_bias] csa_bias]
} -result [list $csaPorts $biasPorts]

# ---------------------------------------------------------------------------
# symbol files
# ---------------------------------------------------------------------------

# Return name, dir and pinnumber of each pin, and the pins with no descr.
proc pinTable {cell} {
    set table {}
    set undescribed {}
    foreach pin [symbolPins [cellSymbol $cell]] {
        lappend table [dict get $pin name] [dict get $pin dir] [dict get $pin pinnumber]
        if {[string trim [dict get $pin descr]] eq ""} { lappend undescribed [dict get $pin name] }
    }
    list $table $undescribed
}

test symbols-2.1 {csa.sym: pins in port order, directions, pin numbers, every pin described} -body {
    pinTable csa
} -result {{IN in 1 OUT out 2 INJ in 3 VBL in 4 VBP in 5 VBN in 6 VCN in 7 VCP in 8 VFB in 9 VDD inout 10 VSS inout 11} {}}

test symbols-2.2 {csa_bias.sym: pins in port order, directions, pin numbers, every pin described} -body {
    pinTable csa_bias
} -result {{VBN in 1 VBP out 2 VCN out 3 VCP out 4 VFB out 5 VDD inout 6 VSS inout 7} {}}

test symbols-2.3 {pin names in file order equal the subckt ports} -body {
    foreach cell {csa csa_bias} {
        set names {}
        foreach pin [symbolPins [cellSymbol $cell]] { lappend names [dict get $pin name] }
        comparePins [subcktPorts [cellSpice $cell] $cell] $names
    }
} -result {}

test symbols-2.4 {both symbols are subcircuits netlisted as name, pins, symbol name} -body {
    list [symbolKind [cellSymbol csa]] [symbolKind [cellSymbol csa_bias]]
} -result [lrepeat 2 {type subcircuit format {@name @pinlist @symname}}]

test symbols-2.5 {a missing symbol file fails} -body {
    symbolPins [file join [cellDir csa] nosuch.sym]
} -returnCodes error -match glob -result {*nosuch.sym: no such symbol}

# ---------------------------------------------------------------------------
# netlisting in batch mode
# ---------------------------------------------------------------------------

test symbols-3.1 {csa_top.sch netlists x1 with the csa ports in order, ending in csa} -body {
    set netlist [netlistTop csa [cellDir csa] csa_run]
    list [checkInstance $netlist x1 csa $csaPorts] [netlistIncludes $netlist]
} -result [list {} [list [cellSpice csa]]]

test symbols-3.2 {csa_bias_top.sch netlists x1 with the csa_bias ports in order} -body {
    set netlist [netlistTop csa_bias [cellDir csa_bias] csa_bias_run]
    list [checkInstance $netlist x1 csa_bias $biasPorts] [netlistIncludes $netlist]
} -result [list {} [list [cellSpice csa_bias]]]

test symbols-3.3 {csa symbol with IN and OUT swapped fails} -body {
    set netlist [netlistTop csa [swappedCell csa IN OUT] csa_swapped]
    checkInstance $netlist x1 csa $csaPorts
} -returnCodes error -result {pin 1: expected IN, got OUT}

test symbols-3.4 {csa_bias symbol with VBN and VBP swapped fails} -body {
    set netlist [netlistTop csa_bias [swappedCell csa_bias VBN VBP] csa_bias_swapped]
    checkInstance $netlist x1 csa_bias $biasPorts
} -returnCodes error -result {pin 1: expected VBN, got VBP}

test symbols-3.5 {a symbol xschem cannot find fails} -body {
    set netlist [netlistTop csa [makeDirectory nosymbols] csa_nosymbol]
    checkInstance $netlist x1 csa $csaPorts
} -returnCodes error -match glob -result {*csa_top.spice: no instance line x1 (symbol not found?)}

test symbols-3.6 {an xschem run that fails on its schematic fails} -body {
    netlistSchematic [file join $casesDir nosuch_top.sch] [list [cellDir csa]] \
        [makeDirectory nosuch_run]
} -returnCodes error -match glob -result {xschem exited * on *nosuch_top.sch:*}

test symbols-3.7 {an xschem run that writes no netlist fails} -setup {
    set savedPath $env(PATH)
    set env(PATH) [fakeXschem silentbin {exit 0}]:$env(PATH)
} -body {
    netlistTop csa [cellDir csa] csa_silent
} -cleanup {
    set env(PATH) $savedPath
} -returnCodes error -match glob -result {xschem wrote no netlist for *csa_top.sch: no output}

test symbols-3.8 {a netlist cut off before its .end line fails} -setup {
    set savedPath $env(PATH)
    set env(PATH) [fakeXschem cutbin {
while [ $# -gt 1 ]; do
    [ "$1" = -o ] && out=$2
    shift
done
printf 'x1 IN OUT INJ VBL VBP VBN VCN VCP VFB VDD VSS csa\n' > "$out/csa_top.spice"}]:$env(PATH)
} -body {
    netlistTop csa [cellDir csa] csa_cut
} -cleanup {
    set env(PATH) $savedPath
} -returnCodes error -match glob -result {*csa_top.spice: cut off, no .end line}

test symbols-3.9 {no xschem on PATH fails} -setup {
    set savedPath $env(PATH)
    set env(PATH) [makeDirectory emptybin]
} -body {
    netlistTop csa [cellDir csa] csa_nopath
} -cleanup {
    set env(PATH) $savedPath
} -returnCodes error -result {xschem is not on PATH: the symbols cannot be netlisted}

cleanupTests
