# ---------------------------------------------------------------------------
# va.test    csa.va hand checks and the va bench's measure blocks
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set vaBench [file join $root benches csa va.sp]
set vaSource [file join $root cells csa csa.va]
set osdi [file join $root build osdi csa.osdi]

source [file join $root tests benchlib.tcl]

# Return the default of a real parameter in csa.va; fail if there is none.
proc vaDefault {name} {
    set f [open $::vaSource r]
    set text [read $f]
    close $f
    if {![regexp -line "^\\s*parameter real $name\\s*=\\s*(\\S+)" $text -> value]
            || ![string is double -strict $value]} {
        error "csa.va: no default for $name"
    }
    return $value
}

# Return the deck of the model alone, with the .model line given parameters.
proc aloneDeck {params {electrons 4000}} {
    if {![file isfile $::osdi]} { error "$::osdi: no such file (run make)" }
    set map [list ".model csa_model csa_va" ".model csa_model csa_va $params"]
    if {$electrons != 4000} { lappend map "qe = 4000" "qe = $electrons" }
    if {$params eq ""} { set map [lrange $map 2 end] }
    caseText va_alone.sp $map
}

# Control lines: load the model, run stop seconds, then lines.
proc aloneControl {stop lines} {
    concat [list "pre_osdi $::osdi" "tran 0.1n $stop 0 2n"] $lines
}

# Gain in mV/fC of the model alone at 4 ke-.
proc aloneGain {name params} {
    set out [measureRun $name [aloneDeck $params] [aloneControl 420n {
        {let qc = 4000*1.602176634e-19}
        {meas tran base_v find v(OUT) at=19n}
        {meas tran peak_v max v(OUT) from=20n to=420n}
        {let gain_mv_per_fc = (peak_v - base_v)*1e3/(qc*1e15)}
        {print gain_mv_per_fc}
    }]]
    printed $out gain_mv_per_fc
}

# Time in us that OUT of the model alone spends 10 mV above its baseline at 20 ke-.
proc aloneRecovery {name params} {
    set out [measureRun $name [aloneDeck $params 20000] [aloneControl 40u {
        {meas tran base_v find v(OUT) at=19n}
        {meas tran t_up_s when v(OUT)=base_v+0.01 rise=1}
        {meas tran t_down_s when v(OUT)=base_v+0.01 fall=1}
        {let recovery_us = (t_down_s - t_up_s)*1e6}
        {print recovery_us}
    }]]
    printed $out recovery_us
}

# model hand checks
test va-1.1 {model: Cf = 10 fF without deficit gives 100 mV/fC within 1%} -body {
    near gain_mv_per_fc [aloneGain alone_cf10 "cf=10f deficit=0"] 100.0 0.01
} -result 1

test va-1.2 {model: Cf = 10 fF with its fitted deficit gives 100 (1 - deficit) mV/fC within 1%} -body {
    set deficit [vaDefault deficit]
    near gain_mv_per_fc [aloneGain alone_cf10_deficit "cf=10f"] [expr {100.0 * (1 - $deficit)}] 0.01
} -result 1

test va-1.3 {model: Cf = 10.2 fF gives a gain outside 1% of 100 mV/fC} -body {
    set v [aloneGain alone_cf102 "cf=10.2f deficit=0"]
    puts "gain_mv_per_fc: measured $v, 100 (1 - 1/1.02) = 1.96% below 100"
    expr {abs($v / 100.0 - 1) > 0.01}
} -result 1

test va-1.4 {model: the default Cf gives 1/Cf less the deficit, and OUT rises for electrons} -body {
    set cf [vaDefault cf]
    set hand [expr {1e-12 / $cf * (1 - [vaDefault deficit])}]
    set v [aloneGain alone_default ""]
    expr {$v > 0 && [near gain_mv_per_fc $v $hand 0.01]}
} -result 1

test va-1.5 {model: half the feedback current doubles the time over 10 mV at 20 ke-, within 2%} -body {
    set full [aloneRecovery recovery_full ""]
    set half [aloneRecovery recovery_half "i_feedback=[expr {[vaDefault i_feedback] / 2}]"]
    near "recovery ratio (half over full, $half / $full us)" [expr {$half / $full}] 2.0 0.02
} -result 1

test va-1.6 {model: the supply current is i_supply} -body {
    set out [measureRun alone_supply [aloneDeck ""] [aloneControl 30n {
        {meas tran idd_a find i(vdd) at=19n}
        {let idd_ua = -idd_a*1e6}
        {print idd_ua}
    }]]
    near idd_ua [printed $out idd_ua] [expr {[vaDefault i_supply] * 1e6}] 1e-6
} -result 1

test va-1.7 {model: an OSDI file that is not there makes ngspice fail and print no gain} -body {
    set deck [caseText va_alone.sp {}]
    set control {{pre_osdi /nonexistent/csa.osdi} {tran 0.1n 420n 0 2n} {print v(OUT)}}
    set code [catch {measureRun alone_no_osdi $deck $control} out]
    expr {$code != 0 || ![regexp {v\(out\)\s*=} $out]}
} -result 1

# The va bench's gain and rise block after a transient of two ideal RC steps.
proc stepControl {} {
    concat {{tran 0.1n 420n 0 0.1n} {let qc = 4000*1.602176634e-19}} \
        [measureBlock $::vaBench "va gain and rise"] {{print gain_err_pct rise_err_pct}}
}

# The va bench's recovery block after a transient of two decaying RC pulses.
proc decayControl {} {
    concat {{tran 1n 20u 0 2n}} [measureBlock $::vaBench "va recovery"] \
        {{print cell_recovery_us model_recovery_us recovery_err_pct}}
}

# bench measure blocks
test va-2.1 {bench: equal cell and model give 0% on gain and rise} -body {
    set out [measureRun pair_equal [caseText va_pair.sp {}] [stepControl]]
    set g [printed $out gain_err_pct]
    set r [printed $out rise_err_pct]
    puts "gain_err_pct $g, rise_err_pct $r"
    expr {$g < 1e-6 && $r < 1e-3}
} -result 1

test va-2.2 {bench: a model of twice the gain gives 100%, half the gain 50%} -body {
    set twice [printed [measureRun pair_twice [caseText va_pair.sp {{dmodel = 0.064} {dmodel = 0.128}}] \
        [stepControl]] gain_err_pct]
    set half [printed [measureRun pair_half [caseText va_pair.sp {{dmodel = 0.064} {dmodel = 0.032}}] \
        [stepControl]] gain_err_pct]
    expr {[near "gain_err_pct, twice" $twice 100.0 1e-4] && [near "gain_err_pct, half" $half 50.0 1e-4]}
} -result 1

test va-2.3 {bench: a model gain 10.1% above the cell is past the 10% limit} -body {
    set v [printed [measureRun pair_past [caseText va_pair.sp {{dmodel = 0.064} {dmodel = 0.070464}}] \
        [stepControl]] gain_err_pct]
    expr {[near gain_err_pct $v 10.1 1e-3] && $v > 10}
} -result 1

test va-2.4 {bench: rise of the model 1.2 and 1/1.2 times the cell's gives 20% and 16.7%} -body {
    set slow [printed [measureRun pair_slow [caseText va_pair.sp {{rmodel = 100k} {rmodel = 120k}}] \
        [stepControl]] rise_err_pct]
    set fast [printed [measureRun pair_fast [caseText va_pair.sp {{rcell  = 100k} {rcell  = 120k}}] \
        [stepControl]] rise_err_pct]
    expr {[near "rise_err_pct, slow model" $slow 20.0 0.01]
        && [near "rise_err_pct, fast model" $fast [expr {100 / 6.0}] 0.01]}
} -result 1

test va-2.5 {bench: time over 10 mV of 0.3 V decaying with 1 us is ln(30) us, model 1.5 us} -body {
    set out [measureRun decay [caseText va_decay.sp {{rmodel = 1meg} {rmodel = 1.5meg}}] \
        [decayControl]]
    set cell [printed $out cell_recovery_us]
    set model [printed $out model_recovery_us]
    set err [printed $out recovery_err_pct]
    set hand [expr {log(30)}]
    set handModel [expr {1.5 * log(0.3 / 0.01)}]
    expr {[near cell_recovery_us $cell $hand 0.005] && [near model_recovery_us $model $handModel 0.005]
        && [near recovery_err_pct $err [expr {100 * ($handModel / $hand - 1)}] 0.01]}
} -result 1

test va-2.6 {bench: a model that never rises makes the measure fail and print no error} -body {
    set code [catch {measureRun pair_flat [caseText va_pair.sp {{dmodel = 0.064} {dmodel = 0}}] \
        [stepControl]} out]
    puts "ngspice failed: $code"
    expr {$code != 0 || ![regexp {rise_err_pct\s*=\s*[-0-9.e+]+} $out]}
} -result 1

test va-2.7 {bench: extracting a block named nosuch fails} -body {
    measureBlock $vaBench nosuch
} -returnCodes error -match glob -result {*va.sp: no measure block 'nosuch'}

# fit of the dynamic parameters
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
set vaFit [file join $root benches csa va_fit.py]
set fitParams {tau_dominant 12e-9 tau_second 2e-9 deficit 0.02 c_tail 12e-15 c_mirror 25e-15
    v_pair 0.035 v_mirror 0.04}

# Write the model's OUT for 4 ke- and 20 ke- as a va run folder would hold them; return the folder.
proc syntheticRun {name params} {
    set folder [file join $::runBase $name]
    file mkdir $folder
    set line [join [lmap {k v} $params {string cat $k = $v}] " "]
    foreach {electrons stop file} {4000 6u out_4ke.txt 20000 20u out_20ke.txt} {
        measureRun ${name}_$electrons [aloneDeck $line $electrons] [aloneControl $stop [list \
            {set wr_singlescale} {set wr_vecnames} "wrdata [file join $folder $file] v(OUT) v(OUT)"]]
    }
    return $folder
}

# Run va_fit.py with args; return {exit-code output}.
proc runFit {args} {
    if {$::python eq ""} { error "PYTHON_EXE is not set" }
    set code [catch {exec $::python $::vaFit --osdi $::osdi {*}$args 2>@1} out]
    if {$code && [lindex $::errorCode 0] ne "CHILDSTATUS"} { error "va_fit.py did not run: $out" }
    list [expr {$code ? [lindex $::errorCode 2] : 0}] $out
}

test va-3.1 {fit: the model's own pulses give back its time constants and deficit within 3%} -body {
    lassign [runFit --run [syntheticRun fit_known $fitParams]] code out
    puts $out
    set fitted {}
    foreach k {tau_dominant tau_second deficit c_tail c_mirror v_pair v_mirror} {
        dict set fitted $k [printed $out $k]
    }
    set ok [expr {$code == 0}]
    foreach k {tau_dominant tau_second deficit} {
        set ok [expr {$ok && [near $k [dict get $fitted $k] [dict get $fitParams $k] 0.03]}]
    }
    # The recovery fixes each node's time constant C v / I, not C and v apart.
    foreach {c v} {c_tail v_pair c_mirror v_mirror} {
        set ok [expr {$ok && [near "$c * $v" [expr {[dict get $fitted $c] * [dict get $fitted $v]}] \
            [expr {[dict get $fitParams $c] * [dict get $fitParams $v]}] 0.03]}]
    }
    expr {$ok && [printed $out recovery_rms_pct] < 0.5 && [printed $out rise_rms_pct] < 0.5}
} -result 1

test va-3.2 {fit: a run folder without its pulses fails} -body {
    set folder [file join $runBase fit_empty]
    file mkdir $folder
    lassign [runFit --run $folder] code out
    puts $out
    expr {$code != 0 && [string match "*out_4ke.txt: no such file*" $out]}
} -result 1

test va-3.3 {fit: a garbled pulse file fails} -body {
    set folder [file join $runBase fit_garbled]
    file mkdir $folder
    foreach file {out_4ke.txt out_20ke.txt} {
        set f [open [file join $folder $file] w]
        puts $f "time v(OUT) v(OUT_VA)\n0 0.8 zero\n1e-9 0.8"
        close $f
    }
    lassign [runFit --run $folder] code out
    puts $out
    expr {$code != 0 && [string match "*out_4ke.txt: *" $out]}
} -result 1

cleanupTests
