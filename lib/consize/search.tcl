# ---------------------------------------------------------------------------
# search.tcl    the sizing search that every block shares
# ---------------------------------------------------------------------------

# A block is a dict of its search's settings and commands:
#   grids      role -> {key {values}}: the candidates of each step
#   steps      {role figure ...}: the steps of one pass, in order
#   tolerance  figures within this fraction of the least count as equal
#   passesMax  passes at most; the last must change nothing
#   evaluate   command prefix: + choice figure -> dict feasible, why,
#              text and the figures that objective reads (figure: the
#              one the step minimises, which a block may leave out of the
#              candidate's feasibility)
#   objective  command prefix: + figure figures -> the number minimised
#   area       command prefix: + choice role -> the area that breaks a tie
#              among equal figures (the least wins; a block returns its
#              negative where the greatest should win)
#   describe   command prefix: + choice role -> a short text
#   keep       command prefix: + choice role -> 1 to keep a candidate
#   prefetch   command prefix: + candidates -> nothing (predictions made
#              ahead, in parallel), or empty

namespace eval consize::search {}

# Return the candidates of a step: the choices with every combination of
# the step's grid values, in grid order (the last key varies fastest).
proc consize::search::combinations {choice role grid} {
    set result [list $choice]
    dict for {key values} $grid {
        set next {}
        foreach c $result {
            foreach v $values {
                lappend next [dict set c $role $key $v]
            }
        }
        set result $next
    }
    return $result
}

# Return the candidate (a list) with the least element at index; the first
# of equal candidates is kept; empty for no candidate.
proc consize::search::pickLeast {candidates index} {
    set best {}
    foreach c $candidates {
        if {$best eq "" || [lindex $c $index] < [lindex $best $index]} {
            set best $c
        }
    }
    return $best
}

# Return the chosen one of scored candidates {choice figure text}: of those
# whose figure is within tolerance of the least, the one of least area (a
# command prefix called with the choice); the first of equals is kept;
# empty for none.
proc consize::search::choose {scored tolerance area} {
    set best [pickLeast $scored 1]
    if {$best eq ""} { return {} }
    set least [lindex $best 1]
    set near {}
    foreach c $scored {
        if {[lindex $c 1] <= $least + $tolerance * abs($least)} {
            lappend near [list {*}$c [{*}$area [lindex $c 0]]]
        }
    }
    lrange [pickLeast $near 3] 0 2
}

# Run one step of block's search: of the feasible candidates for role, the
# one chosen by their figure (see choose). Return {choice line}; error
# (refused) when no candidate is feasible, with the row, corner and figure
# that the first candidate in grid order fails.
proc consize::search::step {block choice role figure} {
    set all {}
    foreach c [combinations $choice $role [dict get $block grids $role]] {
        if {[{*}[dict get $block keep] $c $role]} { lappend all $c }
    }
    if {[dict get $block prefetch] ne ""} {
        {*}[dict get $block prefetch] $all
    }
    set scored {}
    set failed {}
    foreach c $all {
        set f [{*}[dict get $block evaluate] $c $figure]
        if {[dict get $f feasible]} {
            lappend scored [list $c [{*}[dict get $block objective] $figure $f] [dict get $f text]]
        } else {
            lappend failed [list $c [dict get $f why]]
        }
    }
    set area [list ::apply {{area role choice} {{*}$area $choice $role}} [dict get $block area] $role]
    finish $block $role [choose $scored [dict get $block tolerance] $area] $scored $failed
}

# Return {choice line} of a step's best candidate, or the refusal.
proc consize::search::finish {block role best scored failed} {
    set describe [dict get $block describe]
    if {$best eq ""} {
        lassign [lindex $failed 0] first why
        error [format "refused: %s (no %s of %d candidates is feasible; the first, %s)" \
            $why $role [llength $failed] [{*}$describe $first $role]]
    }
    lassign $best chosen value text
    list $chosen [format "%-12s %-28s %s (of %d candidates, %d feasible)" $role \
        [{*}$describe $chosen $role] $text [expr {[llength $scored] + [llength $failed]}] [llength $scored]]
}

# Run passes of block's steps from choice until one changes nothing.
# Return {choice lines}; error when passesMax passes do not settle.
proc consize::search::passes {block choice} {
    set lines {}
    for {set pass 1} {1} {incr pass} {
        set before $choice
        foreach {role figure} [dict get $block steps] {
            lassign [step $block $choice $role $figure] choice line
            lappend lines "pass $pass: $line"
        }
        if {$choice eq $before} break
        if {$pass == [dict get $block passesMax]} {
            error "refused: the search does not settle in [dict get $block passesMax] passes"
        }
    }
    list $choice $lines
}
