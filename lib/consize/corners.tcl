# ---------------------------------------------------------------------------
# corners.tcl    sign-off corners and their model headers
# ---------------------------------------------------------------------------

namespace eval consize::corners {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable limitsFile [file join $root signoff csa.limits.toml]
    variable keys {name process vdd temp res cap}
}

# Return the corners of the limits file at path, in file order: a list of
# dicts with name, process, vdd, temp, res and cap (nom where not given).
proc consize::corners::read {{path {}}} {
    variable limitsFile
    variable keys
    if {$path eq ""} { set path $limitsFile }
    if {![file isfile $path]} {
        error "$path: no such limits file"
    }
    set f [open $path r]
    set lines [split [::read $f] \n]
    close $f
    set corners {}
    set current {}
    set inCorner 0
    set number 0
    foreach line [concat $lines {{[[end]]}}] {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {$text eq ""} continue
        if {[string index $text 0] eq "\["} {
            if {$inCorner} {
                lappend corners [finish $path $current]
            }
            set inCorner [expr {$text eq {[[corner]]}}]
            set current [dict create res nom cap nom]
            continue
        }
        if {!$inCorner} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path: line $number does not parse as key = value: $line"
        }
        if {$key ni $keys} {
            error "$path: line $number: unknown corner key '$key'"
        }
        if {[regexp {^"([^"]*)"$} $value -> inner]} {
            set value $inner
        } elseif {![string is double -strict $value]} {
            error "$path: line $number: '$value' is neither a number nor a string"
        }
        dict set current $key $value
    }
    if {[llength $corners] == 0} {
        error "$path: no corners"
    }
    return $corners
}

# Check one corner read from path; return it.
proc consize::corners::finish {path corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path: a corner has no $key"
        }
    }
    foreach key {res cap} {
        if {[dict get $corner $key] ni {nom low high}} {
            error "$path: corner [dict get $corner name]: $key '[dict get $corner $key]' is not low or high"
        }
    }
    return $corner
}

# Return the corner called name from the corners list.
proc consize::corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "no corner '$name' (corners: [lmap c $corners {dict get $c name}])"
}

# Return the model lines of a corner, as the sign-off benches use them,
# without mismatch: parameters, continuous models and the corner's
# resistor and capacitor files, then the temperature and vdd.
proc consize::corners::header {corner} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set combined [file join $pdk sky130A libs.tech combined]
    if {![file isdirectory $combined]} {
        error "no model set at $combined (PDK_ROOT is $pdk)"
    }
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set rescap [format res_%s__cap_%s \
        [expr {$res eq "nom" ? "typical" : $res}] [expr {$cap eq "nom" ? "typical" : $cap}]]
    set lines [list "* [dict get $corner name]: $process, [dict get $corner vdd] V,\
[dict get $corner temp] C, res $res, cap $cap"]
    foreach {name value} {MC_MM_SWITCH 0 MC_PR_SWITCH 0 corner_factor 1 process_mc_factor 1
            mismatch_factor 1} {
        lappend lines ".param $name=$value"
    }
    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice]
    foreach group {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$group.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/$rescap.spice rescap/${rescap}__lin.spice
    foreach file $files {
        set path [file join $combined $file]
        if {![file isfile $path]} {
            error "corner [dict get $corner name]: no model file $path"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    join $lines \n
}
