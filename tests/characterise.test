# ---------------------------------------------------------------------------
# characterise.test    table deck, noise interpolation, command line
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

# Return the error message of script, or "no error".
proc errorOf {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# Run bin/consize with args; return {exit-status output}.
proc consize {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root bin consize] {*}$args 2>@1} out]
    list $code [string trimright [regsub {\nchild process exited abnormally$} $out {}]]
}

# noise-ratio interpolation
test characterise-cubic-hand {the cubic between 0.8 and 0.9 V against a hand calculation} -body {
    # 0.5 * (2 p1 + (p2 - p0) t + (2 p0 - 5 p1 + 4 p2 - p3) t^2 + (3 p1 - p0 - 3 p2 + p3) t^3)
    # at t = 0.5 with p = 0.5477 0.4847 0.5786 0.8162:
    # 0.5 * (0.9694 + 0.01545 + 0.042525 - 0.00165) = 0.5128625
    format %.7f [consize::characterise::cubic {0.5477 0.4847 0.5786 0.8162} 1 0.5]
} -result 0.5128625

test characterise-cubic-line {points on a line give the line, end segments too} -body {
    set values {1.0 2.0 3.0 4.0}
    lmap {j t} {0 0.3 1 0.5 2 0.8} {format %.6f [consize::characterise::cubic $values $j $t]}
} -result {1.300000 2.500000 3.800000}

test characterise-cubic-at-point {at t = 0 the point itself} -body {
    consize::characterise::cubic {1.0 5.0 2.0} 1 0
} -result 5.0

test characterise-cubic-positive {a cubic that would not be positive falls back to the line} -body {
    # p = 10 0.01 0.01 10: the cubic at t = 0.5 is 0.01 - 1.2375 < 0
    format %.6f [consize::characterise::cubic {10.0 0.01 0.01 10.0} 1 0.5]
} -result 0.010000

# the deck
test characterise-deck-units {the nfet deck holds 40 units of nf = 1 and the tt library} -body {
    set deck [consize::characterise::deck nfet_01v8 tt 27]
    list [regexp -all -line {^x[0-9]+ +d g 0 b sky130_fd_pr__nfet_01v8 W=[0-9.]+ L=[0-9.]+ nf=1 } $deck] \
        [regexp -line {^\.lib .*/combined/continuous/sky130\.lib\.spice tt$} $deck] \
        [regexp -line {^\.temp 27$} $deck]
} -result {40 1 1}

test characterise-deck-pfet-widths {the pfet units start at Wf 0.55 um} -body {
    set deck [consize::characterise::deck pfet_01v8 ss -30]
    regexp -line {^x1 +d g 0 b sky130_fd_pr__pfet_01v8 W=0.55 L=0.15 nf=1} $deck
} -result 1

test characterise-deck-pfet-sources {the pfet sources are turned round, so that values are magnitudes} -body {
    set deck [consize::characterise::deck pfet_01v8 tt 27]
    list [regexp -line {^vg +0 +g } $deck] [regexp -line {^vd +sense +d } $deck] [regexp -line {^vb +b +0 } $deck]
} -result {1 1 1}

test characterise-deck-noise-points {noise runs at 19 VGS points, every 0.1 V} -body {
    set deck [consize::characterise::deck nfet_01v8 tt 27]
    regexp -line {^    foreach vgsv (.*)$} $deck -> points
    list [llength $points] [lindex $points 1] [lindex $points end]
} -result {19 0.1 1.8}

# names and grid
test characterise-unknown-device {a device that is not on the grid is an error} -body {
    errorOf {consize::characterise::checkCorner nokit_fet tt 27}
} -result {device 'nokit_fet' is not one of: nfet_01v8 pfet_01v8}

test characterise-unknown-process {a process that is not on the grid is an error} -body {
    errorOf {consize::characterise::checkCorner nfet_01v8 nokit 27}
} -result {process corner 'nokit' is not one of: tt ss ff sf fs}

test characterise-no-models {a PDK_ROOT without the kit is an error} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nokit
    set msg [errorOf {consize::characterise::modelLibrary}]
    set ::env(PDK_ROOT) $saved
    set msg
} -match glob -result {no model library at /nokit/sky130A/*}

test characterise-table-path {tables are named process_temp with m for minus} -body {
    consize::characterise::tablePath build/tables pfet_01v8 ff -30
} -result build/tables/pfet_01v8/ff_m30.csv

# the lock around writing and counting
test characterise-lock-held {a lock held by another run is an error after its tries} -body {
    set lock [file join [temporaryDirectory] held.lock]
    close [open $lock w]
    set msg [errorOf {consize::characterise::withLock $lock {set x 1} 3}]
    file delete $lock
    set msg
} -match glob -result {lock *held.lock still held after 3 attempts}

test characterise-lock-released {the lock is released after the script, and after an error in it} -body {
    set lock [file join [temporaryDirectory] free.lock]
    set a [consize::characterise::withLock $lock {expr {6 * 7}}]
    set b [errorOf {consize::characterise::withLock $lock {error broken}}]
    list $a $b [file exists $lock]
} -result {42 broken 0}

# command line
test characterise-command-unknown-device {consize characterise with an unknown device fails} -body {
    consize characterise --device nokit_fet --corner tt_27 --out [temporaryDirectory]
} -result {1 {consize characterise: device 'nokit_fet' is not one of: nfet_01v8 pfet_01v8}}

test characterise-command-bad-temperature {consize characterise with a garbled temperature fails} -body {
    consize characterise --device nfet_01v8 --corner tt_x27 --out [temporaryDirectory]
} -result {1 {consize characterise: temperature 'x27' is not m30, 27 or 85}}

test characterise-command-unknown-option {consize characterise with an unknown option fails} -body {
    consize characterise --kit nokit
} -result {1 {consize characterise: unknown option '--kit'}}

cleanupTests
