# ---------------------------------------------------------------------------
# inl_post.tcl    INL and recovery figures from the inl run log
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

# charges of the amplitude and the recovery runs (e-)
set amplitudeCharges {500 1000 2000 4000 8000 12000 16000 20000}
set recoveryCharges  {2000 4000 8000 12000 16000 20000}

if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set path [file join $::env(SIGNOFF_DIR) run.log]
    if {![file isfile $path]} { error "$path: no run log" }
    set f [open $path r]
    set log [read $f]
    close $f
    set amplitudes [consize::inl::valuesAt [consize::inl::readSeries $log {amp_mv_q([0-9]+)}] \
        $amplitudeCharges amplitude]
    set times [consize::inl::valuesAt [consize::inl::readSeries $log {recovery_ns_q([0-9]+)}] \
        $recoveryCharges "time over threshold"]
    set inl [consize::inl::inlPct $amplitudeCharges $amplitudes]
    set recovery [consize::inl::recoveryPct $recoveryCharges $times]
} msg]} {
    puts stderr "inl_post: $msg"
    exit 1
}
puts [format "inl_pct = %.6g" $inl]
puts [format "recovery_nonlin_pct = %.6g" $recovery]
