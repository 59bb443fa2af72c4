# ---------------------------------------------------------------------------
# polarity.test    open-loop phase of the csa schematic
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set casesDir  [file join $root tests cases]
set csaFile   [file join $root cells csa csa.spice]
set biasFile  [file join $root cells csa_bias csa_bias.spice]
set runBase   [makeDirectory polarity]
set deckText  [viewFile polarity.sp $casesDir]

# ---------------------------------------------------------------------------
# deck, run and check
# ---------------------------------------------------------------------------

# kit models and cells after the title
proc polarityDeck {csa deckText} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set head [list \
        ".lib $lib tt" \
        ".include $csa" \
        ".include $::biasFile" \
        ".option rshunt=1e15 reltol=1e-4 abstol=1e-14" \
        ".temp 27" \
        ".param vdd=1.8"]
    set lines [split $deckText \n]
    join [concat [lrange $lines 0 0] $head [lrange $lines 1 end]] \n
}

# run in its own folder
proc polarityRun {name csa deckText} {
    set dir [file join $::runBase $name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    close $f
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f [polarityDeck $csa $deckText]
    close $f
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b deck.sp 2>@1} out]
    cd $here

    # ngspice can print an error in the middle of a line and still exit 0
    set errors [regexp -all -inline -line -nocase {error.*$} $out]
    if {[llength $errors] > 0} { error "$name: ngspice: [lindex $errors 0]" }
    if {$code != 0} { error "$name: ngspice: [lindex [split [string trim $out] \n] end]" }
    return $out
}

# printed number or error
proc polarityPrinted {out name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $out -> v] || ![string is double -strict $v]} {
        error "no $name printed"
    }
    return $v
}

# phase within 10 degrees of 180, gain above 60 dB
proc polarityCheck {out} {
    set phase [polarityPrinted $out phase_deg]
    set gain  [polarityPrinted $out gain_db]
    set pass  [expr {abs(abs($phase) - 180.0) <= 10.0 && $gain > 60.0}]
    puts "phase_deg = $phase, gain_db = $gain: [expr {$pass ? {pass} : {fail}}]"
    return $pass
}

# input device turned into a source follower into the fold node
proc followerInput {text} {
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[string match {XM1 f2 IN VDD VDD *} $line]} {
            set line [string map {{XM1 f2 IN VDD VDD } {XM1 VSS IN f2 f2 }} $line]
            incr changed
        }
        lappend lines $line
    }
    if {$changed != 1} { error "the edit changed $changed XM1 lines, not 1" }
    join $lines \n
}

# ---------------------------------------------------------------------------
# check procedure
# ---------------------------------------------------------------------------

test polarity-1.1 {check: phase 170.5, just inside the band, passes} -body {
    polarityCheck "phase_deg = 170.5\ngain_db = 63"
} -result 1

test polarity-1.2 {check: phase -170.5, just inside the band, passes} -body {
    polarityCheck "phase_deg = -170.5\ngain_db = 63"
} -result 1

test polarity-1.3 {check: phase 169.5, just outside the band, fails} -body {
    polarityCheck "phase_deg = 169.5\ngain_db = 63"
} -result 0

test polarity-1.4 {check: phase -169.5, just outside the band, fails} -body {
    polarityCheck "phase_deg = -169.5\ngain_db = 63"
} -result 0

test polarity-1.5 {check: gain 59.5 dB at phase 180 fails} -body {
    polarityCheck "phase_deg = 180\ngain_db = 59.5"
} -result 0

test polarity-1.6 {check: no phase_deg line fails with an error} -body {
    polarityCheck "gain_db = 63"
} -returnCodes error -result {no phase_deg printed}

test polarity-1.7 {check: no gain_db line fails with an error} -body {
    polarityCheck "phase_deg = 180"
} -returnCodes error -result {no gain_db printed}

# ---------------------------------------------------------------------------
# csa schematic
# ---------------------------------------------------------------------------

test polarity-2.1 {csa: phase within 10 degrees of 180 and gain above 60 dB} -body {
    polarityCheck [polarityRun committed $csaFile $deckText]
} -result 1

test polarity-2.2 {csa: the input device as a source follower into the fold node does not pass} -body {
    set follower [file join $runBase csa_follower.spice]
    set f [open $follower w]
    puts -nonewline $f [followerInput [viewFile $csaFile]]
    close $f
    set out [polarityRun follower $follower $deckText]
    if {[regexp {operating point not found} $out]} {
        puts "follower: no working point"
        set outcome refused
    } elseif {[polarityCheck $out] == 0} {
        set outcome refused
    } else {
        set outcome passed
    }
    set outcome
} -result refused

test polarity-2.3 {csa: a missing netlist file fails with an error} -body {
    polarityCheck [polarityRun missing [file join $runBase nosuch.spice] $deckText]
} -returnCodes error -match glob -result {missing: ngspice: Error: Could not find include file *nosuch.spice}

test polarity-2.4 {csa: the deck with its ac line cut fails with an error} -body {
    set cut [lsearch -all -inline -not -regexp [split $deckText \n] {^\s*ac\s}]
    if {[llength $cut] != [llength [split $deckText \n]] - 1} { error "no single ac line to cut" }
    polarityCheck [polarityRun garbled $csaFile [join $cut \n]]
} -returnCodes error -match glob -result {garbled: ngspice: Error: *}

removeDirectory polarity
cleanupTests
