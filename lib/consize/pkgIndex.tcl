# pkgIndex.tcl -- the consize package: one file per step, sourced in order.
package ifneeded consize 0.1 [list apply {{dir} {
    foreach f {netlist.tcl} {
        uplevel #0 [list source [file join $dir $f]]
    }
    package provide consize 0.1
}} $dir]
