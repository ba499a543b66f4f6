package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

# one state at five points: delays and transitions in ns, the same for both edges
proc state {delays {transitions ""}} {
    if {$transitions eq ""} {
        set transitions $delays
    }
    lmap delay $delays transition $transitions {
        dict create cell_rise $delay rise_transition $transition cell_fall $delay fall_transition $transition
    }
}

# the slow state sits at 0.1 ns, where 0.5 % (0.5 ps) is the larger margin
set slow [state {0.1 0.1 0.1 0.1 0.1}]

test screen-1 {a state below by more than the margin at all five points is dropped, in either order} -body {
    set fast [state {0.0994 0.0994 0.0994 0.0994 0.09949}]
    list [yards::char::screen_states [list $slow $fast]] [yards::char::screen_states [list $fast $slow]]
} -result {0 1}

test screen-2 {just inside the margin at one of the five points keeps the state, in either order} -body {
    set close [state {0.0994 0.0994 0.0994 0.0994 0.099501}]
    list [yards::char::screen_states [list $slow $close]] [yards::char::screen_states [list $close $slow]]
} -result {{0 1} {0 1}}

test screen-3 {a transition within the margin keeps a state whose delay is well below} -body {
    set slowTransition [state {0.09 0.09 0.09 0.09 0.09} {0.1 0.1 0.1 0.1 0.1}]
    list [yards::char::screen_states [list $slow $slowTransition]]
} -result {{0 1}}

test screen-4 {the 0.2 ps floor holds for short delays} -body {
    set short [state {0.010 0.010 0.010 0.010 0.010}]
    list [yards::char::screen_states [list $short [state {0.0098 0.0098 0.0098 0.0098 0.00979}]]] \
        [yards::char::screen_states [list $short [state {0.00979 0.00979 0.00979 0.00979 0.00979}]]]
} -result {{0 1} 0}

test screen-5 {a group whose states cross over keeps every state} -body {
    yards::char::screen_states [list [state {0.1 0.2 0.1 0.2 0.15}] [state {0.2 0.1 0.2 0.1 0.15}] [state {0.1 0.1 0.2 0.2 0.16}]]
} -result {0 1 2}

test screen-6 {each state is judged against the slowest at each point, not against one state} -body {
    # state 2 is the slowest at points 0 to 3 and state 0 at point 4; state 1 is below both everywhere
    yards::char::screen_states [list [state {0.1 0.1 0.1 0.1 0.3}] [state {0.05 0.05 0.05 0.05 0.05}] [state {0.2 0.2 0.2 0.2 0.2}]]
} -result {0 2}

test screen-7 {a missing value, unequal point counts and no state fail} -body {
    list [catch {yards::char::screen_states [list $slow [lrange $slow 0 3]]}] \
        [catch {yards::char::screen_states [list $slow [lreplace $slow 2 2 [dict create cell_rise 0.1]]]}] \
        [catch {yards::char::screen_states {}}] \
        [catch {yards::char::screen_states [list $slow [lreplace $slow 1 1 [dict create cell_rise abc rise_transition 0.1 cell_fall 0.1 fall_transition 0.1]]]}]
} -result {1 1 1 1}

test screen-8 {the five screening points are the kit index's corners and its middle} -body {
    yards::char::screening_points [dict create kit_index_1 {0.01 0.05 0.2 1.5} kit_index_2 {0.001 0.01 0.1}]
} -result {0.01 0.001 0.01 0.1 1.5 0.001 1.5 0.1 0.2 0.01}

# mux2i_2 A0 to Y on a three by three grid: a screened run against every state on the whole grid
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-screen-[pid]]
file delete -force $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit
set full sky130_fd_sc_hd__mux2i_2
yards::extract -cells mux2i_2 -support {} -out [file join $tmp build extract]

proc prepared {} {
    set state [yards::char::prepare $::full [file join $::tmp build extract $::full.c.spice]]
    set groups {}
    foreach group [dict get $state groups] {
        if {[dict get $group related_pin] ne "A0"} {
            continue
        }
        foreach key {index_1 kit_index_1} {
            dict set group $key {0.01 0.1224740000 1.5}
        }
        foreach key {index_2 kit_index_2} {
            dict set group $key {0.0005 0.0042 0.0338845}
        }
        lappend groups $group
    }
    dict set state groups $groups
    return [dict create $::full $state]
}

set screened [yards::char::run_tables [prepared] 2 "" 0]
set every [prepared]
set grid {}
foreach slew {0.01 0.1224740000 1.5} {
    foreach load {0.0005 0.0042 0.0338845} {
        lappend grid [list $slew $load ""]
    }
}
set every [yards::char::simulate $every [yards::char::requests_for $every [dict create $full [dict create A0-Y-negative $grid]] ""] 2 "" every]
set group [lindex [dict get $screened $full groups] 0]
set allStates [lindex [dict get $every $full groups] 0]
puts "mux2i_2 A0 to Y: screening kept {[dict get $group screening kept]}, dropped {[dict get $group screening dropped]}"

test screen-run-1 {the screened tables equal the slowest of every state on the whole grid} -body {
    set differ {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        if {[dict get $group $name] ne [yards::char::table [dict get $every $full] $allStates $name]} {
            lappend differ $name
        }
    }
    list [llength [dict get $allStates states]] $differ
} -result {2 {}}

file delete -force $tmp
cleanupTests
