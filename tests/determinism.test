package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-determinism-[pid]]
file delete -force $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit
set full sky130_fd_sc_hd__fa_1
set netlists [yards::plain::netlists -cells fa_1 -out [file join $tmp build plain]]
set style $::yards::state(style)
set ::yards::state(style) plain

# CIN to COUT, then A to SUM (negative), at the least slew and the least and greatest load
proc prepared {} {
    set state [yards::char::prepare $::full [dict get $::netlists $::full]]
    set groups {}
    foreach group [dict get $state groups] {
        if {[dict get $group name] ni {CIN-COUT-positive A-SUM-negative}} {
            continue
        }
        dict set group index_1 [lrange [dict get $group index_1] 0 0]
        dict set group index_2 [list [lindex [dict get $group index_2] 0] [lindex [dict get $group index_2] end]]
        lappend groups $group
    }
    dict set state groups $groups
    return [dict create $::full $state]
}

# The 8 points of a pass run in one deck at 50 points, and in two at 4, where the second deck
# starts with the SUM points and so without the last COUT load of the first.
proc measured {deckPoints} {
    set ::yards::char::deck_points $deckPoints
    set work [prepared]
    set points {}
    foreach group [dict get $work $::full groups] {
        set list {}
        foreach slew [dict get $group index_1] {
            foreach load [dict get $group index_2] {
                lappend list [list $slew $load ""]
            }
        }
        dict set points $::full [dict get $group name] $list
    }
    set work [yards::char::simulate $work [yards::char::requests_for $work $points ""] 2 "" grid]
    set ::yards::char::deck_points 50
    set result {}
    dict for {key values} [dict get $work $::full measured] {
        dict set result $key [lsort -stride 2 -index 0 $values]
    }
    return [lsort -stride 2 -index 0 $result]
}

test determinism-cut-1 {eight points make one deck at 50 points a deck and two at 4} -body {
    set sizes {}
    foreach least {50 4} {
        set ::yards::char::deck_points $least
        lappend sizes [yards::char::chunks 8 [yards::char::deck_size 8 2]]
    }
    set ::yards::char::deck_points 50
    set sizes
} -result {{{0 7}} {{0 3} {4 7}}}

set whole [measured 50]
set split [measured 4]

test determinism-run-1 {fa_1 points give the same values in one deck a pass and in two} -body {
    set failed [llength [lmap {key values} $whole {expr {[dict get $values failed] eq "" ? [continue] : $key}}]]
    list [dict size $whole] $failed [expr {$whole eq $split}]
} -result {8 0 1}

test determinism-alters-1 {each point loads one output and sets every other back to 1 fF} -body {
    list [yards::char::output_alters $full "" SUM 0.0123] [yards::char::output_alters $full c1_ COUT 0.2]
} -result {{{alter cn_cout c = 1e-15} {alter cn_sum c = 1.23e-14}} {{alter cc1_n_cout c = 2e-13} {alter cc1_n_sum c = 1e-15}}}

test determinism-alters-2 {a three-state output gets its pull back, or the point's own} -body {
    set ebufn sky130_fd_sc_hd__ebufn_4
    list [yards::char::output_alters $ebufn "" Z 0.05] [yards::char::output_alters $ebufn "" Z 0.05 1.8 10000]
} -result {{{alter cn_z c = 5e-14} {alter vpulln_z dc = 0} {alter rpulln_z r = 1e9}} {{alter cn_z c = 5e-14} {alter vpulln_z dc = 1.8} {alter rpulln_z r = 10000}}}

test determinism-alters-3 {an input or an unknown pin as the loaded output fails} -body {
    list [catch {yards::char::output_alters $full "" A 0.01} message] $message \
        [catch {yards::char::output_alters $full "" Q 0.01}]
} -result {1 {yards: fa_1: A is not an output of the cell} 1}

set ::yards::state(style) $style
file delete -force $tmp
cleanupTests
