# ---------------------------------------------------------------------------
# pkgIndex.tcl    the consize package, one file a step
# ---------------------------------------------------------------------------
package ifneeded consize 0.1 [list apply {{dir} {
    foreach f {netlist.tcl spice.tcl characterise.tcl lookup.tcl tablecheck.tcl corners.tcl breakdown.tcl csa.tcl search.tcl size.tcl inl.tcl datasheet.tcl sf.tcl shaper.tcl} {
        uplevel #0 [list source [file join $dir $f]]
    }
    package provide consize 0.1
}} $dir]
