# ---------------------------------------------------------------------------
# csa.tcl    CSA predictions from the device tables
# ---------------------------------------------------------------------------

namespace eval consize::csa {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # design inputs: key -> kind
    variable designKeys {
        detector_capacitance  positive
        load_capacitance      positive
        polarity              word
        shaping_time          positive
        rise_charge_electrons positive
        charge_gain_mv_per_fc positive
        supply                positive
        supply_low            positive
        current_budget        positive
        column_pixels         positive
        baseline_level        positive
        injection_level       positive
        reference_current     positive
        reference_tolerance   number
        feedback_current      positive
        saturation_margin     number
        feedback_parasitic    number
        input_parasitic       number
        enc_limit             positive
        rise_limit            positive
        gain_min_mv_per_fc    positive
        gain_max_mv_per_fc    positive
        idd_limit             positive
        enc_margin            number
        rise_margin           number
        gain_margin           number
        idd_margin            number
        injection_capacitance positive
        input_units_max       positive
        mim_row_max           positive
        output_parasitic      number
        pair_row_max          positive
        sink_row_max          positive
        pole_ratio_min        positive
    }

    # passives runs already made, by deck text
    variable passivesMemo
    array set passivesMemo {}

    # noise integrals already made, by integrand and argument, and their
    # greatest count
    variable integrals
    array set integrals {}
    variable integralsMax 50000

    # bias ports driven from outside the cells: the reference current into
    # VBN and the feedback current out of VFB
    variable externalCurrents {VBN reference_current VFB feedback_current}

    variable electron  1.602176634e-19
    variable boltzmann 1.380649e-23
    variable euler     2.718281828459045
    variable pi        3.14159265358979

    # lookup grid limits of VDS
    variable vdsMin 0.1
    variable vdsMax 1.5

    # prediction.csv columns
    variable columns {
        corner process temp_c vdd_v gm_in_s ct_f cf_f cinj_f c_out_f c_fold_f
        tau_closed_s tau_fold_s rise_ns enc_e enc_first_order_e gain_ideal_mv_per_fc
        gain_mv_per_fc open_loop_gain idd_ua idd_max_ua headroom_min_v headroom_device
    }
}

# ---------------------------------------------------------------------------
# design inputs
# ---------------------------------------------------------------------------

# Read the design file at path; return its dict. A missing, unknown or
# garbled key is an error that names it.
proc consize::csa::readDesign {path} {
    variable designKeys
    set design [consize::sizes::readDesign $path $designKeys]
    if {[dict get $design polarity] ni {electrons holes}} {
        error "$path: key 'polarity' must be electrons or holes"
    }
    return $design
}

# ---------------------------------------------------------------------------
# currents
# ---------------------------------------------------------------------------

# Return the names of the devices of sizes with role, in file order.
proc consize::csa::withRole {sizes role} {
    set names {}
    dict for {name dev} [dict get $sizes devices] {
        if {[dict exists $dev role] && [dict get $dev role] eq $role} {
            lappend names $name
        }
    }
    return $names
}

# Return 1 when dev is a MOSFET.
proc consize::csa::isFet {dev} {
    string match *fet_01v8 [dict get $dev model]
}

# Return the table name of a MOSFET's model (nfet_01v8 or pfet_01v8).
proc consize::csa::deviceType {dev} {
    string range [dict get $dev model] [string length sky130_fd_pr__] end
}

# Return the bias currents of csa_bias: a dict net -> {diode current}, one
# entry per diode-connected device, from the external currents.
proc consize::csa::diodeCurrents {bias design iref} {
    variable externalCurrents
    set devices [dict get $bias devices]
    set diodes {}
    dict for {name dev} $devices {
        if {[isFet $dev] && [dict get $dev d] eq [dict get $dev g]} {
            dict set diodes [dict get $dev g] $name
        }
    }
    set known {}
    for {set pass 0} {$pass <= [dict size $diodes]} {incr pass} {
        dict for {net diode} $diodes {
            if {[dict exists $known $net]} continue
            set total 0.0
            set ready 1
            if {[dict exists $externalCurrents $net]} {
                set key [dict get $externalCurrents $net]
                set total [expr {$key eq "reference_current" ? $iref : [dict get $design $key]}]
            }
            dict for {name dev} $devices {
                if {$name eq $diode || ![isFet $dev] || [dict get $dev d] ne $net} continue
                set gate [dict get $dev g]
                if {![dict exists $diodes $gate]} continue
                if {![dict exists $known $gate]} { set ready 0; break }
                set total [expr {$total + [mirror $bias [dict get $diodes $gate] \
                    [lindex [dict get $known $gate] 1] $name]}]
            }
            if {$ready} {
                dict set known $net [list $diode $total]
            }
        }
    }
    if {[dict size $known] != [dict size $diodes]} {
        error "the bias currents of [dict get $bias cell] do not resolve from the external currents"
    }
    return $known
}

# Return the current of device name of cells (a sizes dict) mirrored from
# diode (of bias) carrying current; the units must be equal.
proc consize::csa::mirror {bias diode current name {cells {}}} {
    if {$cells eq ""} { set cells $bias }
    set d [dict get $bias devices $diode]
    set o [dict get $cells devices $name]
    foreach key {model wf l} {
        if {[dict get $d $key] != [dict get $o $key]} {
            error "mirror $diode -> $name: unequal units ($key [dict get $d $key] and [dict get $o $key])"
        }
    }
    expr {$current * [dict get $o m] / double([dict get $d m])}
}

# Return the drain current of every MOSFET of csa and csa_bias at reference
# current iref: a dict {csa name} -> current and {csa_bias name} -> current.
proc consize::csa::currents {csa bias design iref} {
    set diodes [diodeCurrents $bias $design $iref]
    set result {}
    dict for {name dev} [dict get $bias devices] {
        if {![isFet $dev] || [dict get $dev role] eq "filter"} continue
        set gate [dict get $dev g]
        if {![dict exists $diodes $gate]} {
            error "csa_bias device $name: gate $gate has no diode"
        }
        lassign [dict get $diodes $gate] diode current
        dict set result [list csa_bias $name] [mirror $bias $diode $current $name]
    }

    # the pixel: mirrors of the bias lines, then the folding node by KCL
    set mirrored {sink VBN load VBP}
    foreach {role net} $mirrored {
        foreach name [withRole $csa $role] {
            set dev [dict get $csa devices $name]
            if {[dict get $dev g] ne $net} {
                error "csa device $name ($role): gate [dict get $dev g], expected $net"
            }
            lassign [dict get $diodes $net] diode current
            dict set result [list csa $name] [mirror $bias $diode $current $name $csa]
        }
    }
    set load 0.0
    foreach name [withRole $csa load] { set load [expr {$load + [dict get $result [list csa $name]]}] }
    set sink 0.0
    foreach name [withRole $csa sink] { set sink [expr {$sink + [dict get $result [list csa $name]]}] }
    foreach role {cascode load_cascode} {
        set names [withRole $csa $role]
        if {[llength $names] != 1} {
            error "csa: expected one $role device, found [llength $names]"
        }
        dict set result [list csa [lindex $names 0]] $load
    }
    set inputs [withRole $csa input]
    if {[llength $inputs] != 1} {
        error "csa: expected one input device, found [llength $inputs]"
    }
    set input [expr {$sink - $load}]
    if {$input <= 0} {
        error "csa: the sinks ([format %.3g $sink] A) do not exceed the load ([format %.3g $load] A)"
    }
    dict set result [list csa [lindex $inputs 0]] $input

    # feedback: the tail mirrors VFB, the other four carry half of it
    lassign [dict get $diodes VFB] diode tail
    foreach name [withRole $csa feedback] {
        set dev [dict get $csa devices $name]
        if {[dict get $dev g] eq "VFB"} {
            dict set result [list csa $name] [mirror $bias $diode $tail $name $csa]
        } else {
            dict set result [list csa $name] [expr {$tail / 2.0}]
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# passives: resistor strings and MIM strings at a corner
# ---------------------------------------------------------------------------

# Return the resistor string from net down to VSS in sizes: the list of
# resistor names, top first (empty when net is VSS).
proc consize::csa::chain {sizes net} {
    set names {}
    while {$net ne "VSS"} {
        set next {}
        dict for {name dev} [dict get $sizes devices] {
            if {[string match *res* [dict get $dev model]] && [dict get $dev p] eq $net} {
                set next $name
                break
            }
        }
        if {$next eq ""} {
            error "[dict get $sizes cell]: net $net has no resistor string to VSS"
        }
        lappend names $next
        set net [dict get $sizes devices $next n]
        if {[llength $names] > [dict size [dict get $sizes devices]]} {
            error "[dict get $sizes cell]: the resistor string from $net does not end"
        }
    }
    return $names
}

# Return 1 when a resistor of sizes hangs from net.
proc consize::csa::hasResistorBelow {sizes net} {
    dict for {name dev} [dict get $sizes devices] {
        if {[string match *res* [dict get $dev model]] && [dict get $dev p] eq $net} {
            return 1
        }
    }
    return 0
}

# Return the capacitor string of role in sizes as {names end1 end2}.
proc consize::csa::capString {sizes role} {
    set names [withRole $sizes $role]
    if {[llength $names] == 0} {
        error "[dict get $sizes cell]: no device with role $role"
    }
    set count {}
    foreach name $names {
        foreach t {p n} {
            dict incr count [dict get $sizes devices $name $t]
        }
    }
    set ends [dict keys [dict filter $count value 1]]
    if {[llength $ends] != 2} {
        error "[dict get $sizes cell]: the $role capacitors are not one string"
    }
    list $names {*}$ends
}

# Return the device line of name in sizes with every net prefixed by tag
# (VSS and VDD to the rails).
proc consize::csa::taggedLine {sizes name tag} {
    set dev [dict get $sizes devices $name]
    foreach t {d g s b p n} {
        if {![dict exists $dev $t]} continue
        set net [dict get $dev $t]
        dict set dev $t [expr {$net eq "VSS" ? 0 : ($net eq "VDD" ? "vdd" : "${tag}_$net")}]
    }
    consize::netlist::deviceLine ${tag}_$name $dev
}

# Simulate the resistor strings under the MOSFET sources and the Cf and
# Cinj strings at corner. Return a dict: source {{cell name} volts} (the
# top of each device's resistor string at its current), resistance
# {{cell name} ohms}, cf, cinj (farads).
proc consize::csa::passives {corner csa bias currents} {
    variable pi
    set lines [list "* consize passives at [dict get $corner name]" [consize::corners::header $corner]]
    lappend lines ".option rshunt=1e15 reltol=1e-4 abstol=1e-14" "vvdd vdd 0 {vdd}"
    set strings {}
    foreach {cell sizes} [list csa $csa csa_bias $bias] {
        dict for {name dev} [dict get $sizes devices] {
            if {![isFet $dev] || ![dict exists $currents [list $cell $name]]} continue
            set net [dict get $dev s]
            if {$net in {VSS VDD} || ![hasResistorBelow $sizes $net]} continue
            set tag [string map {csa_bias b csa p} $cell]
            if {[dict exists $strings [list $tag $net]]} continue
            dict set strings [list $tag $net] [list $cell $name]
            foreach r [chain $sizes $net] {
                lappend lines [taggedLine $sizes $r $tag]
            }
            lappend lines [format "i%s_%s 0 %s_%s dc %.6g" $tag $net $tag $net \
                [dict get $currents [list $cell $name]]]
        }
    }
    set frequency 1e6
    foreach role {cf cinj} {
        lassign [capString $csa $role] names top bottom
        foreach name $names {
            lappend lines [taggedLine $csa $name $role]
        }
        lappend lines "v${role}a ${role}_$top 0 dc 0 ac 1" "v${role}b ${role}_$bottom 0 dc 0"
    }
    # one unit of each MOSFET type for the flicker exponent
    foreach {type net} {nfet_01v8 fn pfet_01v8 fp} {
        set sign [expr {$type eq "nfet_01v8" ? "" : "-"}]
        lappend lines "v${net}g ${net}g 0 dc ${sign}0.7 ac 1" "v${net}d ${net}d ${net}s dc ${sign}0.9" \
            "v${net}s ${net}s 0 dc 0" "h${net} ${net}o 0 v${net}s 1" \
            "x$net ${net}d ${net}g 0 0 sky130_fd_pr__$type W=1 L=1 nf=1"
    }
    lappend lines ".control" "op"
    dict for {key owner} $strings {
        lassign $key tag net
        lappend lines "let src_${tag}_${net}_v = v(${tag}_$net)" "print src_${tag}_${net}_v"
    }
    foreach {type net} {nfet_01v8 fn pfet_01v8 fp} {
        set vector onoise.m.x$net.msky130_fd_pr__$type.1overf
        lappend lines "noise v(${net}o) v${net}g dec 1 1 1e6 1" "setplot previous" \
            "let ef_$net = 2*log10($vector\[0\]/$vector\[length($vector)-1\])/6" "print ef_$net"
    }
    lappend lines "ac lin 1 $frequency $frequency"
    foreach role {cf cinj} {
        lappend lines "let ${role}_f = abs(imag(i(v${role}b)))/(2*pi*$frequency)" "print ${role}_f"
    }
    lappend lines ".endc" ".end"
    variable passivesMemo
    set deck [join $lines \n]\n
    if {[info exists passivesMemo($deck)]} {
        return $passivesMemo($deck)
    }
    set run [consize::spice::run passives_[dict get $corner name] $deck]
    set values [dict get $run values]
    set result [dict create cf [dict get $values cf_f] cinj [dict get $values cinj_f] \
        exponent [dict create nfet_01v8 [dict get $values ef_fn] pfet_01v8 [dict get $values ef_fp]]]
    dict for {key owner} $strings {
        lassign $key tag net
        set v [dict get $values [string tolower src_${tag}_${net}_v]]
        dict set result source $owner $v
        dict set result resistance $owner [expr {$v / [dict get $currents $owner]}]
    }
    file delete -force [dict get $run folder]
    set passivesMemo($deck) $result
    return $result
}

# ---------------------------------------------------------------------------
# operating point from the tables
# ---------------------------------------------------------------------------

# Return the table of a device type at corner.
proc consize::csa::table {tables type corner} {
    set name [dict get $corner process]_[string map {- m} [dict get $corner temp]]
    consize::lookup::load $tables $type $name
}

# Return the point of device dev (m units) carrying current at vds and vsb
# (magnitudes), every extensive column scaled by m. A vds below the grid is
# a headroom failure, reported as such.
proc consize::csa::look {tables corner name dev current vds vsb} {
    variable vdsMin
    variable vdsMax
    set m [dict get $dev m]
    if {$vds < $vdsMin} {
        error "[dict get $corner name]: $name has VDS [format %.3f $vds] V, below the\
[format %.1f $vdsMin] V of the tables: it is out of saturation"
    }
    set vds [expr {min($vds, $vdsMax)}]
    set vsb [expr {max($vsb, 0.0)}]
    set t [table $tables [deviceType $dev] $corner]
    set query [dict create l [dict get $dev l] wf [dict get $dev wf] vds $vds vsb $vsb \
        id_w [expr {$current / ($m * [dict get $dev wf])}]]
    if {[catch {consize::lookup::point $t $query} p]} {
        error "[dict get $corner name]: $name: $p"
    }
    foreach c {id gm gds gmb cgg cgs cgd cdd sth sfl} {
        dict set p $c [expr {$m * [dict get $p $c]}]
    }
    dict set p vds $vds
    return $p
}

# Return the point of a diode-connected device (VDS = VGS).
proc consize::csa::lookDiode {tables corner name dev current vsb} {
    set vgs 0.6
    for {set k 0} {$k < 6} {incr k} {
        set p [look $tables $corner $name $dev $current $vgs $vsb]
        set vgs [dict get $p vgs]
    }
    return $p
}

# Return the operating point of the pixel at corner: a dict with nodes
# (name -> V), points ({cell name} -> table point) and headroom
# ({cell name} -> VDS - VDSAT).
proc consize::csa::operatingPoint {tables corner csa bias design currents passives} {
    variable vdsMin
    set vdd [dict get $corner vdd]
    set out [dict get $design baseline_level]
    set cd [dict get $csa devices]
    set bd [dict get $bias devices]
    set src [dict get $passives source]

    set device {}
    foreach role {input cascode load_cascode} {
        dict set device $role [lindex [withRole $csa $role] 0]
    }
    set sinks [withRole $csa sink]
    set loads [withRole $csa load]

    # bias diodes
    set diodes {}
    dict for {name dev} $bd {
        if {![isFet $dev] || [dict get $dev d] ne [dict get $dev g]} continue
        set cur [dict get $currents [list csa_bias $name]]
        if {[dict get $dev model] eq "sky130_fd_pr__nfet_01v8"} {
            set s [expr {[dict exists $src [list csa_bias $name]] ? [dict get $src [list csa_bias $name]] : 0.0}]
            set p [lookDiode $tables $corner $name $dev $cur $s]
            dict set nodes [dict get $dev g] [expr {$s + [dict get $p vgs]}]
        } else {
            set p [lookDiode $tables $corner $name $dev $cur 0.0]
            dict set nodes [dict get $dev g] [expr {$vdd - [dict get $p vgs]}]
        }
        dict set points [list csa_bias $name] $p
    }
    dict set nodes OUT $out

    # folding node under the cascode
    # The fold node solves fold + VGS(fold) = VCN, by bisection: VGS rises
    # with the fold node (body effect, and VDS falling towards triode).
    set casc [dict get $device cascode]
    set vcn [dict get $nodes [dict get $cd $casc g]]
    set castCurrent [dict get $currents [list csa $casc]]
    set lo 0.0
    set hi [expr {$out - $vdsMin}]
    set p [look $tables $corner $casc [dict get $cd $casc] $castCurrent $vdsMin $hi]
    if {$hi + [dict get $p vgs] < $vcn} {
        error [format "%s: %s cannot keep VDS above %.1f V: VCN %.3f V needs the fold node above %.3f V" \
            [dict get $corner name] $casc $vdsMin $vcn $hi]
    }
    for {set k 0} {$k < 24} {incr k} {
        set fold [expr {($lo + $hi) / 2}]
        set p [look $tables $corner $casc [dict get $cd $casc] $castCurrent [expr {$out - $fold}] $fold]
        if {$fold + [dict get $p vgs] < $vcn} { set lo $fold } else { set hi $fold }
    }
    set fold [expr {($lo + $hi) / 2}]
    set p [look $tables $corner $casc [dict get $cd $casc] $castCurrent [expr {$out - $fold}] $fold]
    dict set points [list csa $casc] $p
    dict set nodes [dict get $cd $casc s] $fold

    # input device
    set in [dict get $device input]
    set p [look $tables $corner $in [dict get $cd $in] [dict get $currents [list csa $in]] \
        [expr {$vdd - $fold}] 0.0]
    dict set points [list csa $in] $p
    dict set nodes IN [expr {$vdd - [dict get $p vgs]}]

    # sinks over their resistor strings
    foreach name $sinks {
        set s [dict get $src [list csa $name]]
        set p [look $tables $corner $name [dict get $cd $name] [dict get $currents [list csa $name]] \
            [expr {$fold - $s}] $s]
        dict set points [list csa $name] $p
        dict set nodes [dict get $cd $name s] $s
    }

    # load and its cascode
    # The load cascode's source solves top - VSG(top) = VCP, by bisection.
    set lc [dict get $device load_cascode]
    set vcp [dict get $nodes [dict get $cd $lc g]]
    set loadCurrent [dict get $currents [list csa $lc]]
    set lo [expr {$out + $vdsMin}]
    set hi $vdd
    set p [look $tables $corner $lc [dict get $cd $lc] $loadCurrent $vdsMin [expr {$vdd - $lo}]]
    if {$lo - [dict get $p vgs] > $vcp} {
        error [format "%s: %s cannot keep VSD above %.1f V: VCP %.3f V is too low" \
            [dict get $corner name] $lc $vdsMin $vcp]
    }
    for {set k 0} {$k < 24} {incr k} {
        set top [expr {($lo + $hi) / 2}]
        set p [look $tables $corner $lc [dict get $cd $lc] $loadCurrent [expr {$top - $out}] \
            [expr {$vdd - $top}]]
        if {$top - [dict get $p vgs] < $vcp} { set lo $top } else { set hi $top }
    }
    set top [expr {($lo + $hi) / 2}]
    set p [look $tables $corner $lc [dict get $cd $lc] $loadCurrent [expr {$top - $out}] [expr {$vdd - $top}]]
    dict set points [list csa $lc] $p
    dict set nodes [dict get $cd $lc s] $top
    foreach name $loads {
        set p [look $tables $corner $name [dict get $cd $name] [dict get $currents [list csa $name]] \
            [expr {$vdd - $top}] 0.0]
        dict set points [list csa $name] $p
    }

    # feedback: the pair sits at VBL and IN, the mirror diode at its own VGS
    set vin [dict get $nodes IN]
    set vbl $out
    foreach name [withRole $csa feedback] {
        set dev [dict get $cd $name]
        if {[dict get $dev d] eq [dict get $dev g]} { set diodeName $name }
        if {[dict get $dev g] eq "VBL"} { set pairName $name }
        if {[dict get $dev g] eq "VFB"} { set tailName $name }
    }
    set pa [look $tables $corner $pairName [dict get $cd $pairName] \
        [dict get $currents [list csa $pairName]] 0.3 0.0]
    set tailNode [expr {$vbl + [dict get $pa vgs]}]
    set fdp [lookDiode $tables $corner $diodeName [dict get $cd $diodeName] \
        [dict get $currents [list csa $diodeName]] 0.0]
    set fdNode [dict get $fdp vgs]
    foreach name [withRole $csa feedback] {
        set dev [dict get $cd $name]
        set cur [dict get $currents [list csa $name]]
        if {$name eq $diodeName} {
            set p $fdp
        } elseif {[dict get $dev g] eq "VFB"} {
            set p [look $tables $corner $name $dev $cur [expr {$vdd - $tailNode}] 0.0]
        } elseif {[dict get $dev model] eq "sky130_fd_pr__pfet_01v8"} {
            set drain [expr {[dict get $dev d] eq "IN" ? $vin : $fdNode}]
            set p [look $tables $corner $name $dev $cur [expr {$tailNode - $drain}] \
                [expr {$vdd - $tailNode}]]
        } else {
            set drain [expr {[dict get $dev d] eq "IN" ? $vin : $fdNode}]
            set p [look $tables $corner $name $dev $cur $drain 0.0]
        }
        dict set points [list csa $name] $p
    }
    dict set nodes [dict get $cd $tailName d] $tailNode
    dict set nodes [dict get $cd $diodeName d] $fdNode

    # headroom of every pixel device in its signal path
    set headroom {}
    dict for {key p} $points {
        lassign $key cell name
        if {$cell ne "csa"} continue
        dict set headroom $key [expr {[dict get $p vds] - [dict get $p vdsat]}]
    }
    dict create nodes $nodes points $points headroom $headroom
}

# Return the value of key in the table point of csa device name.
proc consize::csa::at {points name key} {
    dict get $points [list csa $name] $key
}

# Return the flicker exponent of csa device name's type.
proc consize::csa::exponentOf {ef csa name} {
    dict get $ef [deviceType [dict get $csa devices $name]]
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

# Return the 10-90% rise time of the step response of two real poles with
# time constants tau1 and tau2 (tau2 may be 0).
proc consize::csa::riseTwoPole {tau1 tau2} {
    if {$tau1 <= 0 || $tau2 < 0} {
        error "time constants must be positive ($tau1, $tau2)"
    }
    set t10 [crossing $tau1 $tau2 0.1]
    set t90 [crossing $tau1 $tau2 0.9]
    expr {$t90 - $t10}
}

# Return the unit step response of two buffered real poles at time t. Time
# constants closer than fraction of the greater take the equal-tau form at
# their mean, which joins the general form to second order in their
# difference.
proc consize::csa::stepResponse {tau1 tau2 t {fraction 1e-9}} {
    if {$tau1 <= 0 || $tau2 < 0} {
        error "time constants must be positive ($tau1, $tau2)"
    }
    if {$t < 0} {
        return 0.0
    }
    if {$tau2 == 0} {
        return [expr {1 - exp(-$t / $tau1)}]
    }
    if {abs($tau1 - $tau2) < $fraction * max($tau1, $tau2)} {
        set tau [expr {($tau1 + $tau2) / 2.0}]
        return [expr {1 - (1 + $t / $tau) * exp(-$t / $tau)}]
    }
    expr {1 - ($tau1 * exp(-$t / $tau1) - $tau2 * exp(-$t / $tau2)) / ($tau1 - $tau2)}
}

# Return the time at which the step response reaches level, by bisection.
proc consize::csa::crossing {tau1 tau2 level} {
    set lo 0.0
    set hi [expr {50 * ($tau1 + $tau2)}]
    for {set k 0} {$k < 200} {incr k} {
        set mid [expr {($lo + $hi) / 2}]
        if {[stepResponse $tau1 $tau2 $mid] < $level} { set lo $mid } else { set hi $mid }
    }
    expr {($lo + $hi) / 2}
}

# Return the ENC (electrons) of white series noise density sv (V^2/Hz)
# under CR-RC shaping of time constant tau, total input capacitance ct.
proc consize::csa::encSeriesWhite {sv ct tau} {
    variable electron
    variable euler
    expr {sqrt($euler * $euler * $ct * $ct * $sv / (8 * $tau)) / $electron}
}

# Return the ENC of flicker series noise of density kv/f^ef (kv in V^2/Hz
# at 1 Hz) under CR-RC shaping of time constant tau. For ef = 1 the
# integral is kv/2.
proc consize::csa::encSeriesFlicker {kv ct ef tau} {
    variable electron
    variable euler
    variable pi
    set integral [integrateLog [list apply {{x ef} {expr {pow($x, 2 - $ef) / pow(1 + $x * $x, 2)}}}] $ef]
    set weighted [expr {$kv * pow(2 * $pi * $tau, $ef - 1) * $integral}]
    expr {sqrt($euler * $euler * $ct * $ct * $weighted) / $electron}
}

# Return the integral of f(x, arg) over x from 1e-9 to 1e5, trapezoids on
# a logarithmic grid of 2000 points (remembered by f and arg).
proc consize::csa::integrateLog {f arg} {
    variable integrals
    variable integralsMax
    set key [list $f $arg]
    if {[info exists integrals($key)]} {
        return $integrals($key)
    }
    set total 0.0
    set n 2000
    set lo [expr {log(1e-9)}]
    set step [expr {(log(1e5) - $lo) / $n}]
    set previous {}
    for {set k 0} {$k <= $n} {incr k} {
        set x [expr {exp($lo + $k * $step)}]
        set g [expr {[{*}$f $x $arg] * $x}]
        if {$previous ne ""} {
            set total [expr {$total + 0.5 * ($g + $previous) * $step}]
        }
        set previous $g
    }
    if {[array size integrals] >= $integralsMax} {
        array unset integrals
    }
    set integrals($key) $total
}

# Return the ENC of white parallel noise density si (A^2/Hz) reaching the
# input through transfer, a command that returns |T|^2 at angular frequency
# w (rad/s).
proc consize::csa::encParallelThrough {si tau transfer} {
    variable electron
    variable euler
    variable pi
    set integral [integrateLog [list apply {{x pair} {
        lassign $pair transfer tau
        expr {[{*}$transfer [expr {$x / $tau}]] / pow(1 + $x * $x, 2)}
    }}] [list $transfer $tau]]
    set weighted [expr {$si * $tau / (2 * $pi) * $integral}]
    expr {sqrt($euler * $euler * $weighted) / $electron}
}

# Return |T|^2 at angular frequency w of a noise current of the feedback
# stage reaching IN: which is pair (the input side of the pair), other (the
# other side), tail, diode or sink (the mirror output). gm is each pair
# device's transconductance, ct the tail node's capacitance, gmd and cd the
# mirror diode's transconductance and its node's capacitance.
proc consize::csa::feedbackTransfer {which gm ct gmd cd w} {
    # A = gm / (2 gm + j w ct), H = gmd / (gmd + j w cd)
    set den [expr {4 * $gm * $gm + $w * $w * $ct * $ct}]
    set aRe [expr {2 * $gm * $gm / $den}]
    set aIm [expr {-$gm * $w * $ct / $den}]
    set den [expr {$gmd * $gmd + $w * $w * $cd * $cd}]
    set hRe [expr {$gmd * $gmd / $den}]
    set hIm [expr {-$gmd * $w * $cd / $den}]
    # H A and H (1 - A)
    set haRe [expr {$hRe * $aRe - $hIm * $aIm}]
    set haIm [expr {$hRe * $aIm + $hIm * $aRe}]
    switch -- $which {
        pair  { set re [expr {1 - $aRe + $haRe}]; set im [expr {-$aIm + $haIm}] }
        other { set re [expr {$aRe + $hRe - $haRe}]; set im [expr {$aIm + $hIm - $haIm}] }
        tail  { set re [expr {$aRe - $haRe}]; set im [expr {$aIm - $haIm}] }
        diode { set re $hRe; set im $hIm }
        sink  { set re 1.0; set im 0.0 }
        default { error "unknown feedback device kind '$which'" }
    }
    expr {$re * $re + $im * $im}
}

# Return the ENC of white parallel noise density si (A^2/Hz).
proc consize::csa::encParallelWhite {si tau} {
    variable electron
    variable euler
    expr {sqrt($euler * $euler * $si * $tau / 8) / $electron}
}

# Predict every figure of the pixel at corner. Return a dict: the columns
# of prediction.csv, and devices (name -> {thermal flicker total} in e-).
proc consize::csa::predict {tables corner csa bias design} {
    variable boltzmann
    variable pi
    variable electron
    set iref [dict get $design reference_current]
    set currents [currents $csa $bias $design $iref]
    set passives [passives $corner $csa $bias $currents]
    set op [operatingPoint $tables $corner $csa $bias $design $currents $passives]
    set points [dict get $op points]
    set cd [dict get $csa devices]
    set in [lindex [withRole $csa input] 0]
    set casc [lindex [withRole $csa cascode] 0]
    set lc [lindex [withRole $csa load_cascode] 0]
    set kT [expr {$boltzmann * ([dict get $corner temp] + 273.15)}]
    set tau [dict get $design shaping_time]
    set ef [dict get $passives exponent]

    # headroom
    set margin [dict get $design saturation_margin]
    set worstName {}
    set worst {}
    dict for {key h} [dict get $op headroom] {
        if {$worst eq "" || $h < $worst} { set worst $h; set worstName [lindex $key 1] }
    }
    if {$worst < $margin} {
        error [format "%s: %s leaves saturation: VDS - VDSAT = %.3f V, below the %.3f V margin" \
            [dict get $corner name] $worstName $worst $margin]
    }

    # capacitances
    set cf [expr {[dict get $passives cf] + [dict get $design feedback_parasitic]}]
    set cinj [dict get $passives cinj]
    set gm1 [at $points $in gm]
    set cIn [expr {[dict get $design detector_capacitance] + [at $points $in cgg] + $cinj}]
    foreach name [withRole $csa feedback] {
        if {[dict get $cd $name d] eq "IN"} {
            set cIn [expr {$cIn + [at $points $name cdd]}]
        }
    }
    set cIn [expr {$cIn + [dict get $design input_parasitic]}]
    set ct [expr {$cIn + $cf}]
    set cOut [expr {[dict get $design load_capacitance] + [dict get $design output_parasitic] \
        + [at $points $casc cdd] + [at $points $lc cdd] + $cf}]
    foreach name [withRole $csa feedback] {
        if {[dict get $cd $name g] eq "OUT"} {
            set cOut [expr {$cOut + [at $points $name cgg]}]
        }
    }
    set cFold [expr {[at $points $in cdd] + [at $points $casc cgs] + [at $points $casc cdd]}]
    foreach name [withRole $csa sink] {
        set cFold [expr {$cFold + [at $points $name cdd]}]
    }

    # rise: closed loop and fold pole
    set tauClosed [expr {$ct * $cOut / ($gm1 * $cf)}]
    set tauFold [expr {$cFold / ([at $points $casc gm] + [at $points $casc gmb])}]
    set rise [riseTwoPole $tauClosed $tauFold]

    # output resistance and open-loop gain
    set gFold [at $points $in gds]
    foreach name [withRole $csa sink] {
        set r [dict get $passives resistance [list csa $name]]
        set gmS [expr {[at $points $name gm] + [at $points $name gmb]}]
        set gFold [expr {$gFold + [at $points $name gds] / (1 + $gmS * $r)}]
    }
    set rFold [expr {1 / $gFold}]
    set gmC [expr {[at $points $casc gm] + [at $points $casc gmb]}]
    set roC [expr {1 / [at $points $casc gds]}]
    set rDown [expr {$roC + $rFold + $gmC * $roC * $rFold}]
    set rLoad 0.0
    foreach name [withRole $csa load] { set rLoad [expr {$rLoad + [at $points $name gds]}] }
    set rLoad [expr {1 / $rLoad}]
    set gmL [expr {[at $points $lc gm] + [at $points $lc gmb]}]
    set roL [expr {1 / [at $points $lc gds]}]
    set rUp [expr {$roL + $rLoad + $gmL * $roL * $rLoad}]
    set rOut [expr {$rDown * $rUp / ($rDown + $rUp)}]
    set a0 [expr {$gm1 * $rOut}]
    set gain [expr {1e-12 / ($cf + $ct / $a0)}]

    # noise: currents into the folding node and OUT, referred by gm1
    set devices {}
    set th [expr {[at $points $in sth] / ($gm1 * $gm1)}]
    set fl [expr {[at $points $in sfl] / ($gm1 * $gm1)}]
    dict set devices csa.$in [list [encSeriesWhite $th $ct $tau] \
        [encSeriesFlicker $fl $ct [exponentOf $ef $csa $in] $tau]]
    foreach name [withRole $csa sink] {
        set r [dict get $passives resistance [list csa $name]]
        set gmS [expr {[at $points $name gm] + [at $points $name gmb]}]
        set d [expr {1 / (1 + $gmS * $r)}]
        set th [expr {[at $points $name sth] * $d * $d / ($gm1 * $gm1)}]
        set fl [expr {[at $points $name sfl] * $d * $d / ($gm1 * $gm1)}]
        dict set devices csa.$name [list [encSeriesWhite $th $ct $tau] \
            [encSeriesFlicker $fl $ct [exponentOf $ef $csa $name] $tau]]
        set rn [expr {4 * $kT / $r * (1 - $d) * (1 - $d) / ($gm1 * $gm1)}]
        set rName [lindex [chain $csa [dict get $cd $name s]] 0]
        dict set devices csa.$rName [list [encSeriesWhite $rn $ct $tau] 0.0]
    }
    foreach name [withRole $csa load] {
        set th [expr {[at $points $name sth] / ($gm1 * $gm1)}]
        set fl [expr {[at $points $name sfl] / ($gm1 * $gm1)}]
        dict set devices csa.$name [list [encSeriesWhite $th $ct $tau] \
            [encSeriesFlicker $fl $ct [exponentOf $ef $csa $name] $tau]]
    }
    foreach {name source} [list $casc $rFold $lc $rLoad] {
        set gmX [expr {[at $points $name gm] + [at $points $name gmb]}]
        set d [expr {1 / (1 + $gmX * $source)}]
        set th [expr {[at $points $name sth] * $d * $d / ($gm1 * $gm1)}]
        set fl [expr {[at $points $name sfl] * $d * $d / ($gm1 * $gm1)}]
        dict set devices csa.$name [list [encSeriesWhite $th $ct $tau] \
            [encSeriesFlicker $fl $ct [exponentOf $ef $csa $name] $tau]]
    }

    # feedback: each device's noise current reaches IN through the tail node
    # and the mirror node poles
    set kinds {}
    foreach name [withRole $csa feedback] {
        set dev [dict get $cd $name]
        if {[dict get $dev g] eq "VFB"} {
            dict set kinds $name tail
            set tailName $name
        } elseif {[dict get $dev d] eq [dict get $dev g]} {
            dict set kinds $name diode
            set diodeName $name
        } elseif {[dict get $dev d] eq "IN" && [dict get $dev model] eq "sky130_fd_pr__pfet_01v8"} {
            dict set kinds $name pair
            set pairName $name
        } elseif {[dict get $dev d] eq "IN"} {
            dict set kinds $name sink
            set sinkName $name
        } else {
            dict set kinds $name other
            set otherName $name
        }
    }
    set gmPair [at $points $pairName gm]
    set cTail [expr {[at $points $tailName cdd] + [at $points $pairName cgs] \
        + [at $points $otherName cgs]}]
    set gmDiode [at $points $diodeName gm]
    set cMirror [expr {[at $points $diodeName cgg] + [at $points $sinkName cgg] \
        + [at $points $diodeName cdd] + [at $points $otherName cdd]}]
    dict for {name kind} $kinds {
        set transfer [list consize::csa::feedbackTransfer $kind $gmPair $cTail $gmDiode $cMirror]
        dict set devices csa.$name [list [encParallelThrough [at $points $name sth] $tau $transfer] 0.0]
    }
    set total 0.0
    set result {}
    dict for {name parts} $devices {
        lassign $parts t f
        set e [expr {sqrt($t * $t + $f * $f)}]
        dict set result $name [list $t $f $e]
        set total [expr {$total + $e * $e}]
    }
    set enc [expr {sqrt($total)}]
    set first [encSeriesWhite [expr {4 * $kT * 2.0 / 3.0 / $gm1}] [expr {[dict get $design detector_capacitance]}] $tau]

    # supply: the pixel and its share of the column bias
    set idd [supply $csa $bias $design $iref]
    set iddMax [supply $csa $bias $design [expr {$iref * (1 + [dict get $design reference_tolerance])}]]

    dict create corner [dict get $corner name] process [dict get $corner process] \
        temp_c [dict get $corner temp] vdd_v [dict get $corner vdd] gm_in_s $gm1 \
        ct_f $ct cf_f $cf cinj_f $cinj c_out_f $cOut c_fold_f $cFold \
        tau_closed_s $tauClosed tau_fold_s $tauFold pole_ratio [expr {$tauClosed / $tauFold}] \
        rise_ns [expr {$rise * 1e9}] \
        enc_e $enc enc_first_order_e $first gain_mv_per_fc $gain \
        gain_ideal_mv_per_fc [expr {1e-12 / $cf}] open_loop_gain $a0 points $points \
        idd_ua [expr {$idd * 1e6}] idd_max_ua [expr {$iddMax * 1e6}] \
        headroom_min_v $worst headroom_device $worstName devices $result \
        nodes [dict get $op nodes]
}

# Return the supply current of one pixel and its share of the column bias.
proc consize::csa::supply {csa bias design iref} {
    set currents [currents $csa $bias $design $iref]
    set pixel 0.0
    set column $iref
    dict for {key current} $currents {
        lassign $key cell name
        set sizes [expr {$cell eq "csa" ? $csa : $bias}]
        if {[dict get $sizes devices $name s] ne "VDD"} continue
        if {$cell eq "csa"} {
            set pixel [expr {$pixel + $current}]
        } else {
            set column [expr {$column + $current}]
        }
    }
    expr {$pixel + $column / [dict get $design column_pixels]}
}

# Return the worst of rows (dicts) in column: {corner value}, the greatest
# for sense max, the least for sense min; the first of equal values is kept.
proc consize::csa::worst {rows column sense} {
    if {$sense ni {max min}} {
        error "sense '$sense' is not max or min"
    }
    if {[llength $rows] == 0} {
        error "no rows"
    }
    set best {}
    foreach row $rows {
        set v [dict get $row $column]
        if {$best eq "" || ($sense eq "max" && $v > [lindex $best 1])
                || ($sense eq "min" && $v < [lindex $best 1])} {
            set best [list [dict get $row corner] $v]
        }
    }
    return $best
}

# Write the prediction rows to path as CSV with a header line.
proc consize::csa::writeCsv {path rows} {
    variable columns
    consize::spice::writeCsv $path \
        "generated by consize predict: one row per corner, SI units unless the name says otherwise" \
        $columns $rows
}

# ---------------------------------------------------------------------------
# comparison with the benches
# ---------------------------------------------------------------------------

# Return the gm of the input device in the schematic op bench at corner,
# at the nominal reference current (a direct .op of the whole pixel).
proc consize::csa::benchGm {corner csa} {
    variable root
    set input [lindex [withRole $csa input] 0]
    set f [open [file join $root benches csa op.sp] r]
    set bench [read $f]
    close $f
    set vector "@m.xcsa.x$input.msky130_fd_pr__[deviceType [dict get $csa devices $input]]\[gm\]"
    set map [list "foreach k 0.95 1.0 1.05" "foreach k 1.0" \
        "save vddp#branch vddb#branch OUT IN VBL" "save vddp#branch vddb#branch OUT IN VBL $vector" \
        "    print baseline_v vin_v" "    print baseline_v vin_v\n    let gm_in_s = $vector\n    print gm_in_s"]
    foreach {from to} $map {
        if {[string first $from $bench] < 0} {
            error "benches/csa/op.sp no longer holds the line '$from'"
        }
    }
    set body [join [lrange [split [string map $map $bench] \n] 1 end] \n]
    set deck "* consize predict: op bench at [dict get $corner name]\n[consize::corners::header $corner]\n"
    append deck ".option rshunt=1e15 reltol=1e-4 abstol=1e-14\n"
    append deck ".include [file join $root cells csa csa.spice]\n.include [file join $root cells csa_bias csa_bias.spice]\n"
    append deck $body
    set run [consize::spice::run opgm_[dict get $corner name] $deck]
    if {![dict exists $run values gm_in_s]} {
        error "op bench at [dict get $corner name]: no operating point (run [dict get $run folder])"
    }
    file delete -force [dict get $run folder]
    dict get $run values gm_in_s
}

# Read the figures of a sign-off run (spec/values.csv). Return a dict
# {row corner} -> list of values, for rows other than samples.
proc consize::csa::readValues {path} {
    package require csv
    if {![file isfile $path]} {
        error "$path: no such file (run signoff run signoff/csa.toml first)"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header is not row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields]} {
            error "$path: line $number does not parse as CSV: $fields"
        }
        if {[llength $fields] != 5} {
            error "$path: line $number: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path: line $number: value '$value' is not a number"
        }
        dict lappend values [list $row $where] $value
    }
    return $values
}

# Return the mean of a list of numbers.
proc consize::csa::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Return the relative error of predicted against measured, in percent.
proc consize::csa::errorPct {predicted measured} {
    expr {100.0 * ($predicted - $measured) / $measured}
}

# Return the verdict of one acceptance row: met when |error| at tt is at
# most limit percent.
proc consize::csa::verdict {errorAtTt limit} {
    expr {abs($errorAtTt) <= $limit ? "met" : "missed"}
}

# Return the text of doc/prediction.md and the verdicts of the three
# acceptance rows: {text verdicts}. rows are the predictions, bench a dict
# corner -> {gm rise enc gain idd} (measured), breakdown the bench's ENC
# per device at tt (consize::breakdown::run), source the names of the
# inputs and the commit, for the first line.
proc consize::csa::report {rows bench breakdown source limit goal} {
    set lines {}
    lappend lines "Generated by consize predict --compare from $source; do not edit."
    lappend lines "" "# CSA prediction against the benches" ""
    lappend lines "## 1. Figures at every corner" ""
    lappend lines "The prediction (\`consize predict\`, device tables and the design inputs) is set\
against the benches below. gm is compared with a direct \`.op\` of the whole pixel on the schematic\
(the input device's gm in the op bench at the nominal reference current). Rise time, ENC, gain and\
supply current are compared with the last \`signoff run signoff/csa.toml\` on the extracted netlist,\
as the mean of the values at each corner (three reference currents, and two charges for the gain).\
An error is (predicted - measured) / measured."
    lappend lines "" "| corner | gm pred (uS) | gm bench (uS) | error | rise pred (ns) | rise bench (ns) | error | ENC pred (e-) | ENC bench (e-) | error | gain pred (mV/fC) | gain bench | error | idd pred (uA) | idd bench | error |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set errors {}
    foreach row $rows {
        set corner [dict get $row corner]
        set b [dict get $bench $corner]
        set line "| $corner"
        foreach {figure key scale} {gm gm_in_s 1e6 rise rise_ns 1 enc enc_e 1 gain gain_mv_per_fc 1 idd idd_ua 1} {
            set p [expr {[dict get $row $key] * $scale}]
            set m [expr {[dict get $b $figure] * $scale}]
            set e [errorPct $p $m]
            dict set errors $corner $figure $e
            append line [format " | %.4g | %.4g | %+.1f%%" $p $m $e]
        }
        lappend lines "$line |"
    }

    # verdicts at tt, distance from the goal everywhere
    set verdicts {}
    foreach figure {gm rise enc} {
        dict set verdicts $figure [verdict [dict get $errors tt $figure] $limit]
    }
    lappend lines "" "## 2. Acceptance" ""
    lappend lines "A row is met when its error at tt is within $limit%. The goal is $goal% at every\
corner. The table gives the error at tt, the largest error over the corners with its corner, and the\
count of corners beyond the goal."
    lappend lines "" "| row | error at tt | verdict | largest error | corners beyond $goal% |" "|---|---|---|---|---|"
    foreach {figure row} {gm consize:size:gm rise consize:size:rise enc consize:size:enc} {
        set worst {}
        set beyond 0
        dict for {corner e} $errors {
            set v [dict get $e $figure]
            if {$worst eq "" || abs($v) > abs([lindex $worst 1])} { set worst [list $corner $v] }
            if {abs($v) > $goal} { incr beyond }
        }
        lappend lines [format "| %s | %+.1f%% | %s | %+.1f%% (%s) | %d of %d |" $row \
            [dict get $errors tt $figure] [dict get $verdicts $figure] [lindex $worst 1] \
            [lindex $worst 0] $beyond [dict size $errors]]
    }

    # ENC per device at tt
    set tt {}
    foreach row $rows {
        if {[dict get $row corner] eq "tt"} { set tt $row }
    }
    lappend lines "" "## 3. ENC of each device at tt" ""
    lappend lines "The predicted contributions are set beside those of the noise bench on the\
schematic at tt (\`consize::breakdown::run tt\`, nominal reference current), in e- rms. The bench\
total is [format %.1f [dict get $breakdown enc_e]] e-; the prediction's is\
[format %.1f [dict get $tt enc_e]] e-. The body of each sink resistor appears in the bench as the\
stand-in rnb3 or rnb4 beside the kit element csa.r3 or csa.r4; both are added in quadrature here.\
The first-order form, 4kT (2/3) / gm of the input device with Cd alone, gives\
[format %.1f [dict get $tt enc_first_order_e]] e-."
    lappend lines "" "| device | thermal pred | thermal bench | flicker pred | flicker bench | total pred | total bench |" "|---|---|---|---|---|---|---|"
    set measured {}
    foreach d [dict get $breakdown devices] {
        dict set measured [dict get $d name] [list [dict get $d thermal_e] [dict get $d flicker_e] [dict get $d total_e]]
    }
    foreach r {3 4} {
        if {[dict exists $measured rnb$r] && [dict exists $measured csa.r$r]} {
            set q {}
            foreach a [dict get $measured rnb$r] b [dict get $measured csa.r$r] {
                lappend q [expr {sqrt($a * $a + $b * $b)}]
            }
            dict set measured csa.r$r $q
        }
    }
    dict for {name parts} [dict get $tt devices] {
        lassign $parts t f e
        if {[dict exists $measured $name]} {
            lassign [dict get $measured $name] mt mf me
        } else {
            lassign {nan nan nan} mt mf me
        }
        lappend lines [format "| %s | %.1f | %s | %.1f | %s | %.1f | %s |" $name $t \
            [fmt $mt] $f [fmt $mf] $e [fmt $me]]
    }
    lappend lines "" "## 4. What the model leaves out" ""
    lappend lines "The model takes every device from the tables at its own operating point, and\
the resistor strings, the MIM strings and the flicker exponents from one small ngspice run at each\
corner. The wiring at IN and OUT's wiring to the supplies come from the design inputs (their\
extracted values). It leaves out: OUT's coupling to the folding node and the wiring capacitance\
at the folding node (on an earlier cell, with all of OUT's extracted 18 fF and the fold's 35 fF\
added, the two-pole form overstated the rise time at tt by 28%);\
the noise of the bias lines, of VBL's source resistance and of the clamp diodes (together below\
4 e- in the bench at tt); the flicker noise of the feedback stage; the loop of the feedback stage\
below its own bandwidth; and the closed loop beyond two real poles (the closed-loop time constant\
and the fold pole), so that a slower fold pole shows as an error in rise time."
    list [join $lines \n]\n $verdicts
}

# Return a number formatted for the report, or a dash for none.
proc consize::csa::fmt {value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} { return - }
    format %.1f $value
}
