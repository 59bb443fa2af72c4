# ---------------------------------------------------------------------------
# characterise.tcl    device tables per device, process and temperature
# ---------------------------------------------------------------------------

namespace eval consize::characterise {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # grid
    variable devices   {nfet_01v8 pfet_01v8}
    variable processes {tt ss ff sf fs}
    variable temps     {-30 27 85}
    variable lengths   {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 4}
    variable widths    {nfet_01v8 {0.42 1 2 4} pfet_01v8 {0.55 1 2 4}}
    variable vgsStep   0.02
    variable vgsMax    1.8
    variable vdsList   {0.1 0.15 0.2 0.3 0.45 0.6 0.9 1.2 1.5}
    variable vsbList   {0 0.3 0.6 0.9}
    variable noiseStep 5

    variable columns {
        device corner temp l wf vgs vds vsb id gm gds gmb cgg cgs cgd cdd
        vth vdsat gm_id id_w ft sth sfl
    }
    variable boltzmann 1.380649e-23
}

# Return the kit's model library (the continuous models of the combined set).
proc consize::characterise::modelLibrary {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set lib [file join $pdk sky130A libs.tech combined continuous sky130.lib.spice]
    if {![file isfile $lib]} {
        error "no model library at $lib (PDK_ROOT is $pdk)"
    }
    return $lib
}

# Return the temperature as written in table names (m30, 27, 85).
proc consize::characterise::tempName {temp} {
    string map {- m} $temp
}

# Return the temperature in C from its name in a table name.
proc consize::characterise::tempValue {name} {
    set value [string map {m -} $name]
    if {![string is integer -strict $value]} {
        error "temperature '$name' is not m30, 27 or 85"
    }
    return $value
}

# Check device, process and temp against the grid.
proc consize::characterise::checkCorner {device process temp} {
    variable devices
    variable processes
    variable temps
    if {$device ni $devices} {
        error "device '$device' is not one of: $devices"
    }
    if {$process ni $processes} {
        error "process corner '$process' is not one of: $processes"
    }
    if {$temp ni $temps} {
        error "temperature '$temp' is not one of: $temps"
    }
}

# Return the table path under folder for device, process and temp.
proc consize::characterise::tablePath {folder device process temp} {
    file join $folder $device ${process}_[tempName $temp].csv
}

# Return the kit model name of a device.
proc consize::characterise::model {device} {
    return sky130_fd_pr__$device
}

# Return the list of VGS values of the sweep.
proc consize::characterise::vgsValues {} {
    variable vgsStep
    variable vgsMax
    set values {}
    set count [expr {round($vgsMax / $vgsStep)}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend values [expr {$k * $vgsStep}]
    }
    return $values
}

# Return the list of units {l wf} in instance order (x1, x2, ...).
proc consize::characterise::units {device} {
    variable lengths
    variable widths
    set units {}
    foreach l $lengths {
        foreach wf [dict get $widths $device] {
            lappend units [list $l $wf]
        }
    }
    return $units
}

# Return the deck that sweeps every unit of device at process and temp.
# Sources are written so that every value is a magnitude: for the pfet the
# gate, drain and bulk sources are turned round.
proc consize::characterise::deck {device process temp} {
    variable vdsList
    variable vsbList
    variable noiseStep
    variable vgsStep
    variable vgsMax
    set model [model $device]
    set sd $::consize::netlist::sdLength
    set pfet [string match pfet* $device]

    set lines {}
    lappend lines "* consize characterisation: $device at $process, $temp C"
    lappend lines ".lib [modelLibrary] $process"
    lappend lines ".temp $temp"
    lappend lines ".options itl1=300 itl2=200"
    lappend lines ""
    lappend lines "* bias sources, magnitudes"
    if {$pfet} {
        lappend lines "vg     0      g      dc 0 ac 1"
        lappend lines "vd     sense  d      dc 0.1"
        lappend lines "vb     b      0      dc 0"
    } else {
        lappend lines "vg     g      0      dc 0 ac 1"
        lappend lines "vd     d      sense  dc 0.1"
        lappend lines "vb     0      b      dc 0"
    }
    lappend lines "vsense sense  0      dc 0"
    lappend lines "* The drain current drives the noise output at 1 V/A, so that each"
    lappend lines "* unit's noise contributions read as drain-current densities."
    lappend lines "hout   out    0      vsense 1"
    lappend lines ""
    lappend lines "* units on shared gate, drain and bulk"
    set k 0
    foreach unit [units $device] {
        lassign $unit l wf
        incr k
        set a [expr {$wf * $sd}]
        set p [expr {2 * ($wf + $sd)}]
        lappend lines [format "x%-3d d g 0 b %s W=%s L=%s nf=1 ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            $k $model $wf $l $a $a $p $p]
    }
    set count $k

    lappend lines "" ".control" "set filetype=binary" "set appendwrite"
    lappend lines "" "* Noise comes before the save line: while a save list is in force,"
    lappend lines "* ngspice keeps no device noise contributions."
    lappend lines "" "* noise at every 0.1 V of VGS, one point at 1 Hz"
    set noiseNames {bias_vgs bias_vds bias_vsb}
    for {set k 1} {$k <= $count} {incr k} {
        lappend noiseNames onoise.m.x$k.m$model.id onoise.m.x$k.m$model.1overf
    }
    set noiseVgs {}
    set vgsAll [vgsValues]
    for {set k 0} {$k < [llength $vgsAll]} {incr k $noiseStep} {
        lappend noiseVgs [format %.4g [lindex $vgsAll $k]]
    }
    lappend lines "foreach vsbv $vsbList"
    lappend lines "  alter vb dc = \$vsbv"
    lappend lines "  foreach vdsv $vdsList"
    lappend lines "    alter vd dc = \$vdsv"
    lappend lines "    foreach vgsv $noiseVgs"
    lappend lines "      alter vg dc = \$vgsv"
    lappend lines "      noise v(out) vg dec 1 1 1 1"
    lappend lines "      let bias_vgs = \$vgsv"
    lappend lines "      let bias_vds = \$vdsv"
    lappend lines "      let bias_vsb = \$vsbv"
    lappend lines "      write noise.raw $noiseNames"
    lappend lines "      destroy"
    lappend lines "    end"
    lappend lines "  end"
    lappend lines "end"

    lappend lines "" "* operating point of every unit along VGS"
    set saves {v(d) v(b)}
    for {set k 1} {$k <= $count} {incr k} {
        foreach p {id gm gds gmbs cgg cgs cgd cdd vth vdsat cgso cgdo cgbo capbd} {
            lappend saves "@m.x$k.m$model\[$p\]"
        }
    }
    lappend lines "save $saves"
    lappend lines "foreach vsbv $vsbList"
    lappend lines "  alter vb dc = \$vsbv"
    lappend lines "  foreach vdsv $vdsList"
    lappend lines "    alter vd dc = \$vdsv"
    lappend lines "    dc vg 0 $vgsMax $vgsStep"
    lappend lines "    write sweep.raw"
    lappend lines "    destroy"
    lappend lines "  end"
    lappend lines "end"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Return the index of value in list (within 1e-9), or -1.
proc consize::characterise::indexOf {list value} {
    set k 0
    foreach v $list {
        if {abs($v - $value) < 1e-9} { return $k }
        incr k
    }
    return -1
}

# Return the value at fraction t of the way from point j to point j+1 of
# values (equally spaced), by a Catmull-Rom cubic; the end segments use a
# straight extension for the missing neighbour. Where the cubic would not
# be positive, the straight line between the two points is used.
proc consize::characterise::cubic {values j t} {
    set p1 [lindex $values $j]
    if {$t == 0} { return $p1 }
    set p2 [lindex $values $j+1]
    set p0 [expr {$j > 0 ? [lindex $values $j-1] : 2 * $p1 - $p2}]
    set p3 [expr {$j + 2 < [llength $values] ? [lindex $values $j+2] : 2 * $p2 - $p1}]
    set value [expr {0.5 * (2 * $p1 + ($p2 - $p0) * $t
        + (2 * $p0 - 5 * $p1 + 4 * $p2 - $p3) * $t * $t
        + (3 * $p1 - $p0 - 3 * $p2 + $p3) * $t * $t * $t)}]
    if {$value <= 0} {
        set value [expr {(1 - $t) * $p1 + $t * $p2}]
    }
    return $value
}

# Simulate device at process and temp; return the rows of its table as a
# list of lists in column order.
proc consize::characterise::simulate {device process temp} {
    variable vdsList
    variable vsbList
    variable noiseStep
    variable boltzmann
    checkCorner $device $process $temp
    set model [model $device]
    set units [units $device]
    set vgsAll [vgsValues]
    set nv [llength $vgsAll]
    set run [consize::spice::run ${device}_${process}_[tempName $temp] [deck $device $process $temp]]
    set folder [dict get $run folder]

    # noise: sth and sfl at each unit and noise point
    set noiseCount 0
    foreach plot [consize::spice::readRaw [file join $folder noise.raw]] {
        set v [dict get $plot vectors]
        set ivgs [indexOf $vgsAll [lindex [dict get $v bias_vgs] 0]]
        set ivds [indexOf $vdsList [lindex [dict get $v bias_vds] 0]]
        set ivsb [indexOf $vsbList [lindex [dict get $v bias_vsb] 0]]
        if {$ivgs < 0 || $ivds < 0 || $ivsb < 0 || $ivgs % $noiseStep != 0} {
            error "$folder/noise.raw: a noise plot off the grid"
        }
        set k 0
        foreach unit $units {
            incr k
            set th [lindex [dict get $v onoise.m.x$k.m$model.id] 0]
            set fl [lindex [dict get $v onoise.m.x$k.m$model.1overf] 0]
            set noise($k,$ivsb,$ivds,$ivgs) [list [expr {$th * $th}] [expr {$fl * $fl}]]
        }
        incr noiseCount
    }
    set expected [expr {[llength $vsbList] * [llength $vdsList] * (($nv - 1) / $noiseStep + 1)}]
    if {$noiseCount != $expected} {
        error "$folder/noise.raw: $noiseCount noise plots, expected $expected"
    }

    # operating points, one plot a VSB and VDS
    set sweepCount 0
    foreach plot [consize::spice::readRaw [file join $folder sweep.raw]] {
        set v [dict get $plot vectors]
        if {[dict get $plot points] != $nv} {
            error "$folder/sweep.raw: a sweep of [dict get $plot points] points, expected $nv"
        }
        set ivds [indexOf $vdsList [expr {abs([lindex [dict get $v v(d)] 0])}]]
        set ivsb [indexOf $vsbList [expr {abs([lindex [dict get $v v(b)] 0])}]]
        if {$ivds < 0 || $ivsb < 0} {
            error "$folder/sweep.raw: a sweep off the grid"
        }
        set k 0
        foreach unit $units {
            incr k
            foreach p {id gm gds gmbs cgg cgs cgd cdd vth vdsat cgso cgdo cgbo capbd} {
                set op($p) [dict get $v "@m.x$k.m$model\[$p\]"]
            }
            set sweep($k,$ivsb,$ivds) [array get op]
        }
        incr sweepCount
    }
    if {$sweepCount != [llength $vsbList] * [llength $vdsList]} {
        error "$folder/sweep.raw: $sweepCount sweeps, expected [expr {[llength $vsbList] * [llength $vdsList]}]"
    }

    # rows: l, wf, vsb, vds, vgs from the outside in
    set fourKT [expr {4 * $boltzmann * ($temp + 273.15)}]
    set pi 3.14159265358979
    set rows {}
    set k 0
    foreach unit $units {
        lassign $unit l wf
        incr k
        set lm [expr {$l * 1e-6}]
        set wm [expr {$wf * 1e-6}]
        for {set ivsb 0} {$ivsb < [llength $vsbList]} {incr ivsb} {
            set vsb [lindex $vsbList $ivsb]
            for {set ivds 0} {$ivds < [llength $vdsList]} {incr ivds} {
                set vds [lindex $vdsList $ivds]
                array unset op
                array set op $sweep($k,$ivsb,$ivds)

                # smooth noise ratios at the noise points
                set ratioTh {}
                set ratioFl {}
                for {set i 0} {$i < $nv} {incr i $noiseStep} {
                    set gm [lindex $op(gm) $i]
                    if {$gm <= 0} {
                        error "$folder: gm $gm at a noise point (unit $k, vgs [lindex $vgsAll $i])"
                    }
                    lassign $noise($k,$ivsb,$ivds,$i) th fl
                    lappend ratioTh [expr {$th / ($fourKT * $gm)}]
                    lappend ratioFl [expr {$fl / ($gm * $gm)}]
                }

                for {set i 0} {$i < $nv} {incr i} {
                    set vgs [lindex $vgsAll $i]
                    set id    [expr {abs([lindex $op(id) $i])}]
                    set gm    [lindex $op(gm) $i]
                    set gds   [lindex $op(gds) $i]
                    set gmb   [lindex $op(gmbs) $i]
                    # BSIM4 reports intrinsic capacitances; the overlap and drain
                    # junction terms are added, as an AC run sees them.
                    set cgso  [lindex $op(cgso) $i]
                    set cgdo  [lindex $op(cgdo) $i]
                    set cgg   [expr {[lindex $op(cgg) $i] + $cgso + $cgdo + [lindex $op(cgbo) $i]}]
                    set cgs   [expr {$cgso - [lindex $op(cgs) $i]}]
                    set cgd   [expr {$cgdo - [lindex $op(cgd) $i]}]
                    set cdd   [expr {[lindex $op(cdd) $i] + $cgdo + [lindex $op(capbd) $i]}]
                    set vth   [expr {abs([lindex $op(vth) $i])}]
                    set vdsat [expr {abs([lindex $op(vdsat) $i])}]
                    if {$id <= 0} {
                        error "$folder: no drain current at unit $k, vgs $vgs, vds $vds, vsb $vsb"
                    }
                    set gmId [expr {$gm / $id}]
                    set idW  [expr {$id / $wm}]
                    set ft   [expr {$gm / (2 * $pi * $cgg)}]

                    # noise: the ratio interpolated along VGS, times this row's gm
                    set j [expr {$i / $noiseStep}]
                    set t [expr {double($i % $noiseStep) / $noiseStep}]
                    set rTh [cubic $ratioTh $j $t]
                    set rFl [cubic $ratioFl $j $t]
                    set sth [expr {$rTh * $fourKT * $gm}]
                    set sfl [expr {$rFl * $gm * $gm}]

                    lappend rows [list $device $process $temp $lm $wm $vgs $vds $vsb \
                        $id $gm $gds $gmb $cgg $cgs $cgd $cdd $vth $vdsat $gmId $idW $ft $sth $sfl]
                }
            }
        }
    }
    file delete -force $folder
    return $rows
}

# Return the header lines of a table.
proc consize::characterise::header {device process temp} {
    variable columns
    variable noiseStep
    variable vgsStep
    set step [format %.4g [expr {$noiseStep * $vgsStep}]]
    set lines {}
    lappend lines "# generated by consize characterise: $device, process $process, $temp C;\
SI units; pfet voltages and currents are magnitudes; sth and sfl (1 Hz) simulated\
every $step V of vgs, rows between from cubic (Catmull-Rom) interpolation of the\
ratios sth/(4kT gm) and sfl/gm^2 along vgs, times the row's own gm"
    lappend lines [join $columns ,]
    return [join $lines \n]
}

# Return the CSV text of the table of device at process and temp and the
# text of its look-up cache: {csv cache}.
proc consize::characterise::texts {device process temp} {
    variable columns
    set rows [simulate $device $process $temp]
    set format "%s,%s,%s,%.6g,%.6g,%.4g,%.4g,%.4g[string repeat ,%.6g 15]"
    set csv [header $device $process $temp]\n
    set numeric [lrange $columns 3 end]
    foreach c $numeric { set col($c) {} }
    foreach row $rows {
        set line [format $format {*}$row]
        append csv $line \n
        foreach c $numeric v [lrange [split $line ,] 3 end] {
            lappend col($c) $v
        }
    }
    set name ${process}_[tempName $temp].csv
    set cache "# generated by consize characterise: look-up cache of $name\n"
    append cache [list meta [list device $device corner $process temp $temp rows [llength $rows]]] \n
    foreach c $numeric {
        append cache [list $c $col($c)] \n
    }
    list $csv $cache
}

# Write the table of device at process and temp under folder: the CSV, then
# its look-up cache, each atomically. Return the path of the CSV and the
# count of tables then in folder. Tables finishing together are written and
# counted one at a time, under a lock file.
proc consize::characterise::build {folder device process temp} {
    lassign [texts $device $process $temp] csv cache
    set path [tablePath $folder $device $process $temp]
    set since [inputTime]
    withLock [file join $folder .lock] {
        consize::spice::writeAtomic $path $csv
        consize::spice::writeAtomic [file rootname $path].cache $cache
        set count 0
        foreach table [glob -nocomplain -directory $folder */*.csv] {
            if {[file mtime $table] >= $since} { incr count }
        }
    }
    list $path $count
}

# Return the newest modification time of the inputs of every table: this
# code, the netlist writer and the kit's FET models. Tables older than it
# are stale and not counted as finished.
proc consize::characterise::inputTime {} {
    variable root
    set lib [modelLibrary]
    set files [list [file join $root lib consize characterise.tcl] \
        [file join $root lib consize spice.tcl] [file join $root lib consize netlist.tcl] \
        $lib [file join [file dirname $lib] models_fet.spice]]
    tcl::mathfunc::max {*}[lmap file $files {file mtime $file}]
}

# Run script while holding the lock file at path (created exclusively);
# give up after tries attempts 10 ms apart.
proc consize::characterise::withLock {path script {tries 3000}} {
    file mkdir [file dirname $path]
    for {set k 0} {$k < $tries} {incr k} {
        if {![catch {open $path {WRONLY CREAT EXCL}} f]} {
            close $f
            set code [catch {uplevel 1 $script} result opts]
            file delete $path
            if {$code != 0} {
                return -options [dict incr opts -level] $result
            }
            return $result
        }
        after 10
    }
    error "lock $path still held after $tries attempts"
}
