# ---------------------------------------------------------------------------
# worker.tcl    predictions for consize size over a pipe
# ---------------------------------------------------------------------------

set ::auto_path [linsert $::auto_path 0 [file dirname [file dirname [file normalize [info script]]]]]
package require consize

lassign $argv consize::spice::runRoot consize::spice::ngspice
consize::size::serve stdin stdout
