package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-split-[pid]]
file delete -force $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit

test split-chunks-1 {points cut as evenly as can be, none past the size} -body {
    list [yards::char::chunks 10 4] [yards::char::chunks 8 4] [yards::char::chunks 3 50] [yards::char::chunks 0 5]
} -result {{{0 2} {3 5} {6 9}} {{0 3} {4 7}} {{0 2}} {}}

test split-chunks-2 {every point lands in exactly one deck} -body {
    set covered {}
    foreach range [yards::char::chunks 97 10] {
        lassign $range first last
        for {set i $first} {$i <= $last} {incr i} {
            lappend covered $i
        }
    }
    list [llength [yards::char::chunks 97 10]] [expr {$covered eq [lsort -integer -unique $covered]}] [llength $covered]
} -result {10 1 97}

test split-chunks-3 {a garbled count or size fails} -body {
    list [catch {yards::char::chunks 10 0}] [catch {yards::char::chunks x 4}] [catch {yards::char::chunks -1 4}]
} -result {1 1 1}

test split-size-1 {about two decks a worker, never below the least points of a deck} -body {
    list [yards::char::deck_size 784 2] [yards::char::deck_size 784 8] [yards::char::deck_size 60 8]
} -result {196 50 50}

# inv_1 on a three by three grid, once in one deck and once cut into decks of four points
set full sky130_fd_sc_hd__inv_1
yards::extract -cells inv_1 -support {} -out [file join $tmp build extract]
proc prepared {} {
    set state [yards::char::prepare $::full [file join $::tmp build extract $::full.c.spice]]
    set groups {}
    foreach group [dict get $state groups] {
        foreach key {index_1 kit_index_1} {
            dict set group $key {0.0231 0.2823 1.5}
        }
        foreach key {index_2 kit_index_2} {
            dict set group $key {0.0013 0.0061 0.0254}
        }
        lappend groups $group
    }
    dict set state groups $groups
    return [dict create $::full $state]
}
set whole [yards::char::run_tables [prepared] 2 "" 0]
set ::yards::char::deck_points 4
set split [yards::char::run_tables [prepared] 2 "" 0]
set ::yards::char::deck_points 50

test split-run-1 {records of a run cut into decks of four points equal those of one deck a pass} -body {
    set one [json::json2dict [yards::char::record_json [dict replace [dict get $whole $full] cell_leakage_power 0]]]
    set two [json::json2dict [yards::char::record_json [dict replace [dict get $split $full] cell_leakage_power 0]]]
    list [expr {[dict get $one groups] eq [dict get $two groups]}] [llength [dict get $one groups]]
} -result {1 1}

file delete -force $tmp
cleanupTests
