# ---------------------------------------------------------------------------
# shaper.tcl    CR-RC shaper: closed forms of the prediction
# ---------------------------------------------------------------------------

namespace eval consize::shaper {
    variable euler 2.718281828459045
}

# Fail unless both time constants are positive.
proc consize::shaper::checkTaus {tau1 tau2} {
    if {![string is double -strict $tau1] || ![string is double -strict $tau2] ||
            $tau1 <= 0 || $tau2 <= 0} {
        error "time constants must be positive ($tau1, $tau2)"
    }
}

# Return the unit CR-RC step response at time t: the CR stage of time
# constant tau1 and the RC stage of tau2 after a unit input step, that is
# tau1 / (tau1 - tau2) (e^(-t/tau1) - e^(-t/tau2)). Within fraction of each
# other it takes (tau1 / tau) (t / tau) e^(-t/tau) at their mean tau, which
# joins the general form to second order in their difference and is
# (t/tau) e^(-t/tau) when they are equal.
proc consize::shaper::response {tau1 tau2 t {fraction 1e-6}} {
    checkTaus $tau1 $tau2
    if {$t <= 0} {
        return 0.0
    }
    if {abs($tau1 - $tau2) < $fraction * max($tau1, $tau2)} {
        set tau [expr {($tau1 + $tau2) / 2.0}]
        return [expr {$tau1 / $tau * $t / $tau * exp(-$t / $tau)}]
    }
    expr {$tau1 / ($tau1 - $tau2) * (exp(-$t / $tau1) - exp(-$t / $tau2))}
}

# Return the time of the peak of the unit CR-RC step response:
# tau1 tau2 ln(tau1 / tau2) / (tau1 - tau2), and tau when the two are equal.
proc consize::shaper::peakTime {tau1 tau2 {fraction 1e-6}} {
    checkTaus $tau1 $tau2
    if {abs($tau1 - $tau2) < $fraction * max($tau1, $tau2)} {
        return [expr {($tau1 + $tau2) / 2.0}]
    }
    expr {$tau1 * $tau2 * log($tau1 / $tau2) / ($tau1 - $tau2)}
}

# Return the peak of the unit CR-RC step response (1/e when the two time
# constants are equal).
proc consize::shaper::peakFactor {tau1 tau2 {fraction 1e-6}} {
    response $tau1 $tau2 [peakTime $tau1 $tau2 $fraction] $fraction
}

# Return the steady output of the CR-RC stage of gain gain for an input
# ramp of slope (V/s): gain slope tau1, of the same sign as the slope.
proc consize::shaper::rampOffset {gain slope tau1} {
    if {$tau1 <= 0} {
        error "tau1 must be positive ($tau1)"
    }
    expr {$gain * $slope * $tau1}
}

# Return the recovery offset referred to charge (C): while the CSA
# discharges Cf at the constant current id, its output falls at id / Cf,
# and the offset over the peak per unit charge is id tau1 / peakFactor,
# which is e tau id when the two time constants are equal.
proc consize::shaper::recoveryOffsetCharge {id tau1 tau2 {fraction 1e-6}} {
    if {$id < 0} {
        error "the discharge current must not be negative ($id)"
    }
    expr {$id * $tau1 / [peakFactor $tau1 $tau2 $fraction]}
}

# ---------------------------------------------------------------------------
# the topology: the sizes of shaper and shaper_bias from the choices
# ---------------------------------------------------------------------------

# The choices, a dict: each group a unit {wf l m series} (MOS, metres),
# the resistor {l series}, the MIM banks cc, cfs and cl {w l m}. A group
# that two devices share (mt: both pair devices; mb3: the core mirror and
# the VCN feed) sizes both.
namespace eval consize::shaper {
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8
    variable mim  sky130_fd_pr__cap_mim_m3_1
    variable res  sky130_fd_pr__res_xhigh_po_0p35

    # the pixel: gain stage, coupling and feedback, transconductor
    variable pixelDevices {
        m1  pfet {d a1  g sum s VDD b VDD} m1  amplifier
        m2  pfet {d OUT g VCP s a1  b VDD} m2  cascode
        m3  nfet {d OUT g VCN s a3  b VSS} m3  cascode
        m4  nfet {d a3  g VGN s VSS b VSS} m4  sink
        cc  mim  {p sum n IN}              cc  coupling
        cfs mim  {p sum n OUT}             cfs feedback
        cl  mim  {p OUT n VSS}             cl  load
        mt1 nfet {d VDD g OUT s ts  b VSS} mt  pair
        mt2 nfet {d sum g VBS s ts  b VSS} mt  pair
        mtt nfet {d ts  g VTN s VSS b VSS} mtt tail
        mts pfet {d sum g VSP s VDD b VDD} mts source
    }

    # the column's bias cell: PTAT core, cascode levels, line diodes and
    # their feeders, line filters, start-up
    variable biasDevices {
        mb1  nfet {d VBN g VBN s VSS b VSS} mb1 core
        mb2  nfet {d VBP g VBN s r2  b VSS} mb2 core
        rb   res  {p r2  n VSS b VSS}       rb  core
        mb3  pfet {d VBN g VBP s VDD b VDD} mb3 core
        mb4  pfet {d VBP g VBP s VDD b VDD} mb3 core
        mb5  pfet {d VCN g VBP s VDD b VDD} mb3 feeder
        mb6  nfet {d VCN g VCN s VSS b VSS} mb6 diode
        mb7  nfet {d VCP g VRN s VSS b VSS} fcp feeder
        mb8  pfet {d VCP g VCP s VDD b VDD} mb8 diode
        mb9  pfet {d VGN g VBP s VDD b VDD} fgn feeder
        mb10 nfet {d VGN g VGN s VSS b VSS} dgn diode
        mb11 pfet {d VTN g VBP s VDD b VDD} ftn feeder
        mb12 nfet {d VTN g VTN s VSS b VSS} dtn diode
        mb15 pfet {d VRN g VBP s VDD b VDD} frn feeder
        mb16 nfet {d VRN g VRN s VSS b VSS} drn diode
        mb13 nfet {d VSP g VRN s VSS b VSS} fsp feeder
        mb14 pfet {d VSP g VSP s VDD b VDD} dsp diode
        md1  nfet {d VSS g VBN s VSS b VSS} mdn filter
        md2  pfet {d VDD g VBP s VDD b VDD} mdp filter
        md6  nfet {d VSS g VRN s VSS b VSS} mdn filter
        md3  nfet {d VSS g VGN s VSS b VSS} mdn filter
        md4  nfet {d VSS g VTN s VSS b VSS} mdn filter
        md5  pfet {d VDD g VSP s VDD b VDD} mdp filter
        ms1  pfet {d su  g VSS s VDD b VDD} ms1 startup
        ms2  nfet {d su  g VBN s VSS b VSS} ms2 startup
        ms3  nfet {d VBP g su  s VBN b VSS} ms3 startup
    }
}

# Return the sizes dict of cell with ports from a device table (name type
# terminals group role) and the choices.
proc consize::shaper::cellSizes {cell ports table choice} {
    set devices [dict create]
    foreach {name type terms group role} $table {
        if {![dict exists $choice $group]} {
            error "choices: no group '$group' for device $name"
        }
        set unit [dict get $choice $group]
        set model [set [namespace current]::$type]
        switch -- $type {
            nfet - pfet {
                set sizes [list wf [dict get $unit wf] l [dict get $unit l] m [dict get $unit m]]
            }
            res {
                set sizes [list l [dict get $unit l] m 1]
            }
            mim {
                set sizes [list w [dict get $unit w] l [dict get $unit l] m [dict get $unit m]]
            }
        }
        if {[dict exists $unit series] && [dict get $unit series] > 1} {
            lappend sizes series [dict get $unit series]
        }
        dict set devices $name [list model $model {*}$terms {*}$sizes role $role]
    }
    set sizes [dict create cell $cell ports $ports devices $devices]
    consize::sizes::check $sizes "sized $cell"
    return $sizes
}

# Return the shaper's sizes dict for the choices.
proc consize::shaper::pixelSizes {choice} {
    variable pixelDevices
    cellSizes shaper {IN OUT VBS VGN VTN VSP VCN VCP VDD VSS} $pixelDevices $choice
}

# Return the shaper_bias sizes dict for the choices.
proc consize::shaper::biasSizes {choice} {
    variable biasDevices
    cellSizes shaper_bias {VGN VTN VSP VCN VCP VDD VSS} $biasDevices $choice
}

# ---------------------------------------------------------------------------
# design inputs
# ---------------------------------------------------------------------------

namespace eval consize::shaper {
    # design inputs: key -> kind
    variable designKeys {
        csa_capacitance        positive
        csa_output_resistance  positive
        csa_rise               positive
        discharge_current      positive
        input_level            positive
        shaper_baseline        positive
        load_capacitance       positive
        extraction_peak_ratio  positive
        coupling_parasitic     number
        feedback_parasitic     number
        sum_parasitic          number
        output_parasitic       number
        supply                 positive
        column_pixels          positive
        charge_electrons       positive
        offset_time            positive
        noise_low              positive
        noise_high             positive
        peak_min               positive
        peak_max               positive
        peak_margin            number
        gain_min               positive
        gain_max               positive
        gain_margin            number
        enc_limit              positive
        enc_margin             number
        idd_limit              positive
        idd_margin             number
        saturation_margin      number
        mim_side               positive
    }

    variable electron  1.602176634e-19
    variable boltzmann 1.380649e-23
    variable pi        3.14159265358979

    # lookup grid limits of VDS, and the VDS of a mirror device's look-up
    variable vdsMin    0.1
    variable vdsMax    1.5
    variable vdsMirror 0.6

    # passives runs already made, by deck text
    variable passivesMemo
    array set passivesMemo {}

    # prediction.csv columns
    variable columns {
        corner process temp_c vdd_v core_na sink_ua tail_na source_na gm_gain_us gm_f_us
        cc_f cfs_f c_sum_f c_out_f peak_ns peak_gain offset_e offset_closed_e enc_e idd_ua
        baseline_v headroom_min_v headroom_device
    }
}

# Read the design file at path; return its dict.
proc consize::shaper::readDesign {path} {
    variable designKeys
    consize::sizes::readDesign $path $designKeys
}

# ---------------------------------------------------------------------------
# devices from the tables: units, chains and mirrors
# ---------------------------------------------------------------------------

# Return the point of device dev of sizes (m chains of series units)
# carrying current at vds and vsb (magnitudes). A chain of N equal units in
# saturation is one device of N times the length: at a given VGS and VSB it
# carries 1/N of the unit's current, with gm and the thermal noise 1/N and
# the flicker noise 1/N^3 of the unit's at N times the chain's current, and
# N times its gate capacitance.
proc consize::shaper::look {tables corner name dev current vds vsb} {
    set count [expr {[dict exists $dev series] ? [dict get $dev series] : 1}]
    set m [dict get $dev m]
    set unit [dict replace [dict remove $dev series] m 1]
    set p [consize::csa::look $tables $corner $name $unit [expr {$current * $count / $m}] $vds $vsb]
    foreach c {id gm gds gmb sth} {
        dict set p $c [expr {[dict get $p $c] * $m / $count}]
    }
    dict set p sfl [expr {[dict get $p sfl] * $m / double($count) ** 3}]
    foreach c {cgg cgs cgd} {
        dict set p $c [expr {[dict get $p $c] * $m * $count}]
    }
    dict set p cdd [expr {[dict get $p cdd] * $m}]
    return $p
}

# Return the point of a diode-connected device (VDS = VGS).
proc consize::shaper::lookDiode {tables corner name dev current vsb} {
    set vgs 0.6
    for {set k 0} {$k < 6} {incr k} {
        set p [look $tables $corner $name $dev $current [expr {max($vgs, 0.1)}] $vsb]
        set vgs [dict get $p vgs]
    }
    return $p
}

# Return the current of device dev at gate-source voltage vgs (VSB 0,
# saturated): m chains of the unit's current over series.
proc consize::shaper::currentAt {tables corner name dev vgs} {
    set count [expr {[dict exists $dev series] ? [dict get $dev series] : 1}]
    set t [consize::csa::table $tables [consize::csa::deviceType $dev] $corner]
    variable vdsMirror
    set query [dict create l [dict get $dev l] wf [dict get $dev wf] vds $vdsMirror vsb 0 vgs $vgs]
    if {[catch {consize::lookup::point $t $query} p]} {
        error "[dict get $corner name]: $name: $p"
    }
    expr {[dict get $p id] * [dict get $dev m] / $count}
}

# Return the current of device other mirrored from the diode-connected
# device diode carrying current (both with their sources on a rail).
proc consize::shaper::mirror {tables corner diode diodeDev current other otherDev} {
    variable vdsMirror
    set vgs [dict get [look $tables $corner $diode $diodeDev $current $vdsMirror 0] vgs]
    currentAt $tables $corner $other $otherDev $vgs
}

# ---------------------------------------------------------------------------
# passives at a corner
# ---------------------------------------------------------------------------

# Simulate one resistor unit and one MIM unit of the sizes at corner.
# Return a dict: resistance (ohms of the whole resistor rb at current),
# mim (farads of one MIM unit of side mim_side).
proc consize::shaper::passives {corner bias design current} {
    variable passivesMemo
    set rb [dict get $bias devices rb]
    set count [expr {[dict exists $rb series] ? [dict get $rb series] : 1}]
    set side [expr {[dict get $design mim_side] * 1e6}]
    set frequency 1e6
    set lines [list "* consize shaper passives at [dict get $corner name]" \
        [consize::corners::header $corner] ".option rshunt=1e15 reltol=1e-4 abstol=1e-14" \
        [format "xr r 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=%g mult=1 m=1" [expr {[dict get $rb l] * 1e6}]] \
        [format "ir 0 r dc %.6g" $current] \
        [format "xc c 0 sky130_fd_pr__cap_mim_m3_1 W=%g L=%g m=1" $side $side] \
        "vc c 0 dc 0 ac 1" \
        ".control" "op" "let unit_v = v(r)" "print unit_v" "ac lin 1 $frequency $frequency" \
        "let mim_f = abs(imag(i(vc)))/(2*pi*$frequency)" "print mim_f" ".endc" ".end"]
    set deck [join $lines \n]\n
    if {![info exists passivesMemo($deck)]} {
        set run [consize::spice::run shaper_passives_[dict get $corner name] $deck]
        set values [dict get $run values]
        set passivesMemo($deck) [dict create \
            resistance [expr {$count * [dict get $values unit_v] / $current}] \
            mim [dict get $values mim_f]]
        file delete -force [dict get $run folder]
    }
    return $passivesMemo($deck)
}

# ---------------------------------------------------------------------------
# operating point
# ---------------------------------------------------------------------------

# Return the PTAT core current at corner: MB1 (diode) and MB2 (its units
# over the resistor rb) carry equal currents through the pfet mirror, so
# VGS1(I) = VGS2(I, VSB = I R) + I R; bisection on log I.
proc consize::shaper::coreCurrent {tables corner bias design} {
    set mb1 [dict get $bias devices mb1]
    set mb2 [dict get $bias devices mb2]
    set low 1e-9
    set high 2e-6
    set resistance [dict get [passives $corner $bias $design 50e-9] resistance]
    for {set k 0} {$k < 40} {incr k} {
        set i [expr {sqrt($low * $high)}]
        set drop [expr {$i * $resistance}]
        set v1 [dict get [lookDiode $tables $corner mb1 $mb1 $i 0] vgs]
        set v2 [dict get [look $tables $corner mb2 $mb2 $i 0.5 $drop] vgs]
        if {$v1 - $v2 - $drop > 0} { set low $i } else { set high $i }
    }
    if {$high > 1.9e-6 || $low < 1.1e-9} {
        error "[dict get $corner name]: the PTAT core has no solution between 1 nA and 2 uA"
    }
    list [expr {sqrt($low * $high)}] $resistance
}

# Return the currents of the bias lines and the pixel at corner: a dict
# of named currents (A).
proc consize::shaper::currents {tables corner pixel bias design} {
    lassign [coreCurrent $tables $corner $bias $design] core resistance
    set b [dict get $bias devices]
    set p [dict get $pixel devices]
    set c [dict create core $core resistance $resistance]
    foreach feeder {mb5 mb9 mb11 mb15} {
        dict set c $feeder [mirror $tables $corner mb4 [dict get $b mb4] $core $feeder [dict get $b $feeder]]
    }
    foreach feeder {mb13 mb7} {
        dict set c $feeder [mirror $tables $corner mb16 [dict get $b mb16] [dict get $c mb15] \
            $feeder [dict get $b $feeder]]
    }
    dict set c sink [mirror $tables $corner mb10 [dict get $b mb10] [dict get $c mb9] m4 [dict get $p m4]]
    dict set c tail [mirror $tables $corner mb12 [dict get $b mb12] [dict get $c mb11] mtt [dict get $p mtt]]
    dict set c source [mirror $tables $corner mb14 [dict get $b mb14] [dict get $c mb13] mts [dict get $p mts]]
    # start-up: the pfet chain with its gate on VSS, held low by MS2
    dict set c startup [currentAt $tables $corner ms1 [dict get $b ms1] [dict get $corner vdd]]
    set column [expr {2 * $core + [dict get $c mb5] + [dict get $c mb9] + [dict get $c mb11] \
        + [dict get $c mb15] + [dict get $c mb13] + [dict get $c mb7] + [dict get $c startup]}]
    dict set c column $column
    dict set c pixel [expr {[dict get $c sink] + [dict get $c tail]}]
    dict set c idd [expr {[dict get $c pixel] + $column / [dict get $design column_pixels]}]
    return $c
}

# Return the operating point of the pixel at corner: a dict with nodes
# (name -> V), points (name -> table point) and headroom (name -> VDS -
# VDSAT).
proc consize::shaper::operatingPoint {tables corner pixel bias design currents} {
    variable vdsMin
    set vdd [dict get $corner vdd]
    set b [dict get $bias devices]
    set p [dict get $pixel devices]
    set nodes [dict create]
    set points [dict create]

    # bias lines
    dict set nodes VCP [expr {$vdd - [dict get [lookDiode $tables $corner mb8 [dict get $b mb8] \
        [dict get $currents mb7] 0] vgs]}]
    dict set nodes VCN [dict get [lookDiode $tables $corner mb6 [dict get $b mb6] [dict get $currents mb5] 0] vgs]

    # transconductor: MT2 carries the source's current, MT1 the rest of the tail
    set vbs [dict get $design shaper_baseline]
    set source [dict get $currents source]
    set other [expr {[dict get $currents tail] - $source}]
    if {$other <= 0} {
        error "[dict get $corner name]: the source's [format %.1f [expr {$source * 1e9}]] nA is\
not less than the tail's [format %.1f [expr {[dict get $currents tail] * 1e9}]] nA"
    }
    set sum [expr {$vdd / 2.0}]
    set ts 0.4
    for {set k 0} {$k < 8} {incr k} {
        set pt [look $tables $corner mt2 [dict get $p mt2] $source [expr {max($sum - $ts, $vdsMin)}] $ts]
        set ts [expr {max($vbs - [dict get $pt vgs], 0.0)}]
        # gain stage input at the sink current
        set p1 [look $tables $corner m1 [dict get $p m1] [dict get $currents sink] \
            [expr {max($vdd - [dict get $nodes VCP] - 0.9, $vdsMin)}] 0]
        set sum [expr {$vdd - [dict get $p1 vgs]}]
    }
    dict set points mt2 [look $tables $corner mt2 [dict get $p mt2] $source [expr {$sum - $ts}] $ts]
    dict set points mt1 [look $tables $corner mt1 [dict get $p mt1] $other [expr {$vdd - $ts}] $ts]
    dict set points mtt [look $tables $corner mtt [dict get $p mtt] [dict get $currents tail] $ts 0]
    dict set points mts [look $tables $corner mts [dict get $p mts] $source [expr {$vdd - $sum}] 0]
    set out [expr {$ts + [dict get $points mt1 vgs]}]
    dict set nodes ts $ts
    dict set nodes OUT $out

    # gain stage: M1 under the pfet cascode M2, M3 over the sink chain M4
    set sink [dict get $currents sink]
    set a1 [expr {$vdd - 0.15}]
    for {set k 0} {$k < 8} {incr k} {
        set p2 [look $tables $corner m2 [dict get $p m2] $sink [expr {max($a1 - $out, $vdsMin)}] [expr {$vdd - $a1}]]
        set a1 [expr {[dict get $nodes VCP] + [dict get $p2 vgs]}]
    }
    set a3 0.3
    for {set k 0} {$k < 8} {incr k} {
        set p3 [look $tables $corner m3 [dict get $p m3] $sink [expr {max($out - $a3, $vdsMin)}] $a3]
        set a3 [expr {[dict get $nodes VCN] - [dict get $p3 vgs]}]
    }
    dict set points m1 [look $tables $corner m1 [dict get $p m1] $sink [expr {$vdd - $a1}] 0]
    dict set points m2 [look $tables $corner m2 [dict get $p m2] $sink [expr {$a1 - $out}] [expr {$vdd - $a1}]]
    dict set points m3 [look $tables $corner m3 [dict get $p m3] $sink [expr {$out - $a3}] $a3]
    dict set points m4 [look $tables $corner m4 [dict get $p m4] $sink $a3 0]
    dict set nodes a1 $a1
    dict set nodes a3 $a3
    dict set nodes sum [expr {$vdd - [dict get $points m1 vgs]}]

    # The sink chain M4 works in its linear region under the cascode M3, so
    # it holds no headroom; its current then follows a3 too, which the
    # mirror's figure leaves out.
    set headroom [dict create]
    dict for {name point} $points {
        if {$name eq "m4"} continue
        dict set headroom $name [expr {[dict get $point vds] - [dict get $point vdsat]}]
    }
    dict create nodes $nodes points $points headroom $headroom
}

# ---------------------------------------------------------------------------
# small-signal model: IN (behind the CSA's output resistance), sum, OUT
# ---------------------------------------------------------------------------

# Return the solution x of the real linear system a x = b (a a list of
# rows), by Gauss elimination with partial pivoting.
proc consize::shaper::solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        lset a $i [concat [lindex $a $i] [lindex $b $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $col]) > abs([lindex $a $pivot $col])} { set pivot $r }
        }
        if {[lindex $a $pivot $col] == 0} {
            error "singular system"
        }
        set row [lindex $a $pivot]
        lset a $pivot [lindex $a $col]
        lset a $col $row
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            set f [expr {double([lindex $a $r $col]) / [lindex $row $col]}]
            if {$f == 0} continue
            set new {}
            foreach x [lindex $a $r] y $row { lappend new [expr {$x - $f * $y}] }
            lset a $r $new
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set s [lindex $a $r $n]
        for {set c [expr {$r + 1}]} {$c < $n} {incr c} {
            set s [expr {$s - [lindex $a $r $c] * [lindex $x $c]}]
        }
        lset x $r [expr {double($s) / [lindex $a $r $r]}]
    }
    return $x
}

# Return the model matrices {C G B} of the small-signal circuit ss (a dict:
# rout, cx, cc, cfs, cs and co at their nodes, gm_gain, go, gm_f and its
# delay tau_f): C dv/dt = G v + B u with v = {IN sum OUT d}, u the CSA's
# output. The transconductor's current into sum follows OUT through the
# first-order lag of the node d.
proc consize::shaper::matrices {ss} {
    dict with ss {}
    set g 1e-6
    set c [list \
        [list [expr {$cx + $cc}] [expr {-$cc}] 0.0 0.0] \
        [list [expr {-$cc}] [expr {$cc + $cfs + $cs}] [expr {-$cfs}] 0.0] \
        [list 0.0 [expr {-$cfs}] [expr {$cfs + $co}] 0.0] \
        [list 0.0 0.0 0.0 [expr {$tau_f * $g}]]]
    set g [list \
        [list [expr {-1.0 / $rout}] 0.0 0.0 0.0] \
        [list 0.0 0.0 0.0 $gm_f] \
        [list 0.0 [expr {-$gm_gain}] [expr {-$go}] 0.0] \
        [list 0.0 0.0 $g [expr {-$g}]]]
    list $c $g [list [expr {1.0 / $rout}] 0.0 0.0 0.0]
}

# Return the output samples {t v} of the small-signal circuit ss for the
# input u (a command that takes the time) from 0 to stop at step h, by the
# trapezoidal rule.
proc consize::shaper::transient {ss u stop h} {
    lassign [matrices $ss] c g b
    set n [llength $b]
    set a {}
    set bm {}
    foreach crow $c grow $g {
        lappend a [lmap x $crow y $grow {expr {$x / $h - $y / 2.0}}]
        lappend bm [lmap x $crow y $grow {expr {$x / $h + $y / 2.0}}]
    }
    # rows of P = A^-1 Bm and q = A^-1 B
    set columns {}
    for {set k 0} {$k < $n} {incr k} {
        lappend columns [solve $a [lmap row $bm {lindex $row $k}]]
    }
    set q [solve $a $b]
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        lappend rows [concat [lmap column $columns {lindex $column $i}] [lindex $q $i]]
    }
    set v [lrepeat $n 0.0]
    set out 2
    set before [{*}$u 0.0]
    set samples [list 0.0 0.0]
    set steps [expr {int(ceil($stop / $h))}]
    for {set k 1} {$k <= $steps} {incr k} {
        set t [expr {$k * $h}]
        set now [{*}$u $t]
        set state [concat $v [expr {($before + $now) / 2.0}]]
        set v [lmap row $rows {
            set sum 0.0
            foreach x $row y $state { set sum [expr {$sum + $x * $y}] }
            set sum
        }]
        set before $now
        lappend samples $t [lindex $v $out]
    }
    return $samples
}

# Return the CSA's output above its baseline at time t for a step of
# height step that rises linearly from t0 over rise, then falls at slope
# back to zero.
proc consize::shaper::csaOutput {t0 rise step slope t} {
    if {$t <= $t0} { return 0.0 }
    if {$t <= $t0 + $rise} { return [expr {$step * ($t - $t0) / $rise}] }
    expr {max($step - $slope * ($t - $t0 - $rise), 0.0)}
}

# Return the falling ramp at slope from time 0.
proc consize::shaper::ramp {slope t} {
    expr {-$slope * $t}
}

# Return {peak_ns peak_gain offset_v} of the small-signal circuit ss: the
# output's extreme after a step of charge_electrons from the CSA (with its
# rise and discharge ramp), over the step, and its steady shift during the
# discharge ramp alone after offset_time.
proc consize::shaper::pulse {ss design} {
    variable electron
    set h 0.25e-9
    set t0 10e-9
    # a linear rise over 1.25 times the 10-90% rise time
    set rise [expr {[dict get $design csa_rise] / 0.8}]
    set step [expr {[dict get $design charge_electrons] * $electron / [dict get $design csa_capacitance]}]
    set slope [expr {[dict get $design discharge_current] / [dict get $design csa_capacitance]}]
    set stop [expr {$t0 + $rise + 600e-9}]
    set samples [transient $ss [list [namespace current]::csaOutput $t0 $rise $step $slope] $stop $h]
    set least {}
    set k 0
    foreach {t v} $samples {
        if {$least eq "" || $v < [lindex $least 1]} { set least [list $t $v $k] }
        incr k
    }
    lassign $least tmin vmin kmin
    if {$kmin == 0 || $kmin >= [llength $samples] / 2 - 1} {
        error "the output has no extreme inside [format %.0f [expr {$stop * 1e9}]] ns"
    }
    # parabola through the least sample and its neighbours
    set ya [lindex $samples [expr {2 * $kmin - 1}]]
    set yc [lindex $samples [expr {2 * $kmin + 3}]]
    set den [expr {$ya - 2 * $vmin + $yc}]
    set shift [expr {$den != 0 ? 0.5 * ($ya - $yc) / $den : 0.0}]
    set tpeak [expr {$tmin + $shift * $h}]
    set vpeak [expr {$vmin - 0.25 * ($ya - $yc) * $shift}]
    set tail [transient $ss [list [namespace current]::ramp $slope] [dict get $design offset_time] 1e-9]
    list [expr {($tpeak - $t0) * 1e9}] [expr {-$vpeak / $step}] [lindex $tail end]
}

# Return the transfers from a current into each node {IN sum OUT d} to
# the output's voltage at angular frequency w, each {re im}: the row OUT
# of (jwC - G)^-1, from the transposed system in real form.
proc consize::shaper::transfers {ss w} {
    lassign [matrices $ss] c g b
    set n [llength $b]
    set a {}
    set lower {}
    for {set i 0} {$i < $n} {incr i} {
        set re {}; set im {}
        for {set j 0} {$j < $n} {incr j} {
            lappend re [expr {-[lindex $g $j $i]}]
            lappend im [expr {$w * [lindex $c $j $i]}]
        }
        lappend a [concat $re [lmap x $im {expr {-$x}}]]
        lappend lower [concat $im $re]
    }
    set rhs [lrepeat [expr {2 * $n}] 0.0]
    lset rhs 2 1.0
    set x [solve [concat $a $lower] $rhs]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [list [lindex $x $i] [lindex $x [expr {$n + $i}]]]
    }
    return $result
}

# Return the gate capacitance of device name of sizes used as a MOS
# capacitor at gate-source voltage vgs (magnitude).
proc consize::shaper::gateCapacitance {tables corner name dev vgs} {
    variable vdsMin
    set t [consize::csa::table $tables [consize::csa::deviceType $dev] $corner]
    set query [dict create l [dict get $dev l] wf [dict get $dev wf] vds $vdsMin vsb 0 vgs $vgs]
    if {[catch {consize::lookup::point $t $query} p]} {
        error "[dict get $corner name]: $name: $p"
    }
    set count [expr {[dict exists $dev series] ? [dict get $dev series] : 1}]
    expr {[dict get $p cgg] * [dict get $dev m] * $count}
}

# Return the noise of a bias line at the pixel device's gate: a dict
# white (V^2/Hz), flicker (V^2 at 1 Hz), gm (the diode's) and c (the
# line's capacitance), from the diode's and its feeder's noise currents.
proc consize::shaper::lineNoise {tables corner pixel bias design currents line diode feeder filter gate} {
    set b [dict get $bias devices]
    set vdd [dict get $corner vdd]
    set current [dict get $currents $feeder]
    set pd [lookDiode $tables $corner $diode [dict get $b $diode] $current 0]
    set vgs [dict get $pd vgs]
    set pf [look $tables $corner $feeder [dict get $b $feeder] $current [expr {max($vdd - $vgs, 0.1)}] 0]
    set c [expr {[dict get $pd cgg] + [gateCapacitance $tables $corner $filter [dict get $b $filter] $vgs] \
        + [dict get $design column_pixels] * [gateCapacitance $tables $corner $gate \
            [dict get $pixel devices $gate] $vgs]}]
    dict create white [expr {[dict get $pd sth] + [dict get $pf sth]}] \
        flicker [expr {[dict get $pd sfl] + [dict get $pf sfl]}] gm [dict get $pd gm] c $c
}

# Return the output noise (V^2) of the small-signal circuit ss from
# noise_low to noise_high for the noise currents sources: a list of {into
# from density line} each, a current into node index into (or -1) out of
# node index from (or -1), of density white + flicker / f (a dict), plus
# gm^2 times the bias line's noise (line: empty, or a dict of the line's
# white, flicker, gm and c, and gm2 the pixel device's gm^2).
proc consize::shaper::outputNoise {ss design sources} {
    variable pi
    set low [dict get $design noise_low]
    set high [dict get $design noise_high]
    set perDecade 20
    set count [expr {int(ceil(log10($high / $low) * $perDecade))}]
    set total 0.0
    set before {}
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$low * pow($high / $low, double($k) / $count)}]
        set w [expr {2 * $pi * $f}]
        set t [transfers $ss $w]
        set density 0.0
        foreach source $sources {
            lassign $source into from noise
            set re 0.0; set im 0.0
            if {$into >= 0} { lassign [lindex $t $into] re im }
            if {$from >= 0} {
                lassign [lindex $t $from] r2 i2
                set re [expr {$re - $r2}]; set im [expr {$im - $i2}]
            }
            set s [expr {[dict get $noise white] + [dict get $noise flicker] / $f}]
            if {[dict exists $noise line]} {
                set line [dict get $noise line]
                set s [expr {$s + [dict get $noise gm2] * ([dict get $line white] + [dict get $line flicker] / $f) \
                    / ([dict get $line gm] ** 2 + ($w * [dict get $line c]) ** 2)}]
            }
            set density [expr {$density + ($re * $re + $im * $im) * $s}]
        }
        if {$before ne ""} {
            lassign $before f0 d0
            set total [expr {$total + 0.5 * ($d0 + $density) * ($f - $f0)}]
        }
        set before [list $f $density]
    }
    return $total
}

# Predict every figure of the shaper at corner. Return a dict of the
# prediction.csv columns.
proc consize::shaper::predict {tables corner pixel bias design} {
    variable electron
    set currents [currents $tables $corner $pixel $bias $design]
    set op [operatingPoint $tables $corner $pixel $bias $design $currents]
    set points [dict get $op points]
    set unit [dict get [passives $corner $bias $design [dict get $currents core]] mim]
    set p [dict get $pixel devices]
    foreach bank {cc cfs cl} {
        set $bank [expr {$unit * [dict get $p $bank m]}]
    }
    set pa [dict get $points mt1]
    set pb [dict get $points mt2]
    set go [expr {[dict get $points m2 gds] * [dict get $points m1 gds] / [dict get $points m2 gm] \
        + [dict get $points m3 gds] * [dict get $points m4 gds] / [dict get $points m3 gm]}]
    # The pair's tail node follows OUT by gms_a / (gms_a + gms_b), which
    # bootstraps that share of the follower device's gate-source capacitance.
    # Its current into sum lags by the chain's channel delay, 0.4 Cgs / gm
    # of the other pair device (first-order non-quasi-static transit time).
    set gmsA [expr {[dict get $pa gm] + [dict get $pa gmb]}]
    set gmsB [expr {[dict get $pb gm] + [dict get $pb gmb]}]
    set cc [expr {$cc + [dict get $design coupling_parasitic]}]
    set cfs [expr {$cfs + [dict get $design feedback_parasitic]}]
    set ss [dict create rout [dict get $design csa_output_resistance] cx 1e-15 cc $cc cfs $cfs \
        cs [expr {[dict get $points m1 cgg] + [dict get $pb cdd] + [dict get $points mts cdd] \
            + [dict get $design sum_parasitic]}] \
        co [expr {$cl + [dict get $design load_capacitance] + [dict get $points m2 cdd] \
            + [dict get $points m3 cdd] + [dict get $pa cgg] - [dict get $pa cgs] * $gmsA / ($gmsA + $gmsB) \
            + [dict get $design output_parasitic]}] \
        gm_gain [dict get $points m1 gm] go $go \
        gm_f [expr {[dict get $pa gm] * $gmsB / ($gmsA + $gmsB)}] \
        tau_f [expr {0.4 * [dict get $pb cgs] / [dict get $pb gm]}]]
    lassign [pulse $ss $design] peak gain offset
    set peak [expr {$peak * [dict get $design extraction_peak_ratio]}]
    set perElectron [expr {$gain * $electron / [dict get $design csa_capacitance]}]

    # noise: a quarter of each pair device's and of the tail's current at
    # sum (IN 0, sum 1, OUT 2), all of the source's; the gain stage's input
    # and sink through the cascodes into OUT; the bias lines' noise through
    # the pixel devices on them
    set vgn [lineNoise $tables $corner $pixel $bias $design $currents VGN mb10 mb9 md3 m4]
    set vtn [lineNoise $tables $corner $pixel $bias $design $currents VTN mb12 mb11 md4 mtt]
    set vsp [lineNoise $tables $corner $pixel $bias $design $currents VSP mb14 mb13 md5 mts]
    set sources {}
    foreach {name share into line} [list mt1 0.25 1 {} mt2 0.25 1 {} mtt 0.25 1 $vtn mts 1.0 1 $vsp \
            m1 1.0 2 {} m4 1.0 2 $vgn] {
        set point [dict get $points $name]
        set noise [dict create white [expr {$share * [dict get $point sth]}] \
            flicker [expr {$share * [dict get $point sfl]}]]
        if {$line ne ""} {
            dict set noise line $line
            dict set noise gm2 [expr {$share * [dict get $point gm] ** 2}]
        }
        lappend sources [list $into -1 $noise]
    }
    set noise [outputNoise $ss $design $sources]

    set worst {}
    dict for {name h} [dict get $op headroom] {
        if {$worst eq "" || $h < [lindex $worst 1]} { set worst [list $name $h] }
    }
    set tau [expr {$peak * 1e-9}]
    dict create corner [dict get $corner name] process [dict get $corner process] \
        temp_c [dict get $corner temp] vdd_v [dict get $corner vdd] \
        core_na [expr {[dict get $currents core] * 1e9}] sink_ua [expr {[dict get $currents sink] * 1e6}] \
        tail_na [expr {[dict get $currents tail] * 1e9}] source_na [expr {[dict get $currents source] * 1e9}] \
        gm_gain_us [expr {[dict get $ss gm_gain] * 1e6}] gm_f_us [expr {[dict get $ss gm_f] * 1e6}] \
        cc_f $cc cfs_f $cfs c_sum_f [expr {$cc + $cfs + [dict get $ss cs]}] c_out_f [dict get $ss co] \
        peak_ns $peak peak_gain $gain offset_e [expr {abs($offset) / $perElectron}] \
        offset_closed_e [expr {[recoveryOffsetCharge [dict get $design discharge_current] $tau $tau] / $electron}] \
        enc_e [expr {sqrt($noise) / $perElectron}] idd_ua [expr {[dict get $currents idd] * 1e6}] \
        baseline_v [dict get $op nodes OUT] headroom_min_v [lindex $worst 1] headroom_device [lindex $worst 0]
}

# ---------------------------------------------------------------------------
# sizing: the search of consize::search over the shaper's choices
# ---------------------------------------------------------------------------

namespace eval consize::shaper {
    # The search starts from the first cut's sizes (benches/shaper/cut1-result.md)
    # with the pfet units at the tables' least width and three changes that
    # make the start meet every condition of the search: the VCP diode of
    # six units (two left M1 at a VSD of 79 mV at ff_cold), a tail of four
    # units (eight were out of saturation at ss_hot), and pair chains of
    # nine units on feeders of fourteen and 28 units (the peak time of 77
    # to 110 ns, centred). The lines of the transconductor hold twice the
    # first cut's units in their feeders and diodes at the same current a
    # unit, so the column's share of the baseline's spread falls and the
    # pixel's currents stay.
    variable start {
        m1  {wf 2e-6    l 0.5e-6 m 6}
        m2  {wf 1e-6    l 0.5e-6 m 6}
        m3  {wf 1e-6    l 1e-6   m 6}
        m4  {wf 0.42e-6 l 4e-6   m 4 series 4}
        cc  {w 2e-6 l 2e-6 m 8}
        cfs {w 2e-6 l 2e-6 m 4}
        cl  {w 2e-6 l 2e-6 m 1}
        mt  {wf 0.42e-6 l 4e-6 m 1 series 9}
        mtt {wf 0.42e-6 l 4e-6 m 1 series 4}
        mts {wf 0.55e-6 l 4e-6 m 1 series 8}
        mb1 {wf 2e-6 l 4e-6 m 1}
        mb2 {wf 2e-6 l 4e-6 m 8}
        rb  {l 10.5e-6 series 20}
        mb3 {wf 0.55e-6 l 4e-6 m 1 series 8}
        mb6 {wf 0.42e-6 l 4e-6 m 1 series 24}
        mb8 {wf 0.55e-6 l 4e-6 m 1 series 6}
        ms1 {wf 0.55e-6 l 4e-6 m 1 series 16}
        ms2 {wf 2e-6 l 4e-6 m 8}
        ms3 {wf 0.42e-6 l 1e-6 m 1}
        fgn {wf 0.55e-6 l 4e-6 m 6 series 8}
        dgn {wf 0.42e-6 l 4e-6 m 1 series 4}
        ftn {wf 0.55e-6 l 4e-6 m 28 series 8}
        dtn {wf 0.42e-6 l 4e-6 m 8 series 8}
        fsp {wf 0.42e-6 l 4e-6 m 14 series 8}
        fcp {wf 0.42e-6 l 4e-6 m 1 series 8}
        frn {wf 0.55e-6 l 4e-6 m 8 series 8}
        drn {wf 0.42e-6 l 4e-6 m 8 series 8}
        dsp {wf 0.55e-6 l 4e-6 m 8 series 8}
        mdn {wf 2e-6 l 4e-6 m 20}
        mdp {wf 2e-6 l 4e-6 m 20}
    }

    # the steps of one pass: the role each chooses and the figure it
    # minimises; the pair's chains and current for the peak time, the VCP
    # diode's chain for headroom, the tail's and the source's units and
    # the MIM banks (Cc and Cfs units) for the added noise
    variable steps {
        pair peak mb8 headroom tail enc source enc banks enc
    }

    # the grid of each step: key {values}, every combination a candidate
    variable grids {
        banks {cc {6 7 8 9 10 11 12 13 14} cfs {3 4 5 6 7}}
        pair  {series {6 7 8 9 10 11 12} lines {6 7 8 9 10 11 12}}
        mb8   {series {2 4 6 8 12 16}}
        tail  {wf {0.42e-6 1e-6 2e-6} series {4 6 8}}
        source {series {8 12}}
    }

    # the layout's MIM block: each bank in columns of mimRows units, at most
    # mimColumnsMax columns over the nfet bands (cells/shaper/layout.tcl)
    variable mimRows       2
    variable mimColumnsMax 10

    # pair chains shorter than this move the pair towards weak inversion,
    # whose linear range (about 4 n Ut) the 20 ke- swing exceeds
    variable pairSeriesMin 6

    # The chains' grids stop at twelve units: the layout's bands held the
    # first cut's pixel (66 units) in 39.8 x 19.3 um and chains of twelve
    # (90 units) in 39.8 x 20.0 um, while a source chain of 24 units folded
    # into 40.3 x 20.3 um.

    variable tolerance 0.01
    variable passesMax 4

    # corners of every candidate: both ends of the peak time (cold low
    # resistor and MIM, cold and hot high), the hot low-resistor corners of
    # the noise, the slow ones of headroom
    variable searchCorners {ff_cold tt_cold ss_cold sf_cold tt_hot ss_hot sf_hot ss}

    # memoised predictions: {tables corner pixel bias design} -> {code result}
    variable memo
    array set memo {}
}

# Return the choices with the composite roles resolved: banks {cc cfs}
# into the banks' units, tail {wf series} into the tail's unit, pair
# {series lines} into the pair's chains and the feeders of the source's
# line (twice lines units for every four Cfs units, so that the transconductor's
# current follows Cfs and a change of the banks keeps the time constant
# near) and of the tail's (twice as many), so that the source keeps half
# the tail's current; the line diodes of the tail, the source and the
# sink take their pixel device's unit.
proc consize::shaper::expand {choice} {
    if {[dict exists $choice banks]} {
        dict set choice cc m [dict get $choice banks cc]
        dict set choice cfs m [dict get $choice banks cfs]
        dict unset choice banks
    }
    if {[dict exists $choice tail]} {
        foreach key {wf series} {
            dict set choice mtt $key [dict get $choice tail $key]
        }
        dict unset choice tail
    }
    if {[dict exists $choice source]} {
        dict set choice mts series [dict get $choice source series]
        dict unset choice source
    }
    # every pixel mirror's diode in the bias cell is its unit
    foreach {device diode} {mtt dtn mts dsp m4 dgn} {
        foreach key {wf l series} {
            dict set choice $diode $key [dict get $choice $device $key]
        }
    }
    if {[dict exists $choice pair]} {
        dict set choice mt series [dict get $choice pair series]
        set lines [expr {max(1, round(2 * [dict get $choice pair lines] * [dict get $choice cfs m] / 4.0))}]
        dict set choice fsp m $lines
        dict set choice ftn m [expr {2 * $lines}]
        dict unset choice pair
    }
    return $choice
}

# Return the start of the search with its composite roles.
proc consize::shaper::startChoice {} {
    variable start
    dict replace $start \
        banks [list cc [dict get $start cc m] cfs [dict get $start cfs m]] \
        tail [list wf [dict get $start mtt wf] series [dict get $start mtt series]] \
        source [list series [dict get $start mts series]] \
        pair [list series [dict get $start mt series] lines [expr {[dict get $start fsp m] / 2}]]
}

# Return the prediction of the choices at corner (memoised, as is its error).
proc consize::shaper::predictAt {tables corners name choice design} {
    variable memo
    set full [expand $choice]
    set key [list $tables [dict get $corners $name] [pixelSizes $full] [biasSizes $full] $design]
    if {![info exists memo($key)]} {
        set memo($key) [list [catch {predict {*}$key} result] $result]
    }
    lassign $memo($key) code result
    return -code $code $result
}

# Return the bounds the sizing keeps on each row, its margin taken off the
# limit: peakLow, peakHigh (ns), gainLow, gainHigh (V/V), encMax (e-),
# iddMax (uA).
proc consize::shaper::bounds {design} {
    dict create \
        peakLow [expr {[dict get $design peak_min] * 1e9 * (1 + [dict get $design peak_margin])}] \
        peakHigh [expr {[dict get $design peak_max] * 1e9 * (1 - [dict get $design peak_margin])}] \
        gainLow [expr {[dict get $design gain_min] * (1 + [dict get $design gain_margin])}] \
        gainHigh [expr {[dict get $design gain_max] * (1 - [dict get $design gain_margin])}] \
        encMax [expr {[dict get $design enc_limit] * (1 - [dict get $design enc_margin])}] \
        iddMax [expr {[dict get $design idd_limit] * 1e6 * (1 - [dict get $design idd_margin])}]
}

# Return the worst distance of a figure's values from centre, as
# |ln(value / centre)|.
proc consize::shaper::offCentre {values centre} {
    set worst 0.0
    foreach v $values {
        set worst [expr {max($worst, abs(log(double($v) / $centre)))}]
    }
    return $worst
}

# Return the figures of the choices over the search corners: a dict with
# enc (the greatest), peak and gain (the worst distance from the centres
# of their windows),
# headroom (the least), feasible (1 when every corner
# has an operating point, headroom keeps its margin, the peak time lies
# within its limits, and supply current and gain keep their margins), why
# and text. The step of a figure (headroom, peak) does not hold its own
# figure as a condition.
proc consize::shaper::evaluate {tables corners design choice {figure {}}} {
    variable searchCorners
    set bound [bounds $design]
    dict with bound {}
    set rows {}
    foreach name $searchCorners {
        if {[catch {predictAt $tables $corners $name $choice $design} p]} {
            return [dict create feasible 0 text $p why "operating point at $p"]
        }
        lappend rows $p
    }
    lassign [consize::csa::worst $rows enc_e max] encCorner enc
    lassign [consize::csa::worst $rows idd_ua max] iddCorner idd
    lassign [consize::csa::worst $rows headroom_min_v min] headroomCorner headroom
    lassign [consize::csa::worst $rows peak_gain min] lowCorner gainMin
    lassign [consize::csa::worst $rows peak_gain max] highCorner gainMax
    lassign [consize::csa::worst $rows peak_ns min] fastCorner peakMin
    lassign [consize::csa::worst $rows peak_ns max] slowCorner peakMax
    # the first condition that fails, the step's own figure left out
    set peakLimitLow [expr {[dict get $design peak_min] * 1e9}]
    set peakLimitHigh [expr {[dict get $design peak_max] * 1e9}]
    set why {}
    foreach {own failed text} [list \
            headroom [expr {$headroom < [dict get $design saturation_margin]}] \
                [format "row headroom at %s: %.3f V < %g V" $headroomCorner $headroom [dict get $design saturation_margin]] \
            peak [expr {$peakMin < $peakLimitLow}] \
                [format "row peak at %s: predicted %.1f ns < %g ns" $fastCorner $peakMin $peakLimitLow] \
            peak [expr {$peakMax > $peakLimitHigh}] \
                [format "row peak at %s: predicted %.1f ns > %g ns" $slowCorner $peakMax $peakLimitHigh] \
            idd [expr {$idd > $iddMax}] \
                [format "row idd at %s: predicted %.3f uA > %.3f uA" $iddCorner $idd $iddMax] \
            gain [expr {$gainMin < $gainLow}] \
                [format "row peak_gain at %s: predicted %.3f < %.3f" $lowCorner $gainMin $gainLow] \
            gain [expr {$gainMax > $gainHigh}] \
                [format "row peak_gain at %s: predicted %.3f > %.3f" $highCorner $gainMax $gainHigh]] {
        if {$failed && $own ne $figure} {
            set why $text
            break
        }
    }
    dict create enc $enc headroom $headroom feasible [expr {$why eq ""}] why $why \
        peak [offCentre [list $peakMin $peakMax] [expr {sqrt($peakLow * $peakHigh)}]] \
        gain [offCentre [list $gainMin $gainMax] [expr {sqrt($gainLow * $gainHigh)}]] \
        text [format "ENC %.1f e- (%s), peak %.1f to %.1f ns (%s, %s), gain %.3f to %.3f, headroom %.3f V (%s)" \
            $enc $encCorner $peakMin $peakMax $fastCorner $slowCorner $gainMin $gainMax $headroom $headroomCorner]
}

# Return the figure that a step minimises from the figures of a candidate.
proc consize::shaper::objective {figure figures} {
    switch -- $figure {
        enc - peak - gain { dict get $figures $figure }
        headroom { expr {-[dict get $figures headroom]} }
        default { error "unknown figure '$figure'" }
    }
}

# Return 1 when the sizing keeps a candidate: the banks' columns within
# mimColumnsMax, the pair's chains at least pairSeriesMin long.
proc consize::shaper::keep {choice role} {
    variable mimRows
    variable mimColumnsMax
    variable pairSeriesMin
    set full [expand $choice]
    set columns 0
    foreach bank {cc cfs cl} {
        incr columns [expr {([dict get $full $bank m] + $mimRows - 1) / $mimRows}]
    }
    expr {$columns <= $mimColumnsMax && [dict get $full mt series] >= $pairSeriesMin}
}

# Return the area measure of the role's choice, with which the least wins
# among equal figures: MIM units of the banks; the negative gate area
# (um2) of the tail, the source and the pair, because their mismatch sets
# the baseline (the greatest wins); chain units.
proc consize::shaper::area {choice role} {
    set full [expand $choice]
    switch -- $role {
        banks { expr {[dict get $full cc m] + [dict get $full cfs m]} }
        tail { expr {-1e12 * [dict get $full mtt wf] * [dict get $full mtt l] * [dict get $full mtt series]} }
        source { expr {-1e12 * [dict get $full mts wf] * [dict get $full mts l] * [dict get $full mts series]} }
        pair {
            expr {-1e12 * [dict get $full mt wf] * [dict get $full mt l] * [dict get $full mt series]}
        }
        default { dict get $full $role series }
    }
}

# Return a short text of the role's choice.
proc consize::shaper::describe {choice role} {
    set parts {}
    dict for {key value} [dict get $choice $role] {
        if {$key in {m series cc cfs lines}} {
            lappend parts "$key $value"
        } else {
            lappend parts [format "%s %.3g" $key [expr {$value * 1e6}]]
        }
    }
    join $parts {, }
}

# Return the shaper's search as a block of consize::search.
proc consize::shaper::block {tables corners design} {
    variable grids
    variable steps
    variable tolerance
    variable passesMax
    dict create grids $grids steps $steps tolerance $tolerance passesMax $passesMax \
        evaluate [list consize::shaper::evaluate $tables $corners $design] \
        objective consize::shaper::objective area consize::shaper::area \
        describe consize::shaper::describe keep consize::shaper::keep prefetch {}
}

# Size shaper and shaper_bias from the design file at path. Return a dict:
# pixel, bias (the sizes dicts), choice, rows (the prediction at every
# corner), checks and steps (text lines for the report), misses (the rows
# predicted to miss their limits, with corner and figure).
proc consize::shaper::run {path tables} {
    set design [readDesign $path]
    set corners [dict create]
    foreach corner [consize::corners::read [file join $consize::corners::root signoff shaper.limits.toml]] {
        dict set corners [dict get $corner name] $corner
    }
    lassign [consize::search::passes [block $tables $corners $design] [startChoice]] choice lines
    set full [expand $choice]
    set pixel [pixelSizes $full]
    set bias [biasSizes $full]

    # Every row at every corner, against the bound the sizing keeps and the
    # limit. A row that misses its limit is written into the result rather
    # than refused, because no candidate of the grids may meet it; the
    # operating point and headroom are refused.
    set bound [bounds $design]
    dict with bound {}
    set rows {}
    set checks {}
    set misses {}
    dict for {name corner} $corners {
        if {[catch {predictAt $tables $corners $name $choice $design} p]} {
            error "refused: operating point at $name: $p"
        }
        lappend rows $p
        if {[dict get $p headroom_min_v] < [dict get $design saturation_margin]} {
            error [format "refused: row headroom at %s: %s has %.3f V" $name \
                [dict get $p headroom_device] [dict get $p headroom_min_v]]
        }
        foreach {row figure sense kept limit} [list \
                peak peak_ns >= $peakLow [expr {[dict get $design peak_min] * 1e9}] \
                peak peak_ns <= $peakHigh [expr {[dict get $design peak_max] * 1e9}] \
                peak_gain peak_gain >= $gainLow [dict get $design gain_min] \
                peak_gain peak_gain <= $gainHigh [dict get $design gain_max] \
                noise enc_e <= $encMax [dict get $design enc_limit] \
                idd idd_ua <= $iddMax [expr {[dict get $design idd_limit] * 1e6}]] {
            set value [dict get $p $figure]
            if {[expr "$value $sense $kept"]} {
                set state ""
            } elseif {[expr "$value $sense $limit"]} {
                set state ": within the limit, short of the margin"
            } else {
                set state [format ": misses the limit %s %.4g" $sense $limit]
                lappend misses [format "%s at %s (%s = %.4g)" $row $name $figure $value]
            }
            lappend checks [format "%s at %s: %s = %.4g (%s %.4g)%s" $row $name $figure $value $sense $kept $state]
        }
    }
    dict create pixel $pixel bias $bias choice $choice rows $rows checks $checks steps $lines misses $misses
}

# Write both sizes files under root and the prediction CSV; return the
# paths written.
proc consize::shaper::write {result root source} {
    set written {}
    foreach key {pixel bias} {
        set sizes [dict get $result $key]
        set path [file join $root cells [dict get $sizes cell] sizes.tcl]
        if {[consize::size::writeChanged $path "[consize::size::text $sizes $source]\n"]} {
            lappend written $path
        }
    }
    variable columns
    set path [file join $root build shaper prediction.csv]
    file mkdir [file dirname $path]
    consize::spice::writeCsv $path "generated by consize size from $source" $columns [dict get $result rows]
    lappend written $path
    return $written
}

# ---------------------------------------------------------------------------
# the prediction against the sign-off benches
# ---------------------------------------------------------------------------

namespace eval consize::shaper {
    # figures set against the prediction: prediction column, bench, the
    # name the bench prints
    variable compared {
        peak_ns    shaper       peak_ns
        peak_gain  shaper       peak_gain
        offset_e   shaper       offset_e
        enc_e      shaper_noise enc_added_e
        idd_ua     shaper       idd_ua
        baseline_v shaper       baseline_v
    }
}

# Return the figures name = number that the run log at path prints, a
# dict; a missing file, or a figure line whose value is not a number, is
# an error.
proc consize::shaper::runFigures {path} {
    if {![file isfile $path]} {
        error "$path: no such run log"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} [string trim $line] -> name value]} {
            if {![consize::spice::isNumber $value]} {
                error "$path: $name = '$value' is not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Read the prediction CSV at path; return its rows, a dict corner -> row.
proc consize::shaper::readPrediction {path} {
    if {![file isfile $path]} {
        error "$path: no such prediction file"
    }
    set f [open $path r]
    set lines [lsearch -all -inline -not [split [string trim [read $f]] \n] {#*}]
    close $f
    set header [split [lindex $lines 0] ,]
    if {[lindex $header 0] ne "corner"} {
        error "$path: the header does not start with corner"
    }
    set rows [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path: a line of [llength $fields] fields under a header of [llength $header]"
        }
        set row [dict create]
        foreach k $header v $fields { dict set row $k $v }
        dict set rows [dict get $row corner] $row
    }
    return $rows
}

# Return the comparison of the prediction at path with the sign-off's run
# logs under folder (build/signoff/shaper/spec): one {corner figure
# predicted measured error_pct} per corner and figure; a corner or figure
# that either side lacks is an error.
proc consize::shaper::compare {path folder} {
    variable compared
    set result {}
    dict for {corner row} [readPrediction $path] {
        set logs [dict create]
        foreach {column bench name} $compared {
            if {![dict exists $logs $bench]} {
                dict set logs $bench [runFigures [file join $folder $bench $corner run.log]]
            }
            if {![dict exists $logs $bench $name]} {
                error "[file join $folder $bench $corner run.log]: no figure $name"
            }
            set measured [dict get $logs $bench $name]
            set predicted [dict get $row $column]
            lappend result [list $corner $column $predicted $measured \
                [expr {100.0 * ($predicted - $measured) / abs($measured)}]]
        }
    }
    return $result
}
