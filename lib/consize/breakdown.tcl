# ---------------------------------------------------------------------------
# breakdown.tcl    ENC of each device from the noise bench
# ---------------------------------------------------------------------------

namespace eval consize::breakdown {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # the bench, the schematic netlists it includes, and the sign-off options
    variable bench   [file join $root benches csa noise.sp]
    variable cells   [list \
        csa      [file join $root cells csa csa.spice] \
        csa_bias [file join $root cells csa_bias csa_bias.spice]]
    variable options "rshunt=1e15 reltol=1e-4 abstol=1e-14"

    # CR-RC time constant of the bench's weighting
    variable tau 100e-9

    # largest relative difference between the devices' sum and the total
    variable sumTolerance 1e-3

    # Bench changes, each old text found exactly once: the nominal IREF only, and
    # the noise1 plot written to noise.raw.
    variable changes {
        "foreach k 0.95 1.0 1.05\n"
        "foreach k 1.0\n"

        "  noise v(OUT) iq dec 20 1e3 1e9 1\n  setplot previous\n"
        "  noise v(OUT) iq dec 20 1e3 1e9 1\n  setplot previous\n  set filetype=binary\n  write noise.raw\n"
    }

    # Noise vector names of the noise1 plot: kind, then a pattern giving the
    # instance path (x levels, each with its dot), the element and the source.
    variable patterns {
        mosfet   {^onoise\.m\.((?:x[^.]+\.)+)(m[^.]+)(?:\.([a-z0-9]+))?$}
        resistor {^onoise_r\.((?:x[^.]+\.)+)(r[^.]+?)(?:_(thermal|1overf))?$}
        resistor {^onoise_()(r[^.]+?)(?:_(thermal|1overf))?$}
        diode    {^onoise_()(d[^.]+?)(?:_(id|rs|1overf))?$}
    }

    # Part of each noise source: thermal or flicker as listed, other for the
    # rest (gate currents, terminal resistances, diode shot noise). Every source
    # of a resistor is thermal.
    variable parts {
        mosfet   {id thermal 1overf flicker}
        resistor {}
        diode    {rs thermal 1overf flicker}
    }

    # vectors of the plot that belong to no device
    variable plotVectors {frequency onoise_spectrum inoise_spectrum}
}

# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

# Return the bench text with the breakdown's changes; fail when a line to
# change is not there exactly once.
proc consize::breakdown::change {text} {
    variable changes
    foreach {old new} $changes {
        set count [regexp -all -- "***=$old" $text]
        if {$count != 1} {
            error "noise bench: the line '[string trim $old]' is there $count times, not once"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# Return a corner given as a dict of consize::corners or by its name.
proc consize::breakdown::corner {corner} {
    if {[llength $corner] == 1} {
        return [consize::corners::find [consize::corners::read] $corner]
    }
    return $corner
}

# Return the deck of the noise bench at a corner (a dict or a name).
proc consize::breakdown::deck {corner} {
    variable bench
    variable cells
    variable options
    set corner [corner $corner]
    if {![file isfile $bench]} {
        error "$bench: no such bench"
    }
    set f [open $bench r]
    set text [read $f]
    close $f

    set lines [list [consize::corners::header $corner] ".option $options"]
    foreach {cell path} $cells {
        if {![file isfile $path]} {
            error "$path: no netlist of cell $cell"
        }
        lappend lines ".include [file normalize $path]"
    }

    # the title line gives way to the corner header
    set body [join [lrange [split $text \n] 1 end] \n]
    lappend lines [change $body]
    join $lines \n
}

# Return a dict top-level instance -> cell for the deck's instances of the
# included cells (names in lower case, as ngspice gives them).
proc consize::breakdown::instances {deck} {
    variable cells
    set joined {}
    foreach line [split $deck \n] {
        if {[string index $line 0] eq "+"} {
            append joined " [string range $line 1 end]"
        } else {
            append joined \n $line
        }
    }
    set result [dict create]
    set depth 0
    foreach line [split $joined \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".control"} break
        if {$first eq ".subckt"} { incr depth }
        if {$first eq ".ends"} { incr depth -1 }
        if {$depth > 0 || [string index $first 0] ne "x"} continue
        set cell {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} { set cell $word }
        }
        if {[dict exists $cells $cell]} {
            dict set result $first $cell
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# weighted integral
# ---------------------------------------------------------------------------

# Return the trapezoid integral over freq of dens^2 x/(1+x)^2, x = (2 pi f tau)^2:
# the output noise power behind a CR-RC shaper of time constant tau.
proc consize::breakdown::weighted {freq dens tau} {
    if {[llength $freq] != [llength $dens]} {
        error "weighted: [llength $freq] frequencies but [llength $dens] densities"
    }
    if {[llength $freq] < 2} {
        error "weighted: fewer than two points"
    }
    set pi [expr {acos(-1)}]
    set total 0.0
    set first 1
    foreach f $freq d $dens {
        set x [expr {(2 * $pi * $f * $tau) ** 2}]
        set term [expr {$d * $d * $x / (1 + $x) ** 2}]
        if {!$first} {
            if {$f <= $previousF} {
                error "weighted: frequency $f does not rise above $previousF"
            }
            set total [expr {$total + 0.5 * ($term + $previousTerm) * ($f - $previousF)}]
        }
        set first 0
        set previousF $f
        set previousTerm $term
    }
    return $total
}

# ---------------------------------------------------------------------------
# vector names
# ---------------------------------------------------------------------------

# Return the element of a noise vector as a dict: name (cell.device, or the
# bench name at the top level), kind, source ({} for the element's total).
proc consize::breakdown::element {vector instances} {
    variable patterns
    foreach {kind pattern} $patterns {
        if {![regexp -- $pattern $vector -> path leaf source]} continue
        set levels [concat [split [string trimright $path .] .] [list $leaf]]
        set top [lindex $levels 0]

        # a device of a cell, or an element of the bench itself
        if {[dict exists $instances $top]} {
            if {[llength $levels] < 2} {
                error "noise vector '$vector': no device inside cell instance $top"
            }
            set at 1
            set prefix [dict get $instances $top].
        } else {
            set at 0
            set prefix {}
        }

        # a kit device is a subcircuit instance, named without its x
        set device [lindex $levels $at]
        if {$at < [llength $levels] - 1} {
            set device [string range $device 1 end]
        }
        return [dict create name $prefix$device kind $kind source $source]
    }
    error "noise vector '$vector' fits no known name pattern"
}

# Return the part (thermal, flicker, other) of a source of an element kind.
proc consize::breakdown::part {kind source} {
    variable parts
    if {$kind eq "resistor"} { return thermal }
    set table [dict get $parts $kind]
    if {[dict exists $table $source]} {
        return [dict get $table $source]
    }
    return other
}

# ---------------------------------------------------------------------------
# breakdown
# ---------------------------------------------------------------------------

# Return the noise1 vectors (a dict name -> values) of the raw file at path.
proc consize::breakdown::noisePlot {path} {
    set found {}
    foreach plot [consize::spice::readRaw $path] {
        if {[dict get $plot name] eq "Noise Spectral Density Curves"} {
            lappend found [dict get $plot vectors]
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] noise spectral density plots, not one"
    }
    return [lindex $found 0]
}

# Return the breakdown of enc_e over the devices of a noise1 plot (vectors,
# a dict name -> values) as a dict: enc_e, weighted, devices (largest first).
proc consize::breakdown::tally {encE vectors instances} {
    variable tau
    variable sumTolerance
    variable plotVectors
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $vectors $name]} {
            error "noise plot has no vector $name"
        }
    }
    set freq [dict get $vectors frequency]
    set plotTotal [weighted $freq [dict get $vectors onoise_spectrum] $tau]
    if {!($plotTotal > 0)} {
        error "noise plot: the weighted output noise is $plotTotal"
    }

    # weighted parts of each element, and its own total vectors
    set sums [dict create]
    dict for {vector dens} $vectors {
        if {$vector in $plotVectors} continue
        set element [element $vector $instances]
        set name [dict get $element name]
        if {![dict exists $sums $name]} {
            dict set sums $name {thermal 0.0 flicker 0.0 other 0.0 total 0.0 sources 0 totals 0}
        }
        set value [weighted $freq $dens $tau]
        if {[dict get $element source] eq ""} {
            set key total
            dict set sums $name totals [expr {[dict get $sums $name totals] + 1}]
        } else {
            set key [part [dict get $element kind] [dict get $element source]]
            dict set sums $name sources [expr {[dict get $sums $name sources] + 1}]
        }
        dict set sums $name $key [expr {[dict get $sums $name $key] + $value}]
    }

    # sources against the element's totals, then the devices against the plot
    set devices {}
    set deviceSum 0.0
    dict for {name entry} $sums {
        set sources [dict get $entry sources]
        set totals [dict get $entry totals]
        if {$sources == 0 || $totals == 0} {
            error "noise element $name has $sources source and $totals total vectors"
        }
        set thermal [dict get $entry thermal]
        set flicker [dict get $entry flicker]
        set other [dict get $entry other]
        set parts [expr {$thermal + $flicker + $other}]
        set own [dict get $entry total]
        if {abs($parts - $own) > $sumTolerance * $plotTotal} {
            error [format "noise element %s: its sources give %.6g V^2, its total vectors %.6g V^2" \
                $name $parts $own]
        }
        set deviceSum [expr {$deviceSum + $parts}]
        lappend devices [dict create \
            name      $name \
            thermal_e [expr {$encE * sqrt($thermal / $plotTotal)}] \
            flicker_e [expr {$encE * sqrt($flicker / $plotTotal)}] \
            other_e   [expr {$encE * sqrt($other / $plotTotal)}] \
            total_e   [expr {$encE * sqrt($parts / $plotTotal)}]]
    }
    if {abs($deviceSum - $plotTotal) > $sumTolerance * $plotTotal} {
        error [format "noise devices give %.6g V^2 together, the plot's onoise_spectrum %.6g V^2\
(%+.3f %%)" $deviceSum $plotTotal [expr {100 * ($deviceSum / $plotTotal - 1)}]]
    }
    dict create enc_e $encE weighted $plotTotal devices [order $devices]
}

# Return devices (dicts with name and total_e) largest first, by name on a tie.
proc consize::breakdown::order {devices} {
    lsort -command [list apply {{a b} {
        set byTotal [expr {[dict get $b total_e] - [dict get $a total_e]}]
        if {$byTotal > 0} { return 1 }
        if {$byTotal < 0} { return -1 }
        string compare [dict get $a name] [dict get $b name]
    }}] $devices
}

# Run the noise bench at a corner (a dict or a name) and return its
# breakdown (see tally).
proc consize::breakdown::run {corner} {
    set corner [corner $corner]
    set deck [deck $corner]
    set spiceRun [consize::spice::run breakdown_[dict get $corner name] $deck]
    set values [dict get $spiceRun values]
    set folder [dict get $spiceRun folder]
    if {![dict exists $values enc_e]} {
        error "ngspice run $folder printed no enc_e: [consize::spice::tail [dict get $spiceRun log]]"
    }
    set vectors [noisePlot [file join $folder noise.raw]]
    tally [dict get $values enc_e] $vectors [instances $deck]
}

# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

# Return the name = number lines of a breakdown: enc_e, then per device its
# total, thermal and flicker ENC, largest device first.
proc consize::breakdown::lines {result} {
    set lines [list [format "enc_e = %.4g" [dict get $result enc_e]]]
    foreach device [order [dict get $result devices]] {
        set name [string map {. _} [dict get $device name]]
        if {![regexp {^[a-z0-9_]+$} $name]} {
            error "device name '[dict get $device name]' is not a plain word"
        }
        lappend lines \
            [format "enc_%s_e = %.4g"         $name [dict get $device total_e]] \
            [format "enc_%s_thermal_e = %.4g" $name [dict get $device thermal_e]] \
            [format "enc_%s_flicker_e = %.4g" $name [dict get $device flicker_e]]
    }
    return $lines
}
