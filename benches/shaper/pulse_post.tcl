# ---------------------------------------------------------------------------
# pulse_post.tcl    shaper INL from the pulse run log
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

# charges of the peaks (e-)
set charges {500 1000 2000 4000 8000 12000 16000 20000}

if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set path [file join $::env(SIGNOFF_DIR) run.log]
    if {![file isfile $path]} { error "$path: no run log" }
    set f [open $path r]
    set log [read $f]
    close $f
    # A mismatch sample's run ends after the working point and has no peaks.
    if {[regexp -line {^mismatch sample: working point only$} $log]} { exit 0 }
    set peaks [consize::inl::valuesAt [consize::inl::readSeries $log {peak_mv_q([0-9]+)}] \
        $charges peak]
    set inl [consize::inl::inlOfLargestPct $charges $peaks]
} msg]} {
    puts stderr "pulse_post: $msg"
    exit 1
}
puts [format "inl_pct = %.6g" $inl]
