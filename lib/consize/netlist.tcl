# ---------------------------------------------------------------------------
# netlist.tcl   SPICE subcircuit from a sizes dict
# ---------------------------------------------------------------------------

namespace eval consize::sizes {
    # terminals and sizes of each known model, in netlist order
    variable models {
        sky130_fd_pr__nfet_01v8         {terms {d g s b} sizes {wf l}}
        sky130_fd_pr__pfet_01v8         {terms {d g s b} sizes {wf l}}
        sky130_fd_pr__res_xhigh_po_0p35 {terms {p n b}   sizes {l}}
        sky130_fd_pr__cap_mim_m3_1      {terms {p n}     sizes {w l}}
    }
    # keys a device may carry besides model, terminals, sizes and m
    variable extraKeys {role note}
    # models whose devices may be a series chain of units (key series)
    variable seriesModels {
        sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__res_xhigh_po_0p35
    }
}

namespace eval consize::netlist {
    # the repository root (lib/consize/netlist.tcl is two folders below it)
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # source/drain diffusion length beside the gate for ad, as, pd, ps, in um
    variable sdLength 0.29
}

# Return 1 when s is a plain word (letters, digits, underscore).
proc consize::sizes::isWord {s} {
    regexp {^[A-Za-z0-9_]+$} $s
}

# Read the file at path (a kind of file, for the messages) as a dict, its
# comment lines left out.
proc consize::sizes::readDict {path kind} {
    if {![file isfile $path]} {
        error "$path: no such $kind file"
    }
    set f [open $path r]
    set text [::read $f]
    close $f
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            append body $line \n
        }
    }
    if {[catch {dict size $body} msg]} {
        error "$path: does not parse as a dict: $msg"
    }
    dict create {*}$body
}

# Read the design file at path against keys (key -> positive, number or
# word); return its dict. A missing, unknown or garbled key is an error that
# names it.
proc consize::sizes::readDesign {path keys} {
    set design [readDict $path design]
    dict for {key value} $design {
        if {![dict exists $keys $key]} {
            error "$path: unknown key '$key'"
        }
    }
    dict for {key kind} $keys {
        if {![dict exists $design $key]} {
            error "$path: missing key '$key'"
        }
        set value [dict get $design $key]
        switch -- $kind {
            positive {
                if {![string is double -strict $value] || $value <= 0} {
                    error "$path: key '$key' must be a positive number, not '$value'"
                }
            }
            number {
                if {![string is double -strict $value]} {
                    error "$path: key '$key' must be a number, not '$value'"
                }
            }
            word {
                if {![regexp {^[a-z]+$} $value]} {
                    error "$path: key '$key' must be a word, not '$value'"
                }
            }
            default {
                error "design key '$key' has no kind '$kind'"
            }
        }
    }
    return $design
}

# Read the sizes file at path, check it, and return its dict.
proc consize::sizes::read {path} {
    set sizes [readDict $path sizes]
    check $sizes $path
    set folder [file dirname [file normalize $path]]
    set cell [dict get $sizes cell]
    if {[file tail [file dirname $folder]] eq "cells" && [file tail $folder] ne $cell} {
        error "$path: cell '$cell' is not its folder's name '[file tail $folder]'"
    }
    return $sizes
}

# Check a sizes dict; raise an error naming source (a file) and the device.
proc consize::sizes::check {sizes source} {
    variable models
    variable extraKeys
    if {[catch {dict size $sizes} msg]} {
        error "$source: not a dict: $msg"
    }
    foreach key {cell ports devices} {
        if {![dict exists $sizes $key]} {
            error "$source: missing key '$key'"
        }
    }
    foreach key [dict keys $sizes] {
        if {$key ni {cell ports devices}} {
            error "$source: unknown key '$key'"
        }
    }
    set cell [dict get $sizes cell]
    if {![isWord $cell]} {
        error "$source: cell '$cell' is not a word"
    }
    set ports [dict get $sizes ports]
    if {[catch {llength $ports}] || [llength $ports] == 0} {
        error "$source: ports must be a non-empty list"
    }
    foreach p $ports {
        if {![isWord $p]} {
            error "$source: port '$p' is not a word"
        }
        if {[llength [lsearch -exact -all $ports $p]] > 1} {
            error "$source: port '$p' is listed twice"
        }
    }
    set devices [dict get $sizes devices]
    if {[catch {dict size $devices} msg]} {
        error "$source: devices is not a dict: $msg"
    }
    if {[dict size $devices] == 0} {
        error "$source: devices is empty"
    }
    set used {}
    set names {}
    set innerNets {}
    foreach {name dev} $devices {
        set where "$source: device $name"
        if {![isWord $name]} {
            error "$where: instance name is not a word"
        }
        if {[string toupper $name] in $names} {
            error "$where: instance name repeats another one (names are upper-cased)"
        }
        lappend names [string toupper $name]
        if {[catch {dict size $dev} msg]} {
            error "$where: not a dict: $msg"
        }
        if {![dict exists $dev model]} {
            error "$where: missing key 'model'"
        }
        set model [dict get $dev model]
        if {![dict exists $models $model]} {
            error "$where: unknown model '$model'"
        }
        set terms [dict get $models $model terms]
        set sizeKeys [dict get $models $model sizes]
        variable seriesModels
        set allowed [list model m {*}$terms {*}$sizeKeys {*}$extraKeys]
        if {$model in $seriesModels} {
            lappend allowed series
        }
        foreach key [dict keys $dev] {
            if {$key ni $allowed} {
                error "$where: unknown key '$key' for model $model"
            }
        }
        foreach t $terms {
            if {![dict exists $dev $t]} {
                error "$where: missing terminal '$t'"
            }
            set net [dict get $dev $t]
            if {![isWord $net]} {
                error "$where: terminal '$t' net '$net' is not a word"
            }
            lappend used $net
        }
        foreach s $sizeKeys {
            if {![dict exists $dev $s]} {
                error "$where: missing size '$s'"
            }
            set v [dict get $dev $s]
            if {![string is double -strict $v] || !($v > 0)} {
                error "$where: size '$s' = '$v' is not a positive number"
            }
            if {$v >= 1e-3} {
                error "$where: size '$s' = $v m is 1 mm or more (sizes are in metres)"
            }
        }
        if {![dict exists $dev m]} {
            error "$where: missing size 'm'"
        }
        set m [dict get $dev m]
        if {![regexp {^[1-9][0-9]*$} $m]} {
            error "$where: m = '$m' is not a whole number of at least 1"
        }
        if {[dict exists $dev series]} {
            set series [dict get $dev series]
            if {![regexp {^[1-9][0-9]*$} $series]} {
                error "$where: series = '$series' is not a whole number of at least 1"
            }
            foreach inner [consize::netlist::innerNets $name $dev] {
                lappend innerNets $inner $name
            }
        }
    }
    # every unit's instance name is unique
    set unitNames {}
    foreach {name dev} $devices {
        foreach {unitName unit} [consize::netlist::units $name $dev] {
            if {[string toupper $unitName] in $unitNames} {
                error "$source: device $name: unit name '$unitName' repeats another instance name"
            }
            lappend unitNames [string toupper $unitName]
        }
    }
    # the inner nets of a chain belong to it alone
    foreach {inner owner} $innerNets {
        if {$inner in $used} {
            error "$source: device $owner: its chain's inner net '$inner' is a net of the cell"
        }
    }
    foreach p $ports {
        if {$p ni $used} {
            error "$source: port '$p' is not used by any device"
        }
    }
    return
}

# Format a number in micrometres as the netlist prints it.
proc consize::netlist::num {x} {
    format %.6g $x
}

# Return the units of dev as {name dev} pairs: the device itself, or for
# series N > 1 the units name_1 (at d or p) to name_N (at s or n), joined by
# the inner nets name_n1 ... name_n(N-1).
proc consize::netlist::units {name dev} {
    set count [expr {[dict exists $dev series] ? [dict get $dev series] : 1}]
    set unit [dict remove $dev series]
    if {$count == 1} {
        return [list $name $unit]
    }
    set top [expr {[string match *fet* [dict get $dev model]] ? "d" : "p"}]
    set bottom [dict get {d s p n} $top]
    set nets [list [dict get $dev $top] {*}[innerNets $name $dev] [dict get $dev $bottom]]
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend result ${name}_$k [dict replace $unit $top [lindex $nets $k-1] $bottom [lindex $nets $k]]
    }
    return $result
}

# Return the inner nets of a series chain (none for a single unit).
proc consize::netlist::innerNets {name dev} {
    set count [expr {[dict exists $dev series] ? [dict get $dev series] : 1}]
    set nets {}
    for {set k 1} {$k < $count} {incr k} {
        lappend nets ${name}_n$k
    }
    return $nets
}

# Return the SPICE lines of one device, one for each unit of a chain.
proc consize::netlist::deviceLines {name dev} {
    set lines {}
    foreach {unitName unit} [units $name $dev] {
        lappend lines [deviceLine $unitName $unit]
    }
    join $lines \n
}

# Return the SPICE line of one unit (sizes in metres in, micrometres out).
proc consize::netlist::deviceLine {name dev} {
    variable sdLength
    set model [dict get $dev model]
    set m [dict get $dev m]
    set line "X[string toupper $name]"
    switch -glob -- $model {
        *fet* {
            set w [expr {[dict get $dev wf] * 1e6}]
            set l [expr {[dict get $dev l] * 1e6}]
            set a [num [expr {$w * $sdLength}]]
            set p [num [expr {2 * ($w + $sdLength)}]]
            foreach t {d g s b} {append line " " [dict get $dev $t]}
            append line " $model W=[num $w] L=[num $l] nf=1 ad=$a as=$a pd=$p ps=$p m=$m"
        }
        *res* {
            set l [expr {[dict get $dev l] * 1e6}]
            foreach t {p n b} {append line " " [dict get $dev $t]}
            append line " $model L=[num $l] mult=1 m=$m"
        }
        *cap* {
            set w [expr {[dict get $dev w] * 1e6}]
            set l [expr {[dict get $dev l] * 1e6}]
            foreach t {p n} {append line " " [dict get $dev $t]}
            append line " $model W=[num $w] L=[num $l] m=$m"
        }
    }
    return $line
}

# Return the .subckt text (from .subckt to .ends, newline-terminated) of a sizes dict.
proc consize::netlist::subckt {sizes} {
    consize::sizes::check $sizes "sizes of cell '[expr {[dict exists $sizes cell] ? [dict get $sizes cell] : {?}}]'"
    set cell [dict get $sizes cell]
    set text ".subckt $cell [join [dict get $sizes ports] { }]\n"
    dict for {name dev} [dict get $sizes devices] {
        append text [deviceLines $name $dev] \n
    }
    append text ".ends $cell\n"
    return $text
}

# Return path relative to the repository root when it lies inside it, else normalized.
proc consize::netlist::repoPath {path} {
    variable root
    set norm [file normalize $path]
    if {[string first $root/ $norm] == 0} {
        return [string range $norm [string length $root/] end]
    }
    return $norm
}

# Write the netlist of the sizes file sizesPath to outPath (default <cell>.spice beside it).
proc consize::netlist::write {sizesPath {outPath {}}} {
    set sizes [consize::sizes::read $sizesPath]
    set cell [dict get $sizes cell]
    if {$outPath eq {}} {
        set outPath [file join [file dirname $sizesPath] $cell.spice]
    }
    set rule [string repeat - 75]
    set text "* generated by consize netlist from [repoPath $sizesPath]; do not edit\n"
    append text "* $rule\n* [format "%-13s " $cell.spice]$cell subcircuit from its sizes file\n* $rule\n"
    append text [subckt $sizes]
    set tmp $outPath.tmp[pid]
    if {[catch {
        set f [open $tmp w]
        fconfigure $f -translation lf
        puts -nonewline $f $text
        close $f
        file rename -force $tmp $outPath
    } msg opts]} {
        catch {close $f}
        file delete $tmp
        return -options $opts $msg
    }
    return $outPath
}
