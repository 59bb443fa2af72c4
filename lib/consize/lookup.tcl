# ---------------------------------------------------------------------------
# lookup.tcl    interpolated points of the device tables
# ---------------------------------------------------------------------------

namespace eval consize::lookup {
    # A gm/ID request is refused where |d(gm/ID)/d ln(ID/W)| is below this,
    # in 1/V: there a small error in gm/ID moves ID/W, W and Cgg a long way.
    variable flatThreshold 1.0

    variable textColumns {device corner temp}
    variable numericColumns {
        l wf vgs vds vsb id gm gds gmb cgg cgs cgd cdd vth vdsat gm_id id_w ft sth sfl
    }
    # grid axes from the outside in, as the rows are ordered
    variable axes {l wf vsb vds vgs}
    # columns interpolated in log, where positive
    variable logColumns {id gm}
    variable boltzmann 1.380649e-23

    variable units {
        l m  wf m  vgs V  vds V  vsb V  id A  gm S  gds S  gmb S
        cgg F  cgs F  cgd F  cdd F  vth V  vdsat V  gm_id per_V  id_w A_per_m
        ft Hz  sth A2_per_Hz  sfl A2_per_Hz
    }

    # loaded tables, by path
    variable loaded
    array set loaded {}

    # remembered points, by table and query, and their greatest count
    variable points
    array set points {}
    variable pointsMax 50000

    # remembered density curves, by table and neighbours
    variable curves
    array set curves {}
}

# Return the value of text, a number with an optional SPICE suffix.
proc consize::lookup::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower [string trim $text]]
    if {[string is double -strict $lower] && ![regexp {nan|inf} $lower]} {
        return [expr {double($lower)}]
    }
    foreach {suffix factor} $scale {
        set n [string length $suffix]
        set mantissa [string range $lower 0 end-$n]
        if {[string range $lower end-[expr {$n - 1}] end] eq $suffix
                && [string is double -strict $mantissa] && ![regexp {nan|inf} $mantissa]} {
            return [expr {$mantissa * $factor}]
        }
    }
    error "'$text' is not a number"
}

# Return the path of the table of device at corner (process_temp, as tt_27).
proc consize::lookup::tablePath {folder device corner} {
    file join $folder $device $corner.csv
}

# Load the table of device at corner from folder (through its cache when the
# cache is as new as the CSV). Return the table, a dict.
proc consize::lookup::load {folder device corner} {
    variable loaded
    set path [tablePath $folder $device $corner]
    if {![file isfile $path]} {
        error "no table for $device at $corner: $path is missing (make tables builds it)"
    }
    set cache [file rootname $path].cache
    set csvTime [file mtime $path]
    set cacheTime [expr {[file isfile $cache] ? [file mtime $cache] : -1}]
    set stamp [list $csvTime $cacheTime]
    if {[info exists loaded($path)] && [dict get $loaded($path) stamp] eq $stamp} {
        return $loaded($path)
    }
    if {$cacheTime >= $csvTime} {
        set columns [readCache $cache]
    } else {
        set columns [readCsv $path]
    }
    set meta [dict get $columns meta]
    if {[dict get $meta device] ne $device} {
        error "$path: holds device [dict get $meta device], not $device"
    }
    if {"[dict get $meta corner]_[string map {- m} [dict get $meta temp]]" ne $corner} {
        error "$path: holds corner [dict get $meta corner] at [dict get $meta temp] C, not $corner"
    }
    set table [structure $path $columns]
    dict set table stamp $stamp
    set loaded($path) $table
    return $table
}

# Read a table's CSV; return a dict: meta (device, corner, temp, rows) and
# one list a numeric column.
proc consize::lookup::readCsv {path} {
    variable textColumns
    variable numericColumns
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set all [concat $textColumns $numericColumns]
    set header {}
    set meta {}
    foreach c $numericColumns { set col($c) {} }
    set number 0
    set rows 0
    foreach line $lines {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            foreach c $all { set at($c) [lsearch -exact $header $c] }
            if {[llength $header] != [llength $all] || -1 in [lmap c $all {set at($c)}]} {
                error "$path: line $number: header is not the columns [join $all ,]"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path: line $number: [llength $fields] fields, expected [llength $header]"
        }
        set text [list [lindex $fields $at(device)] [lindex $fields $at(corner)] [lindex $fields $at(temp)]]
        if {$meta eq ""} {
            set meta $text
        } elseif {$text ne $meta} {
            error "$path: line $number: device, corner or temp differs from the first row"
        }
        foreach c $numericColumns {
            set v [lindex $fields $at($c)]
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
                error "$path: line $number: $c '$v' is not a number"
            }
            lappend col($c) $v
        }
        incr rows
    }
    if {$header eq ""} {
        error "$path: no header line"
    }
    if {$rows == 0} {
        error "$path: no rows"
    }
    lassign $meta device corner temp
    set result [dict create meta [dict create device $device corner $corner temp $temp rows $rows]]
    foreach c $numericColumns {
        dict set result $c $col($c)
    }
    return $result
}

# Read a table's look-up cache (written by consize characterise beside the CSV).
proc consize::lookup::readCache {path} {
    variable numericColumns
    set f [open $path r]
    set text [read $f]
    close $f
    set result {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {lassign $line name value}] || [llength $line] != 2} {
            error "$path: a line is not a name and a list"
        }
        dict set result $name $value
    }
    foreach key [concat meta $numericColumns] {
        if {![dict exists $result $key]} {
            error "$path: no column $key"
        }
    }
    foreach key {device corner temp rows} {
        if {![dict exists [dict get $result meta] $key]} {
            error "$path: meta has no $key"
        }
    }
    return $result
}

# Check that the rows form the full grid in order (l, wf, vsb, vds, vgs from
# the outside in); return the table dict: path, device, corner, temp, axes
# (a dict axis -> sorted values), columns (a dict).
proc consize::lookup::structure {path columns} {
    variable axes
    variable numericColumns
    set rows [llength [dict get $columns vgs]]
    foreach c $numericColumns {
        if {[llength [dict get $columns $c]] != $rows} {
            error "$path: column $c has [llength [dict get $columns $c]] values, expected $rows"
        }
    }
    set grid {}
    set product 1
    foreach axis $axes {
        set values [lsort -real -unique [dict get $columns $axis]]
        dict set grid $axis $values
        set product [expr {$product * [llength $values]}]
    }
    if {$product != $rows} {
        error "$path: $rows rows do not fill the grid of $product points"
    }

    # the stride of each axis, inner axis last
    set stride 1
    foreach axis [lreverse $axes] {
        dict set strides $axis $stride
        set stride [expr {$stride * [llength [dict get $grid $axis]]}]
    }
    foreach axis $axes {
        set values [dict get $grid $axis]
        set n [llength $values]
        set s [dict get $strides $axis]
        set r 0
        foreach v [dict get $columns $axis] {
            if {$v != [lindex $values [expr {($r / $s) % $n}]]} {
                error "$path: row [expr {$r + 1}]: $axis $v is out of the grid order"
            }
            incr r
        }
    }
    set meta [dict get $columns meta]
    dict create path $path device [dict get $meta device] corner [dict get $meta corner] \
        temp [dict get $meta temp] axes $grid strides $strides columns $columns
}

# Return the index of value on a grid axis (relative 1e-6), or -1.
proc consize::lookup::gridIndex {values value} {
    set k 0
    foreach v $values {
        if {abs($v - $value) <= 1e-6 * max(abs($v), abs($value))} { return $k }
        incr k
    }
    return -1
}

# Return {index weight} of value between two neighbours on axis; error
# outside the axis.
proc consize::lookup::bracket {table axis value} {
    set values [dict get $table axes $axis]
    set first [lindex $values 0]
    set last [lindex $values end]
    set tolerance [expr {1e-9 * max(1.0, abs($last))}]
    if {$value < $first - $tolerance || $value > $last + $tolerance} {
        error "$axis $value is outside the grid ($first to $last) of [dict get $table path]"
    }
    if {[llength $values] == 1} {
        return {0 0.0}
    }
    for {set k 0} {$k < [llength $values] - 2} {incr k} {
        if {$value <= [lindex $values $k+1]} break
    }
    set lo [lindex $values $k]
    set hi [lindex $values $k+1]
    set weight [expr {($value - $lo) / ($hi - $lo)}]
    return [list $k [expr {min(1.0, max(0.0, $weight))}]]
}

# Return the neighbours of (vds, vsb) in the table at l, wf (grid values), a
# dict: sb, {start weight} pairs over the vsb axis (a cubic through the four
# grid values); ds, the starts of up to four vds grid values about vds, and
# plan, the monotone cubic through them (cubicPlan) at vds.
proc consize::lookup::neighbours {table l wf vds vsb} {
    set axes [dict get $table axes]
    set strides [dict get $table strides]
    foreach {axis value} [list l $l wf $wf] {
        set k [gridIndex [dict get $axes $axis] $value]
        if {$k < 0} {
            error "$axis $value is not on the grid ([dict get $axes $axis]) of [dict get $table path]:\
the models are binned, so the tables are not interpolated across $axis"
        }
        set index($axis) $k
    }
    set base [expr {$index(l) * [dict get $strides l] + $index(wf) * [dict get $strides wf]}]

    # vsb: Lagrange weights over the four grid values nearest vsb
    set values [dict get $axes vsb]
    set n [llength $values]
    lassign [bracket $table vsb $vsb] k t
    if {$n < 4} {
        set used [lsort -integer -unique [list $k [expr {min($k + 1, $n - 1)}]]]
    } else {
        set first [expr {max(0, min($k - 1, $n - 4))}]
        set used [list $first [expr {$first + 1}] [expr {$first + 2}] [expr {$first + 3}]]
    }
    set sb {}
    foreach j $used {
        set weight 1.0
        foreach i $used {
            if {$i == $j} continue
            set weight [expr {$weight * ($vsb - [lindex $values $i]) / double([lindex $values $j] - [lindex $values $i])}]
        }
        lappend sb [expr {$base + $j * [dict get $strides vsb]}] $weight
    }

    # vds: the grid values from one below the lower neighbour to one above the upper
    set values [dict get $axes vds]
    set n [llength $values]
    lassign [bracket $table vds $vds] k t
    set ds {}
    set dsx {}
    for {set j [expr {max(0, $k - 1)}]} {$j <= min($n - 1, $k + 2)} {incr j} {
        lappend ds [expr {$j * [dict get $strides vds]}]
        lappend dsx [lindex $values $j]
    }
    dict create sb $sb ds $ds plan [cubicPlan $dsx [expr {min($k, 1)}] $vds]
}

# Return the plan of the monotone cubic (Fritsch-Carlson) through points at
# xs, evaluated at x between points at and at + 1: the Hermite basis, the
# spacings and the rule of each of the two slopes. A slope at an end of the
# grid comes from its three nearest points, kept to the sign of the end
# segment and to three times its slope where the data turn.
proc consize::lookup::cubicPlan {xs at x} {
    set n [llength $xs]
    if {$n < 2} {
        return [list 0 {} {} {}]
    }
    set spacings {}
    for {set m 0} {$m < $n - 1} {incr m} {
        lappend spacings [expr {double([lindex $xs $m+1] - [lindex $xs $m])}]
    }
    set h [lindex $spacings $at]
    set t [expr {($x - [lindex $xs $at]) / $h}]
    set basis [list [expr {2 * $t**3 - 3 * $t**2 + 1}] [expr {($t**3 - 2 * $t**2 + $t) * $h}] \
        [expr {3 * $t**2 - 2 * $t**3}] [expr {($t**3 - $t**2) * $h}]]
    set rules {}
    foreach j [list $at [expr {$at + 1}]] {
        if {$n < 3 && ($j == 0 || $j == $n - 1)} {
            lappend rules [list secant $at]
        } elseif {$j == 0} {
            lappend rules [list end 0 1 [lindex $spacings 0] [lindex $spacings 1]]
        } elseif {$j == $n - 1} {
            lappend rules [list end [expr {$n - 2}] [expr {$n - 3}] \
                [lindex $spacings end] [lindex $spacings end-1]]
        } else {
            set ha [lindex $spacings $j-1]
            set hb [lindex $spacings $j]
            lappend rules [list inner [expr {$j - 1}] $j [expr {2 * $hb + $ha}] [expr {$hb + 2 * $ha}]]
        }
    }
    list $at $spacings $basis $rules
}

# Return the monotone cubic of plan (cubicPlan) through the values ys.
proc consize::lookup::cubicAt {plan ys} {
    lassign $plan at spacings basis rules
    if {[llength $spacings] == 0} {
        return [lindex $ys 0]
    }
    set d {}
    foreach h $spacings y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        lappend d [expr {($y1 - $y0) / $h}]
    }
    set slopes {}
    foreach rule $rules {
        switch -- [lindex $rule 0] {
            secant {
                lappend slopes [lindex $d [lindex $rule 1]]
            }
            inner {
                lassign $rule - a b w1 w2
                set da [lindex $d $a]
                set db [lindex $d $b]
                lappend slopes [expr {$da * $db <= 0 ? 0.0 : ($w1 + $w2) / ($w1 / $da + $w2 / $db)}]
            }
            end {
                lassign $rule - a b h1 h2
                set d1 [lindex $d $a]
                set d2 [lindex $d $b]
                set slope [expr {((2 * $h1 + $h2) * $d1 - $h1 * $d2) / ($h1 + $h2)}]
                if {$slope * $d1 <= 0} {
                    set slope 0.0
                } elseif {$d1 * $d2 < 0 && abs($slope) > 3 * abs($d1)} {
                    set slope [expr {3 * $d1}]
                }
                lappend slopes $slope
            }
        }
    }
    lassign $basis b0 b1 b2 b3
    lassign $slopes s0 s1
    expr {$b0 * [lindex $ys $at] + $b1 * $s0 + $b2 * [lindex $ys $at+1] + $b3 * $s1}
}

# Return the value at x of the monotone cubic through the points xs, ys,
# between points at and at + 1.
proc consize::lookup::pchip {xs ys at x} {
    cubicAt [cubicPlan $xs $at $x] $ys
}

# Return column at the vgs indices, interpolated over the neighbours: across
# vsb by the Lagrange weights at each vds grid value, then along vds by the
# monotone cubic (in log for a log column where every neighbour is
# positive). The noise columns go through their ratios to gm and gm^2, as
# along vgs: a cubic through noise densities that span decades across vsb
# can turn negative.
proc consize::lookup::blend {table column neighbours indices} {
    variable logColumns
    set values [dict get $table columns $column]
    set power [expr {$column eq "sth" ? 1 : $column eq "sfl" ? 2 : 0}]
    set gmBlend {}
    if {$power > 0} {
        set gmValues [dict get $table columns gm]
        set gmBlend [blend $table gm $neighbours $indices]
    }
    set sb [dict get $neighbours sb]
    set ds [dict get $neighbours ds]
    set plan [dict get $neighbours plan]
    set isLog [expr {$column in $logColumns}]
    set result {}
    foreach i $indices gmAt $gmBlend {
        set mode [expr {$power > 0 ? "ratio" : $isLog ? "log" : "plain"}]
        set rows {}
        foreach offset $ds {
            set row {}
            foreach {start weight} $sb {
                set k [expr {$start + $offset + $i}]
                set v [lindex $values $k]
                if {$mode eq "ratio"} {
                    set gm [lindex $gmValues $k]
                    if {$gm <= 0} { set mode plain }
                    lappend row $weight $v $gm
                } else {
                    if {$v <= 0} { set mode plain }
                    lappend row $weight $v 1
                }
            }
            lappend rows $row
        }
        set ys {}
        foreach row $rows {
            set sum 0.0
            switch -- $mode {
                ratio { foreach {w v gm} $row { set sum [expr {$sum + $w * $v / $gm ** $power}] } }
                log   { foreach {w v gm} $row { set sum [expr {$sum + $w * log($v)}] } }
                plain { foreach {w v gm} $row { set sum [expr {$sum + $w * $v}] } }
            }
            lappend ys $sum
        }
        set y [cubicAt $plan $ys]
        switch -- $mode {
            ratio { lappend result [expr {$y * $gmAt ** $power}] }
            log   { lappend result [expr {exp($y)}] }
            plain { lappend result $y }
        }
    }
    return $result
}

# Return the indices of the vgs axis.
proc consize::lookup::vgsIndices {table} {
    set result {}
    for {set i 0} {$i < [llength [dict get $table axes vgs]]} {incr i} { lappend result $i }
    return $result
}

# Return the curve along vgs of the table at l, wf (grid values) and vds, vsb
# (interpolated between grid values): a dict column -> list over the vgs axis.
proc consize::lookup::curve {table l wf vds vsb} {
    variable numericColumns
    set neighbours [neighbours $table $l $wf $vds $vsb]
    set indices [vgsIndices $table]
    set curve [dict create vgs [dict get $table axes vgs]]
    foreach c $numericColumns {
        if {$c in {vgs gm_id id_w ft}} continue
        dict set curve $c [blend $table $c $neighbours $indices]
    }
    derive curve
    return $curve
}

# Return the part of the curve that finds the vgs of a query: vgs, id_w
# and, with gmId 1, gm_id.
proc consize::lookup::densityCurve {table neighbours gmId} {
    variable curves
    variable pointsMax
    if {![dict exists $table stamp]} {
        return [densityCurveOf $table $neighbours $gmId]
    }
    set key [list [dict get $table path] [dict get $table stamp] $neighbours $gmId]
    if {[info exists curves($key)]} {
        return $curves($key)
    }
    if {[array size curves] >= $pointsMax} {
        array unset curves
    }
    set curves($key) [densityCurveOf $table $neighbours $gmId]
}

# Return the density curve (see densityCurve), computed.
proc consize::lookup::densityCurveOf {table neighbours gmId} {
    set indices [vgsIndices $table]
    set id [blend $table id $neighbours $indices]
    # wf is the same at every vgs of a neighbour (structure checks the grid),
    # so it is interpolated once.
    set wf [lindex [blend $table wf $neighbours {0}] 0]
    set curve [dict create vgs [dict get $table axes vgs] id_w [lmap v $id {expr {$v / $wf}}]]
    if {$gmId} {
        set gm [blend $table gm $neighbours $indices]
        dict set curve gm_id [lmap g $gm v $id {expr {$g / $v}}]
    }
    return $curve
}

# Set the derived columns gm_id, id_w and ft of a curve (or point) from its
# own id, gm, wf and cgg.
proc consize::lookup::derive {varName} {
    upvar 1 $varName data
    set pi 3.14159265358979
    set gmId {}
    set idW {}
    set ft {}
    foreach id [dict get $data id] gm [dict get $data gm] cgg [dict get $data cgg] wf [dict get $data wf] {
        lappend gmId [expr {$gm / $id}]
        lappend idW [expr {$id / $wf}]
        lappend ft [expr {$gm / (2 * $pi * $cgg)}]
    }
    dict set data gm_id $gmId
    dict set data id_w $idW
    dict set data ft $ft
}

# Return the point of a curve at vgs (within the vgs axis): a dict of every
# numeric column.
proc consize::lookup::atVgs {table curve vgs} {
    lassign [bracket $table vgs $vgs] k t
    between $table $curve $k $t $vgs
}

# Return the point at vgs between the curve's rows k and k + 1 (weight t of
# row k + 1): a dict of every numeric column.
proc consize::lookup::between {table curve k t vgs} {
    variable numericColumns
    variable logColumns
    variable boltzmann
    set fourKT [expr {4 * $boltzmann * ([dict get $table temp] + 273.15)}]
    set point [dict create vgs $vgs]
    foreach c $numericColumns {
        if {$c in {vgs gm_id id_w ft sth sfl}} continue
        set lo [lindex [dict get $curve $c] $k]
        set hi [lindex [dict get $curve $c] $k+1]
        if {$hi eq ""} { set hi $lo }
        if {$c in $logColumns && $lo > 0 && $hi > 0} {
            dict set point $c [expr {exp((1 - $t) * log($lo) + $t * log($hi))}]
        } else {
            dict set point $c [expr {(1 - $t) * $lo + $t * $hi}]
        }
    }

    # noise through the smooth ratios sth/(4kT gm) and sfl/gm^2
    set gmLo [lindex [dict get $curve gm] $k]
    set gmHi [lindex [dict get $curve gm] [expr {min($k + 1, [llength [dict get $curve gm]] - 1)}]]
    set thLo [lindex [dict get $curve sth] $k]
    set thHi [lindex [dict get $curve sth] [expr {min($k + 1, [llength [dict get $curve sth]] - 1)}]]
    set flLo [lindex [dict get $curve sfl] $k]
    set flHi [lindex [dict get $curve sfl] [expr {min($k + 1, [llength [dict get $curve sfl]] - 1)}]]
    set gm [dict get $point gm]
    if {$gmLo > 0 && $gmHi > 0} {
        set rTh [expr {(1 - $t) * $thLo / ($fourKT * $gmLo) + $t * $thHi / ($fourKT * $gmHi)}]
        set rFl [expr {(1 - $t) * $flLo / ($gmLo * $gmLo) + $t * $flHi / ($gmHi * $gmHi)}]
        dict set point sth [expr {$rTh * $fourKT * $gm}]
        dict set point sfl [expr {$rFl * $gm * $gm}]
    } else {
        dict set point sth [expr {(1 - $t) * $thLo + $t * $thHi}]
        dict set point sfl [expr {(1 - $t) * $flLo + $t * $flHi}]
    }
    set pi 3.14159265358979
    dict set point gm_id [expr {$gm / [dict get $point id]}]
    dict set point id_w [expr {[dict get $point id] / [dict get $point wf]}]
    dict set point ft [expr {$gm / (2 * $pi * [dict get $point cgg])}]
    return $point
}

# Return the vgs at which the curve carries current density idW; error
# outside the curve or where the curve is not monotonic.
proc consize::lookup::vgsAtDensity {table curve idW} {
    set values [dict get $curve id_w]
    set vgs [dict get $curve vgs]
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$idW <= 0} {
        error "id_w $idW must be positive"
    }
    set found {}
    for {set k 0} {$k < [llength $values] - 1} {incr k} {
        set lo [lindex $values $k]
        set hi [lindex $values $k+1]
        if {($idW - $lo) * ($idW - $hi) <= 0 && $lo != $hi} {
            if {$hi < $lo} {
                error "id_w $idW lies where the current falls with vgs in [dict get $table path]"
            }
            lappend found $k
        }
    }
    set found [lsort -unique -integer $found]
    if {[llength $found] == 0} {
        error "id_w $idW is outside the curve ([format %.4g [tcl::mathfunc::min {*}$values]] to\
[format %.4g [tcl::mathfunc::max {*}$values]] A/m) of [dict get $table path]"
    }
    set k [lindex $found 0]
    set lo [lindex $values $k]
    set hi [lindex $values $k+1]
    set t [expr {(log($idW) - log($lo)) / (log($hi) - log($lo))}]
    expr {[lindex $vgs $k] + $t * ([lindex $vgs $k+1] - [lindex $vgs $k])}
}

# Return the vgs at which the table at the neighbours carries current
# density idW, as vgsAtDensity on the whole density curve gives it. The
# curve is computed only on the segments that can hold idW: along vds the
# monotone cubic stays between its two grid values, so the log current at
# those two values bounds every row, and a segment wholly above or below
# idW is passed over.
proc consize::lookup::vgsAtDensityNear {table neighbours idW} {
    if {$idW <= 0} {
        error "id_w $idW must be positive"
    }
    set values [dict get $table columns id]
    set sb [dict get $neighbours sb]
    set ds [dict get $neighbours ds]
    set at [lindex [dict get $neighbours plan] 0]
    set wf [lindex [blend $table wf $neighbours {0}] 0]
    set target [expr {log($idW * $wf)}]
    set slack 1e-9
    set nv [llength [dict get $table axes vgs]]

    # bounds of the log current at every row, from whole rows of the table; a
    # current that is not positive takes blend out of log, and the whole curve
    # is computed
    set sums {}
    foreach offset $ds {
        set sum [lrepeat $nv 0.0]
        foreach {start weight} $sb {
            set first [expr {$start + $offset}]
            set curve [lrange $values $first [expr {$first + $nv - 1}]]
            if {[tcl::mathfunc::min {*}$curve] <= 0} {
                return [vgsAtDensity $table [densityCurve $table $neighbours 0] $idW]
            }
            if {$offset in [lrange $ds $at $at+1]} {
                set sum [lmap a $sum v $curve {expr {$a + $weight * log($v)}}]
            }
        }
        if {$offset in [lrange $ds $at $at+1]} {
            lappend sums $sum
        }
    }
    lassign $sums below above
    set lows [lmap a $below b $above {expr {min($a, $b)}}]
    set highs [lmap a $below b $above {expr {max($a, $b)}}]

    # the segments that can hold idW, and the rows they need
    set segments {}
    set rows {}
    for {set k 0} {$k < $nv - 1} {incr k} {
        set low [expr {min([lindex $lows $k], [lindex $lows $k+1])}]
        set high [expr {max([lindex $highs $k], [lindex $highs $k+1])}]
        if {$low > $target + $slack || $high < $target - $slack} continue
        lappend segments $k
        lappend rows $k [expr {$k + 1}]
    }
    set rows [lsort -integer -unique $rows]
    set density {}
    foreach row $rows v [blend $table id $neighbours $rows] {
        dict set density $row [expr {$v / $wf}]
    }

    # as vgsAtDensity, over those segments
    set found {}
    foreach k $segments {
        set lo [dict get $density $k]
        set hi [dict get $density [expr {$k + 1}]]
        if {($idW - $lo) * ($idW - $hi) <= 0 && $lo != $hi} {
            if {$hi < $lo} {
                error "id_w $idW lies where the current falls with vgs in [dict get $table path]"
            }
            lappend found $k
        }
    }
    if {[llength $found] == 0} {
        return [vgsAtDensity $table [densityCurve $table $neighbours 0] $idW]
    }
    set k [lindex $found 0]
    set lo [dict get $density $k]
    set hi [dict get $density [expr {$k + 1}]]
    set vgs [dict get $table axes vgs]
    set t [expr {(log($idW) - log($lo)) / (log($hi) - log($lo))}]
    expr {[lindex $vgs $k] + $t * ([lindex $vgs $k+1] - [lindex $vgs $k])}
}

# Return the current density at which the curve has gm/ID; refuse where the
# curve is flat or not monotonic.
proc consize::lookup::densityAtGmId {table curve gmId} {
    variable flatThreshold
    set g [dict get $curve gm_id]
    set u [lmap v [dict get $curve id_w] {expr {log($v)}}]
    set found {}
    for {set k 0} {$k < [llength $g] - 1} {incr k} {
        set lo [lindex $g $k]
        set hi [lindex $g $k+1]
        if {($gmId - $lo) * ($gmId - $hi) <= 0 && $lo != $hi} {
            lappend found $k
        }
    }
    if {[llength $found] == 0} {
        error "gm_id $gmId is outside the curve ([format %.4g [tcl::mathfunc::min {*}$g]] to\
[format %.4g [tcl::mathfunc::max {*}$g]] /V) of [dict get $table path]"
    }
    if {[llength $found] > 1} {
        set at [lmap k $found {format %.3g [expr {exp([lindex $u $k])}]}]
        error "gm_id $gmId refused: the curve is not monotonic, it takes this value near\
id_w $at A/m"
    }
    set k [lindex $found 0]
    set slope [expr {([lindex $g $k+1] - [lindex $g $k]) / ([lindex $u $k+1] - [lindex $u $k])}]
    if {$slope >= 0} {
        error "gm_id $gmId refused: gm/ID rises with ID/W there (the curve is not monotonic)"
    }
    if {abs($slope) < $flatThreshold} {
        error [format "gm_id %s refused: the curve is flat there (|d(gm/ID)/d ln(ID/W)| = %.3g /V, below %s /V)" \
            $gmId [expr {abs($slope)}] $flatThreshold]
    }
    set t [expr {($gmId - [lindex $g $k]) / ([lindex $g $k+1] - [lindex $g $k])}]
    expr {exp([lindex $u $k] + $t * ([lindex $u $k+1] - [lindex $u $k]))}
}

# Return the point of table for query, a dict: l, wf, vds, vsb and exactly
# one of vgs, id_w, gm_id (SI units). The points (and errors) of loaded
# tables are remembered by path, stamp and query.
proc consize::lookup::point {table query} {
    variable points
    variable pointsMax
    if {![dict exists $table stamp]} {
        return [pointOf $table $query]
    }
    set key [list [dict get $table path] [dict get $table stamp] $query]
    if {![info exists points($key)]} {
        if {[array size points] >= $pointsMax} {
            array unset points
        }
        set points($key) [list [catch {pointOf $table $query} result] $result]
    }
    lassign $points($key) code result
    return -code $code $result
}

# Return the point of table for query (see point), computed.
proc consize::lookup::pointOf {table query} {
    variable numericColumns
    foreach key {l wf vds vsb} {
        if {![dict exists $query $key]} {
            error "query has no $key"
        }
    }
    set by {}
    foreach key {vgs id_w gm_id} {
        if {[dict exists $query $key]} { lappend by $key }
    }
    if {[llength $by] != 1} {
        error "query needs exactly one of vgs, id_w, gm_id"
    }
    foreach key [dict keys $query] {
        if {$key ni {l wf vds vsb vgs id_w gm_id}} {
            error "query has an unknown key $key"
        }
        set v [dict get $query $key]
        if {![string is double -strict $v]} {
            error "query $key '$v' is not a number"
        }
    }
    set neighbours [neighbours $table [dict get $query l] [dict get $query wf] \
        [dict get $query vds] [dict get $query vsb]]
    switch -- $by {
        vgs   { set vgs [dict get $query vgs] }
        id_w  { set vgs [vgsAtDensityNear $table $neighbours [dict get $query id_w]] }
        gm_id {
            set curve [densityCurve $table $neighbours 1]
            set idW [densityAtGmId $table $curve [dict get $query gm_id]]
            set vgs [vgsAtDensity $table $curve $idW]
        }
    }

    # the curve's two rows about vgs
    lassign [bracket $table vgs $vgs] k t
    set rows [list $k]
    if {$k + 1 < [llength [dict get $table axes vgs]]} { lappend rows [expr {$k + 1}] }
    set pair {}
    foreach c $numericColumns {
        if {$c in {vgs gm_id id_w ft}} continue
        dict set pair $c [blend $table $c $neighbours $rows]
    }
    set point [between $table $pair 0 $t $vgs]
    dict set point vds [dict get $query vds]
    dict set point vsb [dict get $query vsb]
    return $point
}

# Return the candidate value of key (one of values, tried in their order)
# whose point has the greatest (sense max) or least (sense min) column, and
# that point: {value point}. The first of equal candidates is kept.
proc consize::lookup::best {table query key values column sense} {
    if {$sense ni {max min}} {
        error "sense '$sense' is not max or min"
    }
    if {[llength $values] == 0} {
        error "no candidate values of $key"
    }
    set bestValue {}
    set bestPoint {}
    foreach value $values {
        set point [point $table [dict replace $query $key $value]]
        if {![dict exists $point $column]} {
            error "no column $column"
        }
        set figure [dict get $point $column]
        if {$bestValue eq ""
                || ($sense eq "max" && $figure > [dict get $bestPoint $column])
                || ($sense eq "min" && $figure < [dict get $bestPoint $column])} {
            set bestValue $value
            set bestPoint $point
        }
    }
    list $bestValue $bestPoint
}

# Return the point as a list of name_unit value pairs, in column order.
proc consize::lookup::report {point} {
    variable numericColumns
    variable units
    set result {}
    foreach c $numericColumns {
        lappend result ${c}_[dict get $units $c] [format %.6g [dict get $point $c]]
    }
    return $result
}

# Drop the loaded table of device at corner from memory.
proc consize::lookup::unload {folder device corner} {
    variable loaded
    unset -nocomplain loaded([tablePath $folder $device $corner])
}
