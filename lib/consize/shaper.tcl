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
