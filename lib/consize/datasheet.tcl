# ---------------------------------------------------------------------------
# datasheet.tcl    datasheet of a signed-off cell
# ---------------------------------------------------------------------------

namespace eval consize::datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable gnuplot gnuplot
    variable digits 4
    variable typicalCorner tt
    variable nearVds 1.2
    variable imageWidth 800
    variable layoutScript [file join $here layout_png.py]

    variable circuits {
        csa {
            title "pixel charge-sensitive amplifier"
            text {csa is the charge-sensitive amplifier of one pixel: a folded-cascode amplifier with a p-channel input device, a MIM feedback capacitor Cf of four plates in series, and a constant-current feedback (a p-channel pair with its tail set by VFB and an n-channel mirror) that returns OUT to the baseline VBL at about 0.4 nA, near I_F (the recovery times of the design study, section 8), after each pulse and takes up detector leakage. A collected charge Q gives a step of Q/Cf at OUT. A 4 fF injection capacitor from INJ to IN takes test charges. The gate biases come from csa_bias, one cell per column of 64 pixels.

The rows of section 3 hold with 20 fF on OUT besides its wiring. With the shaper's input capacitor Cc (eight 2 x 2 um MIM units) on OUT, the rise row fails (over 40 ns). After power-up, OUT reaches its baseline only once the 0.5 nA VFB sink has discharged VFB's decoupling capacitor, which takes a time of the order of ms.}
        }
    }

    # the two pulses of the va bench, by file
    variable waves {
        out_4ke.txt  {charge "4 ke-"  png out_4ke.png}
        out_20ke.txt {charge "20 ke-" png out_20ke.png}
    }
}

# ---------------------------------------------------------------- numbers

# Return x with the given significant digits, in plain notation.
proc consize::datasheet::sig {x {count {}}} {
    variable digits
    if {$count eq ""} { set count $digits }
    set x [expr {double($x)}]
    if {$x == 0} { return 0 }
    set e [expr {int(floor(log10(abs($x))))}]
    set text [Rounded $x [expr {$count - 1 - $e}]]
    if {abs($text) >= pow(10, $e + 1)} {
        set text [Rounded $x [expr {$count - 2 - $e}]]
    }
    return $text
}

# Return x rounded to decimals places (negative: tens, hundreds).
proc consize::datasheet::Rounded {x decimals} {
    if {$decimals > 0} {
        return [format %.*f $decimals $x]
    }
    set step [expr {10 ** (-$decimals)}]
    return [expr {round($x / $step) * $step}]
}

# Return a limit as written: plain notation, no trailing zeros.
proc consize::datasheet::plain {x} {
    set text [sig $x 6]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# Return the median of a list of numbers.
proc consize::datasheet::median {values} {
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {$n % 2} {
        return [lindex $sorted [expr {$n / 2}]]
    }
    expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}
}

# Return the standard deviation of a list (n - 1 in the denominator).
proc consize::datasheet::sigma {values} {
    set n [llength $values]
    if {$n < 2} {
        error "a standard deviation needs two values, not $n"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + ($v - $mean) ** 2}]
    }
    expr {sqrt($sum / ($n - 1))}
}

# Return {distance bound} of value to the nearer bound of a row (min
# and/or max); the distance is negative when the value is past it.
proc consize::datasheet::margin {row value} {
    set best {}
    if {[dict exists $row min]} {
        set best [list [expr {$value - [dict get $row min]}] [dict get $row min]]
    }
    if {[dict exists $row max]} {
        set distance [expr {[dict get $row max] - $value}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance [dict get $row max]]
        }
    }
    return $best
}

# Return the entry (a dict with value) nearest the row's limits, or past
# them furthest; the first such entry where two are equal.
proc consize::datasheet::worst {row entries} {
    set found {}
    foreach entry $entries {
        set distance [lindex [margin $row [dict get $entry value]] 0]
        if {$found eq "" || $distance < $best} {
            set found $entry
            set best $distance
        }
    }
    return $found
}

# Return the limit of a row in words.
proc consize::datasheet::limitText {row} {
    set hasMin [dict exists $row min]
    set hasMax [dict exists $row max]
    if {$hasMin && $hasMax} {
        return "[plain [dict get $row min]] to [plain [dict get $row max]]"
    }
    if {$hasMin} { return "at least [plain [dict get $row min]]" }
    return "at most [plain [dict get $row max]]"
}

# Return {distance percent} as text: the margin in the unit and in % of the bound.
proc consize::datasheet::marginText {distance bound} {
    set percent -
    if {$bound != 0} {
        set percent "[sig [expr {100.0 * $distance / abs($bound)}]] %"
    }
    list [sig $distance] $percent
}

# ---------------------------------------------------------------- TOML subset

# Read a TOML file of the subset the sign-off files use: key = value,
# [table], [[array of tables]], strings, numbers, booleans, one-line
# arrays and inline tables. Return a dict; an array of tables is a list.
proc consize::datasheet::readToml {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set doc {}
    set kinds {}
    set target {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $text -> name]} {
            if {[dict exists $kinds $name] && [dict get $kinds $name] ne "array"} {
                error "$path: line $number: $name is a table and an array: $line"
            }
            dict lappend doc $name {}
            dict set kinds $name array
            set target [list array $name]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]\s*(#.*)?$} $text -> name]} {
            if {[dict exists $doc $name]} {
                error "$path: line $number: \[$name\] given twice: $line"
            }
            dict set doc $name {}
            dict set kinds $name table
            set target [list table $name]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $text -> key rest]} {
            error "$path: line $number does not parse: $line"
        }
        if {[catch {ParseValue $rest} parsed]} {
            error "$path: line $number: $parsed: $line"
        }
        lassign $parsed value rest
        if {![regexp {^\s*(#.*)?$} $rest]} {
            error "$path: line $number: text after the value: $line"
        }
        lassign $target kind name
        switch -- $kind {
            "" { set table $doc }
            table { set table [dict get $doc $name] }
            array { set table [lindex [dict get $doc $name] end] }
        }
        if {[dict exists $table $key]} {
            error "$path: line $number: $key given twice: $line"
        }
        dict set table $key $value
        switch -- $kind {
            "" { set doc $table }
            table { dict set doc $name $table }
            array {
                set list [dict get $doc $name]
                lset list end $table
                dict set doc $name $list
            }
        }
    }
    return $doc
}

# Parse one value at the start of text; return {value rest}.
proc consize::datasheet::ParseValue {text} {
    set text [string trimleft $text]
    set first [string index $text 0]
    switch -- $first {
        "\"" {
            set value ""
            set i 1
            set n [string length $text]
            while {$i < $n} {
                set c [string index $text $i]
                if {$c eq "\""} {
                    return [list $value [string range $text [expr {$i + 1}] end]]
                }
                if {$c eq "\\"} {
                    set e [string index $text [expr {$i + 1}]]
                    switch -- $e {
                        n { append value \n }
                        t { append value \t }
                        r { append value \r }
                        b { append value \b }
                        f { append value \f }
                        "\"" - "\\" { append value $e }
                        u - U {
                            set width [expr {$e eq "u" ? 4 : 8}]
                            set hex [string range $text [expr {$i + 2}] [expr {$i + 1 + $width}]]
                            if {![regexp {^[0-9A-Fa-f]+$} $hex] || [string length $hex] != $width} {
                                error "bad \\$e escape"
                            }
                            append value [format %c [scan $hex %x]]
                            incr i $width
                        }
                        default { error "unknown escape \\$e" }
                    }
                    incr i 2
                    continue
                }
                append value $c
                incr i
            }
            error "string without its closing quote"
        }
        "'" {
            set end [string first ' $text 1]
            if {$end < 0} {
                error "string without its closing quote"
            }
            return [list [string range $text 1 [expr {$end - 1}]] [string range $text [expr {$end + 1}] end]]
        }
        "\[" {
            set items {}
            set rest [string range $text 1 end]
            while 1 {
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq "\]"} {
                    return [list $items [string range $rest 1 end]]
                }
                if {$rest eq ""} {
                    error "array without its closing bracket (arrays are read on one line)"
                }
                lassign [ParseValue $rest] item rest
                lappend items $item
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq ","} {
                    set rest [string range $rest 1 end]
                } elseif {[string index $rest 0] ne "\]"} {
                    error "array items not separated by commas"
                }
            }
        }
        "\{" {
            set table {}
            set rest [string range $text 1 end]
            while 1 {
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq "\}" && [dict size $table] == 0} {
                    return [list $table [string range $rest 1 end]]
                }
                if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $rest -> key rest]} {
                    error "inline table entry is not key = value"
                }
                lassign [ParseValue $rest] item rest
                dict set table $key $item
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq ","} {
                    set rest [string range $rest 1 end]
                } elseif {[string index $rest 0] eq "\}"} {
                    return [list $table [string range $rest 1 end]]
                } else {
                    error "inline table without its closing brace"
                }
            }
        }
    }
    if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
        if {![regexp {^[\s,\]\}#]|^$} $rest]} {
            error "'$text' is not a value"
        }
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([+-]?[0-9][0-9_]*(\.[0-9][0-9_]*)?([eE][+-]?[0-9]+)?)(.*)$} $text -> number - - rest]} {
        if {![regexp {^[\s,\]\}#]|^$} $rest]} {
            error "'$text' is not a value"
        }
        set number [string map {_ {}} $number]
        if {[regexp {^[+-]?0[0-9]} $number]} {
            error "'$number' has a leading zero"
        }
        return [list [string trimleft $number +] $rest]
    }
    error "'$text' is not a value this reader takes"
}

# ---------------------------------------------------------------- inputs

# Read the sign-off configuration at configPath (relative to root) and
# the files it includes. Return a dict: name, config, files, corners
# (names, in file order), rows (each with locked 1 when it comes from an
# included file), cells, layout.
proc consize::datasheet::readConfig {root configPath} {
    set name [file rootname [file tail $configPath]]
    set files [list $configPath]
    set config [readToml [file join $root $configPath]]
    set docs [list [list $configPath $config 0]]
    set pending [IncludesOf $config]
    while {[llength $pending] > 0} {
        set pending [lassign $pending path]
        if {$path in $files} {
            error "$path is included twice"
        }
        lappend files $path
        set doc [readToml [file join $root $path]]
        lappend docs [list $path $doc 1]
        lappend pending {*}[IncludesOf $doc]
    }
    set corners {}
    set rows {}
    set names {}
    foreach entry $docs {
        lassign $entry path doc locked
        if {[dict exists $doc corner]} {
            foreach corner [dict get $doc corner] {
                if {![dict exists $corner name]} {
                    error "$path: a \[\[corner\]\] has no name"
                }
                lappend corners [dict get $corner name]
            }
        }
        if {![dict exists $doc spec]} continue
        foreach row [dict get $doc spec] {
            if {![dict exists $row name]} {
                error "$path: a \[\[spec\]\] row has no name"
            }
            set rowName [dict get $row name]
            foreach key {figure unit} {
                if {![dict exists $row $key]} {
                    error "$path: row $rowName has no $key"
                }
            }
            if {![dict exists $row min] && ![dict exists $row max]} {
                error "$path: row $rowName has neither min nor max"
            }
            foreach key {min max samples} {
                if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                    error "$path: row $rowName: $key '[dict get $row $key]' is not a number"
                }
            }
            if {$rowName in $names} {
                error "$path: row $rowName is given twice"
            }
            lappend names $rowName
            if {![dict exists $row stretch]} { dict set row stretch 0 }
            if {![dict exists $row about]} { dict set row about "" }
            dict set row locked $locked
            dict set row file $path
            lappend rows $row
        }
    }
    if {[llength $corners] == 0} {
        error "$configPath: no \[\[corner\]\] in it or the files it includes"
    }
    if {[llength $rows] == 0} {
        error "$configPath: no \[\[spec\]\] row in it or the files it includes"
    }
    set cells {}
    set layout build/gds/{cell}.gds
    if {[dict exists $config library cells]} {
        set cells [dict get $config library cells]
    }
    if {[dict exists $config library layout]} {
        set layout [dict get $config library layout]
    }
    dict create name $name config $configPath files $files corners $corners rows $rows \
        cells $cells layout $layout
}

# Return the include paths of a parsed TOML document.
proc consize::datasheet::IncludesOf {doc} {
    if {![dict exists $doc include]} { return {} }
    return [dict get $doc include]
}

# Return the one cell that the rows name.
proc consize::datasheet::cellOf {setup} {
    set cells {}
    foreach row [dict get $setup rows] {
        if {[dict exists $row cell] && [dict get $row cell] ni $cells} {
            lappend cells [dict get $row cell]
        }
    }
    if {[llength $cells] != 1} {
        error "[dict get $setup config]: the rows name [llength $cells] cells ([join $cells {, }]); a datasheet covers one"
    }
    lindex $cells 0
}

# Read report.json at path (shown as label). Return its dict.
proc consize::datasheet::readReport {path label} {
    package require json
    if {![file isfile $path]} {
        error "$label: no such file (run signoff first)"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[catch {json::json2dict $text} report]} {
        error "$label does not parse as JSON: $report"
    }
    if {[catch {dict size $report}]} {
        error "$label does not parse as a JSON object"
    }
    foreach key {version verdict figures checks inputs} {
        if {![dict exists $report $key]} {
            error "$label has no '$key'"
        }
    }
    if {![dict exists $report checks spec items]} {
        error "$label has no spec check"
    }
    return $report
}

# Read values.csv at path (shown as label) against the rows and corners.
# Return a dict: row name -> list of entries (where, kind corner, sample
# or text, corner, sample, value, unit, netlist, line).
proc consize::datasheet::readValues {path label rows corners} {
    package require csv
    if {![file isfile $path]} {
        error "$label: no such file (run signoff first)"
    }
    set f [open $path r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$label: the header is not row,where,value,unit,netlist"
    }
    set units {}
    foreach row $rows {
        dict set units [dict get $row name] [dict get $row unit]
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "$label: line $number does not parse as five CSV fields: $line"
        }
        lassign $fields name where value unit netlist
        if {![dict exists $units $name]} {
            error "$label: line $number: row $name is in no \[\[spec\]\] of the configuration"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$label: line $number: row $name: '$value' is not a number"
        }
        if {[string trim $unit] eq ""} {
            error "$label: line $number: row $name: value $value has no unit"
        }
        if {$unit ne [dict get $units $name]} {
            error "$label: line $number: row $name: unit '$unit', the row says '[dict get $units $name]'"
        }
        set entry [dict create where $where value $value unit $unit netlist $netlist line $number \
            kind text corner {} sample {}]
        if {$where in $corners} {
            dict set entry kind corner
            dict set entry corner $where
        } elseif {[regexp {^(\S+) sample ([0-9]+)$} $where -> corner sample] && $corner in $corners} {
            dict set entry kind sample
            dict set entry corner $corner
            dict set entry sample $sample
        }
        dict lappend values $name $entry
    }
    foreach row $rows {
        if {![dict exists $values [dict get $row name]]} {
            error "row [dict get $row name]: no figure in values.csv"
        }
    }
    return $values
}

# Check that every input file the report records is unchanged; fail on
# the first that differs.
proc consize::datasheet::checkInputs {root report label configPath} {
    package require sha256
    dict for {path recorded} [dict get $report inputs] {
        set full [file join $root $path]
        if {![file isfile $full]} {
            error "$label: input $path is missing now, so the figures do not belong to this tree; run signoff run $configPath again"
        }
        if {[sha2::sha256 -hex -filename $full] ne $recorded} {
            error "$label: input $path differs from the file the sign-off read, so the figures do not belong to this tree; run signoff run $configPath again"
        }
    }
}

# Read the pins of an xschem symbol (B 5 boxes). Return them as dicts
# with name, dir, pinnumber, descr, in pin-number order.
proc consize::datasheet::readSymbol {path label} {
    if {![file isfile $path]} {
        error "$label: no such symbol"
    }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set pins {}
    set numbers {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![regexp {^B\s+5\s} $line]} continue
        set number [expr {$i + 1}]
        set open [string first "\{" $line]
        if {$open < 0} {
            error "$label: line $number: a pin box without attributes"
        }
        set text [string range $line [expr {$open + 1}] end]
        while {[BraceDepth $text] >= 0} {
            incr i
            if {$i >= [llength $lines]} {
                error "$label: line $number: attributes without their closing brace"
            }
            append text \n [lindex $lines $i]
        }
        set attributes [Attributes [string range $text 0 [expr {[string last "\}" $text] - 1}]]]
        foreach key {name dir pinnumber descr} {
            if {![dict exists $attributes $key] || [string trim [dict get $attributes $key]] eq ""} {
                set pin [expr {[dict exists $attributes name] ? [dict get $attributes name] : "?"}]
                error "$label: line $number: pin $pin has no $key"
            }
        }
        set pinnumber [dict get $attributes pinnumber]
        if {![string is integer -strict $pinnumber]} {
            error "$label: line $number: pinnumber '$pinnumber' is not a whole number"
        }
        if {$pinnumber in $numbers} {
            error "$label: line $number: pinnumber $pinnumber is given twice"
        }
        lappend numbers $pinnumber
        lappend pins [list $pinnumber [dict create name [dict get $attributes name] \
            dir [dict get $attributes dir] pinnumber $pinnumber descr [dict get $attributes descr]]]
    }
    if {[llength $pins] == 0} {
        error "$label: no pins (B 5 boxes)"
    }
    lmap pin [lsort -integer -index 0 $pins] {lindex $pin 1}
}

# Return how many braces are still open at the end of text (which
# follows an opening brace): -1 once the first closes.
proc consize::datasheet::BraceDepth {text} {
    set depth 0
    set n [string length $text]
    for {set i 0} {$i < $n} {incr i} {
        set c [string index $text $i]
        if {$c eq "\\"} {
            incr i
        } elseif {$c eq "\{"} {
            incr depth
        } elseif {$c eq "\}"} {
            incr depth -1
            if {$depth < 0} { return -1 }
        }
    }
    return $depth
}

# Parse xschem attributes (key=value, values may be quoted); return a dict.
proc consize::datasheet::Attributes {text} {
    set result {}
    set i 0
    set n [string length $text]
    while {$i < $n} {
        if {![regexp -start $i {\A\s*([A-Za-z_][A-Za-z0-9_]*)=} $text match key]} {
            if {[string trim [string range $text $i end]] eq ""} break
            error "attributes do not parse as key=value: $text"
        }
        incr i [string length $match]
        set value ""
        if {[string index $text $i] eq "\""} {
            incr i
            while {$i < $n && [string index $text $i] ne "\""} {
                if {[string index $text $i] eq "\\"} { incr i }
                append value [string index $text $i]
                incr i
            }
            incr i
        } else {
            while {$i < $n && ![string is space [string index $text $i]]} {
                append value [string index $text $i]
                incr i
            }
        }
        dict set result $key $value
    }
    return $result
}

# Read a wave file of wrdata (a line of names, then rows of time, OUT of
# the cell and OUT of the model). Return a list of {t cell model}.
proc consize::datasheet::readWave {path label} {
    if {![file isfile $path]} {
        error "$label: no such wave file"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]
                || ![string is double -strict [lindex $words 2]]} {
            error "$label: line $number is not three numbers (time, cell OUT, model OUT): $line"
        }
        lappend points $words
    }
    if {[llength $points] < 2} {
        error "$label: fewer than two rows of numbers"
    }
    return $points
}

# Return the input device of the cell's sizes file and its gm/ID curve
# at tt, 27 C, vsb 0 and the table's vds nearest nearVds: a dict with
# name, model, device, wf, l, vds, table (path), points {id_w gm_id}.
proc consize::datasheet::readGmId {root cell} {
    variable nearVds
    set sizesPath cells/$cell/sizes.tcl
    set sizes [consize::sizes::read [file join $root $sizesPath]]
    set found {}
    dict for {name device} [dict get $sizes devices] {
        if {[dict exists $device role] && [dict get $device role] eq "input"} {
            set found $name
            break
        }
    }
    if {$found eq ""} {
        error "$sizesPath: no device with role input"
    }
    set device [dict get $sizes devices $found]
    set model [dict get $device model]
    regsub {^.*__} $model {} kind
    set wf [dict get $device wf]
    set l [dict get $device l]
    set table build/tables/$kind/tt_27.csv
    set full [file join $root $table]
    if {![file isfile $full]} {
        error "$table: no such device table (run consize characterise)"
    }
    set f [open $full r]
    set header {}
    set rows {}
    while {[gets $f line] >= 0} {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$header eq ""} {
            set header [split $line ,]
            foreach column {l wf vsb vds vgs gm_id id_w} {
                set at($column) [lsearch -exact $header $column]
                if {$at($column) < 0} {
                    close $f
                    error "$table: no column $column"
                }
            }
            continue
        }
        set fields [split $line ,]
        if {[lindex $fields $at(l)] == $l && [lindex $fields $at(wf)] == $wf
                && [lindex $fields $at(vsb)] == 0} {
            lappend rows [list [lindex $fields $at(vds)] [lindex $fields $at(vgs)] \
                [lindex $fields $at(id_w)] [lindex $fields $at(gm_id)]]
        }
    }
    close $f
    if {[llength $rows] == 0} {
        error "$table: no row with l $l and wf $wf at vsb 0 (the input device $found)"
    }
    set vds {}
    foreach row $rows {
        set v [lindex $row 0]
        if {$vds eq "" || abs($v - $nearVds) < abs($vds - $nearVds)} {
            set vds $v
        }
    }
    set points {}
    foreach row [lsort -real -index 1 $rows] {
        lassign $row v vgs idw gmid
        if {$v == $vds && $idw > 0} {
            lappend points [list $idw $gmid]
        }
    }
    if {[llength $points] < 2} {
        error "$table: fewer than two points with ID/W above zero at vds $vds"
    }
    dict create name $found model $model device $kind wf $wf l $l vds $vds table $table \
        sizes $sizesPath points $points
}

# ---------------------------------------------------------------- figures

# Return the status of one row from the report's spec items: met,
# missed, or {pending reason}.
proc consize::datasheet::statusOf {report name label} {
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] ne $name} continue
        switch -- [dict get $item status] {
            pass { return met }
            fail {
                if {[dict exists $item pending]} {
                    return [list pending [dict get $item pending]]
                }
                return missed
            }
            default {
                error "$label: row $name has status '[dict get $item status]', neither pass nor fail"
            }
        }
    }
    error "$label: the spec check has no item for row $name"
}

# Return the figures of one line of the specification: a group of rows
# (the locked row first, then the project's rows of its figure). A dict
# with least, typical, greatest, sigma, samples, worst (where), distance
# and bound.
proc consize::datasheet::groupFigures {group values} {
    variable typicalCorner
    set lead [lindex $group 0]
    set cornerEntries {}
    set sampleEntries {}
    set textEntries {}
    foreach row $group {
        foreach entry [dict get $values [dict get $row name]] {
            switch -- [dict get $entry kind] {
                corner { lappend cornerEntries $entry }
                sample { lappend sampleEntries $entry }
                text   { lappend textEntries $entry }
            }
        }
    }
    set spread $cornerEntries
    if {[llength $spread] == 0} { set spread $textEntries }
    if {[llength $spread] == 0} { set spread $sampleEntries }
    set spreadValues [lmap entry $spread {dict get $entry value}]
    set result [dict create \
        least [tcl::mathfunc::min {*}$spreadValues] \
        greatest [tcl::mathfunc::max {*}$spreadValues] \
        typical - sigma - samples 0]

    set typical [lmap entry $cornerEntries {
        if {[dict get $entry corner] ne $typicalCorner} continue
        dict get $entry value
    }]
    if {[llength $typical] > 0} {
        dict set result typical [median $typical]
    } elseif {[llength $cornerEntries] == 0} {
        dict set result typical [median $spreadValues]
    }

    # mismatch sigma, by printed position
    if {[llength $sampleEntries] > 0} {
        set bySample [dict create]
        foreach entry $sampleEntries {
            dict lappend bySample [list [dict get $entry corner] [dict get $entry sample]] \
                [dict get $entry value]
        }
        set counts [lsort -unique [lmap {key list} $bySample {llength $list}]]
        if {[llength $counts] != 1} {
            error "row [dict get $lead name]: the samples print unequal numbers of values ([join $counts {, }])"
        }
        set largest {}
        for {set k 0} {$k < $counts} {incr k} {
            set column [lmap {key list} $bySample {lindex $list $k}]
            if {[llength $column] < 2} break
            set s [sigma $column]
            if {$largest eq "" || $s > $largest} { set largest $s }
        }
        if {$largest ne ""} {
            dict set result sigma $largest
        }
        dict set result samples [dict size $bySample]
    }

    set worst [worst $lead $spread]
    dict set result worst [dict get $worst where]
    set all [concat $cornerEntries $sampleEntries $textEntries]
    lassign [margin $lead [dict get [worst $lead $all] value]] distance bound
    dict set result distance $distance
    dict set result bound $bound
    return $result
}

# Return the status of a group as text.
proc consize::datasheet::groupStatus {group report label} {
    set missed {}
    set pending {}
    set lead [dict get [lindex $group 0] name]
    foreach row $group {
        set name [dict get $row name]
        set status [statusOf $report $name $label]
        if {$status eq "missed"} {
            lappend missed $name
        } elseif {[lindex $status 0] eq "pending"} {
            lappend pending [list $name [lindex $status 1]]
        }
    }
    if {[llength $missed] > 0} {
        if {$missed eq [list $lead]} { return missed }
        return "missed ([join $missed {, }])"
    }
    if {[llength $pending] > 0} {
        set reasons [lsort -unique [lmap p $pending {lindex $p 1}]]
        return "pending ([join $reasons {; }])"
    }
    return met
}

# Return the lines of the specification: a list of groups, each a list
# of rows (the locked row, then the project's non-stretch rows of the
# same figure), then the project's rows of other figures alone.
proc consize::datasheet::groups {rows} {
    set groups {}
    set figures {}
    foreach row $rows {
        if {[dict get $row locked] && ![dict get $row stretch]} {
            lappend groups [list $row]
            lappend figures [dict get $row figure]
        }
    }
    foreach row $rows {
        if {[dict get $row locked] || [dict get $row stretch]} continue
        set at [lsearch -exact $figures [dict get $row figure]]
        if {$at >= 0} {
            lset groups $at [concat [lindex $groups $at] [list $row]]
        } else {
            lappend groups [list $row]
            lappend figures [dict get $row figure]
        }
    }
    return $groups
}

# ---------------------------------------------------------------- plots

# Run a gnuplot script that writes png; fail when gnuplot fails or
# writes nothing.
proc consize::datasheet::runGnuplot {script png} {
    variable gnuplot
    if {[auto_execok $gnuplot] eq ""} {
        error "gnuplot: '$gnuplot' is not on PATH; the plots need gnuplot"
    }
    file delete -force $png
    if {[catch {exec $gnuplot << $script 2>@1} output]} {
        error "gnuplot failed on [file tail $png]: $output"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no [file tail $png]: $output"
    }
}

# Return text as a single-quoted gnuplot string.
proc consize::datasheet::Quoted {text} {
    return '[string map {' ''} $text]'
}

# Plot OUT of cell and model against time (ns) into png.
proc consize::datasheet::plotWave {points png} {
    variable imageWidth
    set data {}
    foreach point $points {
        lassign $point t cell model
        append data [format "%.6g %.9g %.9g" [expr {$t * 1e9}] $cell $model] \n
    }
    set script [join [list \
        "set terminal pngcairo size $imageWidth,480 font 'sans,11'" \
        "set output [Quoted $png]" \
        "\$wave << EOD" "${data}EOD" \
        "set xlabel 'time (ns)'" \
        "set ylabel 'OUT (V)'" \
        "set grid" \
        "set key bottom right" \
        "plot \$wave using 1:2 with lines lw 2 title 'transistor cell', \\" \
        "     \$wave using 1:3 with lines lw 2 dt 2 title 'Verilog-A model'"] \n]
    runGnuplot $script $png
}

# Plot gm/ID against ID/W (log x) into png.
proc consize::datasheet::plotGmId {gmid png} {
    variable imageWidth
    set data {}
    foreach point [dict get $gmid points] {
        append data [format "%.9g %.9g" {*}$point] \n
    }
    set script [join [list \
        "set terminal pngcairo size $imageWidth,480 font 'sans,11'" \
        "set output [Quoted $png]" \
        "\$curve << EOD" "${data}EOD" \
        "set logscale x" \
        "set format x '10^{%L}'" \
        "set xlabel 'ID/W (A/m)'" \
        "set ylabel 'gm/ID (1/V)'" \
        "set grid" \
        "set nokey" \
        "plot \$curve using 1:2 with linespoints pt 7 ps 0.5 lw 2"] \n]
    runGnuplot $script $png
}

# Draw the layout at gds with the kit's layer properties into png, by
# KLayout's Python module.
proc consize::datasheet::plotLayout {gds png} {
    variable layoutScript
    variable imageWidth
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set: the layout picture needs a Python with the klayout module"
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set lyp [file join $pdk sky130A libs.tech klayout tech sky130A.lyp]
    if {![file isfile $lyp]} {
        error "no layer properties at $lyp (PDK_ROOT is $pdk)"
    }
    file delete -force $png
    if {[catch {exec $::env(PYTHON_EXE) $layoutScript --gds $gds --lyp $lyp --png $png \
            --width $imageWidth 2>@1} output]} {
        error "KLayout ($::env(PYTHON_EXE) [file tail $layoutScript]) failed: $output"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "KLayout wrote no [file tail $png]: $output"
    }
}

# ---------------------------------------------------------------- text

# Return text fit for a Markdown table cell.
proc consize::datasheet::Cell {text} {
    string map {| \\|} $text
}

# Return a Markdown table row of the given cells.
proc consize::datasheet::TableRow {cells} {
    return "| [join [lmap c $cells {Cell $c}] { | }] |"
}

# Return a list in words: a, b and c.
proc consize::datasheet::Words {items} {
    if {[llength $items] <= 1} { return [lindex $items 0] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Return the text of the datasheet from the gathered data.
proc consize::datasheet::compose {data} {
    variable circuits
    variable nearVds
    set setup [dict get $data setup]
    set cell [dict get $data cell]
    set name [dict get $setup name]
    set report [dict get $data report]
    set values [dict get $data values]
    set reportPath [dict get $data reportPath]
    set valuesPath [dict get $data valuesPath]
    set folder [dict get $data plotFolder]
    set command [dict get $data command]
    set lockedFiles [lrange [dict get $setup files] 1 end]

    set lines {}
    lappend lines "<!-- generated by $command from [Words [concat [dict get $setup files] \
        [list $reportPath $valuesPath]]]; do not edit -->"
    lappend lines "# $cell: [dict get $circuits $cell title]" ""

    # 1. circuit
    lappend lines "## 1. Circuit" "" [dict get $circuits $cell text] ""

    # 2. pins
    lappend lines "## 2. Pins" "" \
        "The pins of $cell are listed in the order of their numbers in the symbol [dict get $data symbolPath]." "" \
        "| Pin | Number | Direction | Description |" "|---|---|---|---|"
    foreach pin [dict get $data pins] {
        lappend lines [TableRow [list [dict get $pin name] [dict get $pin pinnumber] \
            [dict get $pin dir] [dict get $pin descr]]]
    }
    lappend lines ""

    # 3. specification
    set groups [groups [dict get $setup rows]]
    set folded {}
    set sampled {}
    foreach group $groups {
        if {[llength $group] > 1} {
            lappend folded [lmap row [lrange $group 1 end] {dict get $row name}]
            lappend sampled [dict get [lindex $group 0] name]
        }
    }
    set netlists [lsort -unique [concat {*}[lmap {key list} $values {
        lmap entry $list {dict get $entry netlist}
    }]]]
    set cornerCount [llength [dict get $setup corners]]
    set text "The table gives every row of the locked specification ([Words $lockedFiles])"
    append text " as judged by the sign-off run of section 7"
    if {$netlists eq "layout"} {
        append text ", every figure simulated on the netlist extracted from the layout."
    } else {
        append text ". The figures were simulated on the [Words $netlists] netlists (column netlist of $valuesPath)."
    }
    append text " Least and greatest are taken over the $cornerCount corners, and typical is the median of the values at tt."
    if {[llength $sampled] > 0} {
        append text " The rows judged over mismatch samples ([Words $sampled]) take their corner values"
        append text " from the project's rows of the same figure in [dict get $setup config]"
        append text " ([Words [concat {*}$folded]])."
    }
    append text " Sigma is the largest standard deviation over the samples of any one bench condition,"
    append text " with the number of samples in parentheses."
    append text " The worst corner is the corner whose value lies nearest its limit, and the margin runs"
    append text " from the worst value over corners and samples to the nearest bound, in the row's unit"
    append text " and in percent of that bound."
    lappend lines "## 3. Specification" "" $text "" \
        "| Row | Limit | Least | Typical | Greatest | Sigma | Worst corner | Margin | Unit | Status |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach group $groups {
        set lead [lindex $group 0]
        set figures [groupFigures $group $values]
        set typical [dict get $figures typical]
        if {$typical ne "-"} { set typical [sig $typical] }
        set sigma -
        if {[dict get $figures sigma] ne "-"} {
            set sigma "[sig [dict get $figures sigma]] ([dict get $figures samples])"
        }
        lassign [marginText [dict get $figures distance] [dict get $figures bound]] distance percent
        set marginCell $distance
        if {$percent ne "-"} { append marginCell " ($percent)" }
        lappend lines [TableRow [list [dict get $lead name] [limitText $lead] \
            [sig [dict get $figures least]] $typical [sig [dict get $figures greatest]] $sigma \
            [dict get $figures worst] $marginCell [dict get $lead unit] \
            [groupStatus $group $report $reportPath]]]
    }
    lappend lines "" "The rows measure the following." ""
    foreach group $groups {
        set lead [lindex $group 0]
        set about [dict get $lead about]
        if {$about eq ""} { set about "figure [dict get $lead figure]" }
        set line "- [dict get $lead name]: [string trimright $about .]"
        if {[dict exists $lead corners]} {
            append line " (at [Words [dict get $lead corners]] only"
            if {[dict exists $lead reason]} { append line ", because [dict get $lead reason]" }
            append line ")"
        }
        lappend lines "$line."
    }
    lappend lines ""

    # 4. stretch rows
    set stretch [lmap row [dict get $setup rows] {
        if {![dict get $row stretch]} continue
        set row
    }]
    lappend lines "## 4. Stretch rows" ""
    if {[llength $stretch] == 0} {
        lappend lines "The configuration has no stretch rows." ""
    } else {
        lappend lines "The stretch rows are measured and printed by the sign-off and gate nothing.\
Each is given with its worst value and where that value was found." "" \
            "| Row | Limit | Figure | Where | Unit | Status |" "|---|---|---|---|---|---|"
        foreach row $stretch {
            set entry [worst $row [dict get $values [dict get $row name]]]
            lassign [margin $row [dict get $entry value]] distance bound
            if {$distance >= 0} {
                set status met
            } else {
                lassign [marginText [expr {-$distance}] $bound] by percent
                set status "missed by $by [dict get $row unit]"
                if {$percent ne "-"} { append status " ($percent)" }
            }
            lappend lines [TableRow [list [dict get $row name] [limitText $row] \
                [sig [dict get $entry value]] [dict get $entry where] [dict get $row unit] $status]]
        }
        lappend lines "" "The stretch rows measure the following." ""
        foreach row $stretch {
            lappend lines "- [dict get $row name]: [string trimright [dict get $row about] .]."
        }
        lappend lines ""
    }

    # 5. area
    lappend lines "## 5. Area" "" \
        "The sizes below are figures of the sign-off run. Width and height are those of the layout's bounding box, and the area is the one that the LVS check records." "" \
        "| Cell | Width (um) | Height (um) | Area (um2) |" "|---|---|---|---|"
    foreach areaCell [dict get $data areas] {
        lassign $areaCell which width height area
        lappend lines [TableRow [list $which $width $height $area]]
    }
    lappend lines ""

    # 6. plots
    set run "the sign-off run of section 7"
    set va build/signoff/$name/spec/va/tt
    set gmid [dict get $data gmid]
    lappend lines "## 6. Plots" ""
    set k 0
    lappend lines "### 6.1 Output pulses" "" \
        "The va bench of the sign-off run writes the output of the transistor cell and of the Verilog-A model for two charges at tt." ""
    variable waves
    dict for {file wave} $waves {
        incr k
        lappend lines "!\[OUT for [dict get $wave charge] at tt\]($folder/[dict get $wave png])" "" \
            "Figure $k. OUT for [dict get $wave charge] at tt, transistor cell and Verilog-A model, from $va/$file ($run)." ""
    }
    incr k
    set magnitudes [expr {[string match p* [dict get $gmid device]] ? ", voltages and currents as magnitudes" : ""}]
    lappend lines "### 6.2 Input device" "" \
        "The input device [dict get $gmid name] of [dict get $gmid sizes] is a [dict get $gmid device] of\
W = [plain [expr {[dict get $gmid wf] * 1e6}]] um and L = [plain [expr {[dict get $gmid l] * 1e6}]] um per unit." "" \
        "!\[gm/ID of the input device\]($folder/gm_id.png)" "" \
        "Figure $k. gm/ID against ID/W of one unit of [dict get $gmid name] at tt, 27 C, VSB = 0 and VDS = [plain [dict get $gmid vds]] V\
(the table's VDS nearest [plain $nearVds] V$magnitudes), from [dict get $gmid table] (consize characterise)." ""
    incr k
    lappend lines "### 6.3 Layout" "" \
        "!\[layout of $cell\]($folder/layout.png)" "" \
        "Figure $k. Layout of $cell ([dict get $data gdsPath], the layout of $run), drawn by KLayout with the kit's layer properties (\$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp)." ""

    # 7. run
    set verdict [dict get $report verdict]
    lappend lines "## 7. Run" "" \
        "Every figure above comes from the sign-off run below, read from $reportPath and $valuesPath, except the plot of section 6.2, which comes from the device tables." "" \
        "- Date: [dict get $data date]" \
        "- Commit: [dict get $data commit]" \
        "- Sign-off: signoff [dict get $report version], verdict $verdict" \
        "- Datasheet: $command"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- command

# Gather every input of the datasheet, draw the plots into plotDir and
# return the data that compose takes.
proc consize::datasheet::gather {root configPath plotDir plotFolder command} {
    variable waves
    variable circuits
    set setup [readConfig $root $configPath]
    set cell [cellOf $setup]
    if {![dict exists $circuits $cell]} {
        error "no description of cell $cell (consize::datasheet::circuits)"
    }
    set name [dict get $setup name]
    set reportPath build/signoff/$name/report.json
    set valuesPath build/signoff/$name/spec/values.csv
    set report [readReport [file join $root $reportPath] $reportPath]
    set values [readValues [file join $root $valuesPath] $valuesPath [dict get $setup rows] \
        [dict get $setup corners]]
    foreach group [groups [dict get $setup rows]] {
        groupFigures $group $values
        groupStatus $group $report $reportPath
    }
    checkInputs $root $report $reportPath $configPath

    set symbolPath cells/$cell/$cell.sym
    set pins [readSymbol [file join $root $symbolPath] $symbolPath]

    # areas of the library cells
    set areas {}
    set cells [dict get $setup cells]
    if {[llength $cells] == 0} { set cells [list $cell] }
    foreach which $cells {
        if {![dict exists $report figures $which.area_um2]} {
            error "$reportPath has no figure $which.area_um2"
        }
        set size {}
        foreach axis {width height} {
            set text -
            foreach row [dict get $setup rows] {
                if {[dict get $row figure] eq "$which.${axis}_um"} {
                    set key spec.[dict get $row name]
                    if {![dict exists $report figures $key]} {
                        error "$reportPath has no figure $key"
                    }
                    set text [sig [dict get $report figures $key]]
                    break
                }
            }
            lappend size $text
        }
        lappend areas [list $which {*}$size [sig [dict get $report figures $which.area_um2]]]
    }

    # wave files, device table, layout
    set vaFolder build/signoff/$name/spec/va/tt
    set wavePoints {}
    dict for {file wave} $waves {
        dict set wavePoints $file [readWave [file join $root $vaFolder $file] $vaFolder/$file]
    }
    set gmid [readGmId $root $cell]
    set gdsPath [string map [list \{cell\} $cell] [dict get $setup layout]]
    if {![file isfile [file join $root $gdsPath]]} {
        error "$gdsPath: no such layout"
    }

    file mkdir $plotDir
    dict for {file wave} $waves {
        plotWave [dict get $wavePoints $file] [file join $plotDir [dict get $wave png]]
    }
    plotGmId $gmid [file join $plotDir gm_id.png]
    plotLayout [file join $root $gdsPath] [file join $plotDir layout.png]

    # the run
    set date [clock format [file mtime [file join $root $reportPath]] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} commit]} {
        error "git rev-parse --short HEAD failed: $commit"
    }
    set inputs [dict keys [dict get $report inputs]]
    set changes {}
    if {[llength $inputs] > 0
            && [catch {exec git -C $root status --porcelain -- {*}$inputs 2>@1} changes]} {
        error "git status failed: $changes"
    }
    if {[string trim $changes] ne ""} {
        append commit " with uncommitted changes"
    }

    dict create setup $setup cell $cell report $report values $values reportPath $reportPath \
        valuesPath $valuesPath symbolPath $symbolPath pins $pins areas $areas gmid $gmid \
        gdsPath $gdsPath plotFolder $plotFolder command $command date $date commit $commit
}

# Write the datasheet of configPath (relative to root) to out; with
# check, write it under build/datasheet and compare it with out. Return
# a dict: written (path), plots (folder), differences (lines; check only).
proc consize::datasheet::run {root configPath {out {}} {check 0}} {
    set default [expr {$out eq ""}]
    if {$default} { set out doc/[file rootname [file tail $configPath]]-datasheet.md }
    set command "consize datasheet $configPath"
    if {!$default} { append command " --out $out" }
    set target $out
    if {$check} {
        set target build/datasheet/[file tail $out]
    }
    set plotFolder [file tail [file rootname $target]]
    set plotDir [file join $root [file rootname $target]]
    set data [gather $root $configPath $plotDir $plotFolder $command]
    set text [compose $data]
    consize::spice::writeAtomic [file join $root $target] $text
    set result [dict create written $target plots [file rootname $target] committed $out]
    if {!$check} { return $result }

    set committed [file join $root $out]
    if {![file isfile $committed]} {
        error "$out: no such datasheet to compare with (write it with $command and commit it)"
    }
    set f [open $committed r]
    set old [read $f]
    close $f
    dict set result differences [differences $old $text $out $target]
    return $result
}

# Return the lines in which two datasheet texts differ, the Date and
# Commit lines left out: "- " for the committed, "+ " for the new.
proc consize::datasheet::differences {old new oldName newName} {
    package require struct::list
    set a [Compared $old]
    set b [Compared $new]
    set lines {}
    set lcs [struct::list longestCommonSubsequence [lmap x $a {lindex $x 1}] [lmap x $b {lindex $x 1}]]
    foreach change [struct::list lcsInvert $lcs [llength $a] [llength $b]] {
        lassign $change kind rangeA rangeB
        lassign $rangeA a0 a1
        lassign $rangeB b0 b1
        if {$kind ne "added"} {
            for {set i $a0} {$i <= $a1} {incr i} {
                lassign [lindex $a $i] number line
                lappend lines "- $oldName:$number: $line"
            }
        }
        if {$kind ne "deleted"} {
            for {set i $b0} {$i <= $b1} {incr i} {
                lassign [lindex $b $i] number line
                lappend lines "+ $newName:$number: $line"
            }
        }
    }
    return $lines
}

# Return the lines of a text as {number line}, without the Date and Commit lines.
proc consize::datasheet::Compared {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "- Date: *" $line] || [string match "- Commit: *" $line]} continue
        lappend result [list $number $line]
    }
    return $result
}
