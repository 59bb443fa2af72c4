#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# linecap.tcl    bias line capacitance of one pixel and of a column
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] sizes.tcl]

set name    [lindex $argv 0]
set corners [consize::corners::read $shapercut::limits]
set corner  [consize::corners::find $corners $name]
set here    $shapercut::here
set lines   {VGN VTN VSP VCN VCP}
set freq    1e6

# line admittance at 1 MHz, one line driven at a time
foreach column {0 1} {
    set deck [file join $here build linecap_${name}_$column.sp]
    set f [open $deck w]
    puts $f [shapercut::common $corner $sizes 0 1 $column]
    puts $f [shapercut::source_line 0]
    foreach line $lines {
        puts $f [format "itest%-4s 0        %-8s dc 0 ac 0" $line $line]
    }
    puts $f ".control"
    foreach line $lines {
        set source [string tolower itest$line]
        puts $f "alter @$source\[acmag\] = 1"
        puts $f "ac lin 1 $freq $freq"
        puts $f "let cap_${line}_f = imag(1 / v($line)) / (2 * pi * $freq)"
        puts $f "print cap_${line}_f"
        puts $f "alter @$source\[acmag\] = 0"
    }
    puts $f ".endc\n.end"
    close $f
    catch {exec ngspice -b $deck 2>@1} text
    foreach line $lines {
        if {![regexp "cap_[string tolower $line]_f = (\\S+)" $text -> value]} {
            error "no capacitance of $line in [file tail $deck]"
        }
        dict set caps $column $line $value
    }
}

# the load of the 63 other pixels
foreach line $lines {
    set single [dict get $caps 0 $line]
    set column [dict get $caps 1 $line]
    puts [format "%-8s %-4s single_f = %.4e  column_f = %.4e  others_f = %.4e" \
        $name $line $single $column [expr {$column - $single}]]
}
