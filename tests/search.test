# ---------------------------------------------------------------------------
# search.test    the shared sizing search on a toy block
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require consize

# toy block: roles x {a b} and y {k}; figure (a - 3)^2 + (b - 2)^2, plus 1
# where k < 2; infeasible where a + b > limit; area a b, and the negative k
# for the mirror role y (the greatest wins among equals)
namespace eval toy {
    variable limit 100
}
proc toy::evaluate {choice figure} {
    variable limit
    set a [dict get $choice x a]
    set b [dict get $choice x b]
    set y [dict get $choice y k]
    set f [expr {($a - 3) ** 2 + ($b - 2) ** 2 + ($y < 2 ? 1 : 0)}]
    if {$a + $b > $limit} {
        return [dict create feasible 0 why "row sum: $a + $b > $limit" text ""]
    }
    dict create feasible 1 why "" text "f $f" f $f
}
proc toy::objective {figure figures} { dict get $figures $figure }
proc toy::area {choice role} {
    expr {$role eq "y" ? -[dict get $choice y k] : [dict get $choice x a] * [dict get $choice x b]}
}
proc toy::describe {choice role} { dict get $choice $role }
proc toy::keep {choice role} { expr {[dict get $choice x a] != 5} }
proc toy::block {} {
    dict create grids {x {a {1 2 3 4 5} b {1 2 3}} y {k {1 2 3 4}}} steps {x f y f} tolerance 0.01 \
        passesMax 4 evaluate toy::evaluate objective toy::objective area toy::area \
        describe toy::describe keep toy::keep prefetch {}
}

test search-1.1 {combinations in grid order, the last key fastest} -body {
    lmap c [consize::search::combinations {x {a 0 b 0}} x {a {1 2} b {7 8}}] { dict get $c x }
} -result {{a 1 b 7} {a 1 b 8} {a 2 b 7} {a 2 b 8}}

test search-1.2 {pickLeast: the least in both orders, the first of equals} -body {
    list [lindex [consize::search::pickLeast {{p 2.0} {q 1.0}} 1] 0] \
        [lindex [consize::search::pickLeast {{q 1.0} {p 2.0}} 1] 0] \
        [lindex [consize::search::pickLeast {{p 1.0} {q 1.0}} 1] 0] \
        [lindex [consize::search::pickLeast {{q 1.0} {p 1.0}} 1] 0]
} -result {q q p q}

test search-1.3 {choose: of figures within the tolerance, the least area, in both orders} -body {
    set area {::apply {{c} {dict get $c area}}}
    set a {{area 5} 10.0 a}
    set b {{area 2} 10.05 b}
    set c {{area 1} 10.2 c}
    list [lindex [consize::search::choose [list $a $b $c] 0.01 $area] 2] \
        [lindex [consize::search::choose [list $c $b $a] 0.01 $area] 2] \
        [lindex [consize::search::choose [list $a $c] 0.01 $area] 2] \
        [consize::search::choose {} 0.01 $area]
} -result {b b a {}}

test search-1.4 {passes settle at the grid's optimum; the mirror role takes the greatest of equals} -body {
    lassign [consize::search::passes [toy::block] {x {a 1 b 1} y {k 1}}] choice lines
    list $choice [llength $lines]
} -result {{x {a 3 b 2} y {k 4}} 4}

test search-1.5 {a step whose every candidate is infeasible is refused with the first one's row} -body {
    set toy::limit 1
    consize::search::step [toy::block] {x {a 1 b 1} y {k 1}} x f
} -cleanup {
    set toy::limit 100
} -returnCodes error -result {refused: row sum: 1 + 1 > 1 (no x of 12 candidates is feasible; the first, a 1 b 1)}

test search-1.6 {a search that does not settle within passesMax is refused} -body {
    consize::search::passes [dict replace [toy::block] passesMax 1] {x {a 1 b 1} y {k 1}}
} -returnCodes error -result {refused: the search does not settle in 1 passes}

test search-1.7 {keep leaves candidates out before they are evaluated} -body {
    lassign [consize::search::step [toy::block] {x {a 1 b 1} y {k 5}} x f] choice line
    list [dict get $choice x] [regexp {of 12 candidates, 12 feasible} $line]
} -result {{a 3 b 2} 1}

cleanupTests
