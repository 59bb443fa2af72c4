# ---------------------------------------------------------------------------
# synthetic_table.tcl    small device table from a closed-form model
# ---------------------------------------------------------------------------

# EKV-like drain current: weak inversion gives gm/ID = 1/(n UT), strong
# inversion falls as 1/sqrt(ID). sth and sfl hold fixed ratios to 4kT gm and
# gm^2, so that any look-up between rows can be checked by hand.
namespace eval synthetic {
    variable n        1.3
    variable ut       0.025852
    variable kprime   200e-6
    variable lambda   0.1
    variable gamma    0.8
    variable kf       1e-10
    variable fourKT   [expr {4 * 1.380649e-23 * 300.15}]
    variable lengths  {1e-06 2e-06}
    variable widths   {1e-06}
    variable vsbList  {0 0.3}
    variable vdsList  {0.3 0.6}
}

# Return the threshold voltage at vsb.
proc synthetic::vt {vsb} {
    expr {0.45 + 0.1 * $vsb}
}

# Return a dict of every numeric column at one bias.
proc synthetic::point {l wf vgs vds vsb} {
    variable n
    variable ut
    variable kprime
    variable lambda
    variable gamma
    variable kf
    variable fourKT
    set beta [expr {$kprime * $wf / $l}]
    set x [expr {($vgs - [vt $vsb]) / (2 * $n * $ut)}]
    set f [expr {log(1 + exp($x))}]
    set sigma [expr {1 / (1 + exp(-$x))}]
    set clm [expr {1 + $lambda * $vds}]
    set id [expr {2 * $n * $beta * $ut * $ut * $f * $f * $clm}]
    set gm [expr {2 * $beta * $ut * $f * $sigma * $clm}]
    set cgg [expr {1e-2 * $wf * $l}]
    dict create l $l wf $wf vgs $vgs vds $vds vsb $vsb id $id gm $gm \
        gds [expr {$lambda * $id / $clm}] gmb [expr {0.2 * $gm}] \
        cgg $cgg cgs [expr {0.7 * $cgg}] cgd [expr {0.1 * $cgg}] cdd [expr {0.2 * $cgg}] \
        vth [vt $vsb] vdsat [expr {2 * $n * $ut * $f / $sigma}] \
        gm_id [expr {$gm / $id}] id_w [expr {$id / $wf}] \
        ft [expr {$gm / (2 * 3.14159265358979 * $cgg)}] \
        sth [expr {$gamma * $fourKT * $gm}] sfl [expr {$kf * $gm * $gm}]
}

# Return the text of the table (nfet_01v8 at tt, 27 C) in the CSV format of
# consize characterise, vgs from 0 to 1 V in 50 mV steps.
proc synthetic::csv {} {
    variable lengths
    variable widths
    variable vsbList
    variable vdsList
    set columns {device corner temp l wf vgs vds vsb id gm gds gmb cgg cgs cgd cdd
        vth vdsat gm_id id_w ft sth sfl}
    set text "# synthetic table for the look-up tests\n[join $columns ,]\n"
    foreach l $lengths {
        foreach wf $widths {
            foreach vsb $vsbList {
                foreach vds $vdsList {
                    for {set k 0} {$k <= 20} {incr k} {
                        set vgs [expr {$k * 0.05}]
                        set p [point $l $wf $vgs $vds $vsb]
                        set row [list nfet_01v8 tt 27]
                        foreach c [lrange $columns 3 end] {
                            lappend row [format %.10g [dict get $p $c]]
                        }
                        append text [join $row ,] \n
                    }
                }
            }
        }
    }
    return $text
}
