# ---------------------------------------------------------------------------
# step_post.tcl    step bench against the prediction of consize sf
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    set rows [consize::sf::readCsv [file join $root build sf prediction.csv]]
    set corner $::env(SIGNOFF_CORNER)
    if {![dict exists $rows $corner]} {
        error "build/sf/prediction.csv has no row for corner $corner"
    }
    set row [dict get $rows $corner]
    set wave [consize::sf::readWave [file join $::env(SIGNOFF_DIR) step_wave.txt]]
    set match [consize::sf::matchPct $wave $row]
    lassign [consize::sf::window $wave $row] times changes
    lassign [consize::sf::fitStep $times $changes $row] amplitude slow fast
    set fitted [list $slow $fast]
    set tauErr [consize::sf::tauErrPct $fitted $row]
    set gainFit [expr {$amplitude / [dict get $row step_v]}]
} msg]} {
    puts stderr "step_post: $msg"
    exit 1
}
puts [format "match_pct = %.6g" $match]
puts [format "tau_err_pct = %.6g" $tauErr]
puts [format "tau_fit_slow_ns = %.6g" [expr {[lindex $fitted 0] * 1e9}]]
puts [format "tau_fit_fast_ns = %.6g" [expr {[lindex $fitted 1] * 1e9}]]
puts [format "tau1_predicted_ns = %.6g" [expr {[dict get $row tau1_s] * 1e9}]]
puts [format "tau2_predicted_ns = %.6g" [expr {[dict get $row tau2_s] * 1e9}]]
puts [format "gain_predicted = %.6g" [dict get $row gain]]
puts [format "gain_fit = %.6g" $gainFit]
