package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-nominal-[pid]]
file delete -force $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit

# inv_1 on a two by two grid, 24 samples at every entry
set full sky130_fd_sc_hd__inv_1
yards::extract -cells inv_1 -support {} -out [file join $tmp build extract]
set state [yards::char::prepare $full [file join $tmp build extract $full.c.spice]]
set groups {}
foreach group [dict get $state groups] {
    foreach key {index_1 kit_index_1} {
        dict set group $key {0.0231 1.5}
    }
    foreach key {index_2 kit_index_2} {
        dict set group $key {0.0013 0.0254}
    }
    lappend groups $group
}
dict set state groups $groups
set work [yards::char::run_tables [dict create $full $state] 2 "" 0]
set work [yards::char::run_pins $work 2 ""]
set work [yards::mc::run $work 24 11 ci 2 ""]
set state [dict get $work $full]
set group [lindex [dict get $state groups] 0]
set record [lindex [dict get [json::json2dict [yards::char::record_json $state]] groups] 0]

# A falls at 1.5 ns into 1.3 fF: the output rises late on a slow ramp, where the samples' mean
# lies well off the nominal run
set slew 1.5
set load 0.0013
set nominal [dict get [yards::char::slowest $state $group $slew $load] cell_rise]
set mean [lindex [dict get $group sigma mean cell_rise] 1 0]
set spread [lindex [dict get $group sigma plain cell_rise] 1 0]
set error [expr {$spread / sqrt(24)}]
set written [lindex [dict get $record cell_rise] 1 0]
puts [format "inv_1 A to Y cell_rise at %s ns, %s pF: nominal run %.4f ps, Monte Carlo mean %.4f ps, its sampling error %.4f ps, written %.4f ps" \
    $slew $load [expr {$nominal * 1000}] [expr {$mean * 1000}] [expr {$error * 1000}] [expr {$written * 1000}]]

test nominal-1 {at this entry the Monte Carlo mean and the nominal run differ by more than the mean's sampling error} -body {
    expr {abs($mean - $nominal) > $error}
} -result 1

test nominal-2 {the written cell_rise is the nominal run's value, not the Monte Carlo mean} -body {
    list [expr {$written == [format %.7g $nominal]}] [expr {abs($written - $mean) > $error}]
} -result {1 1}

# the same at 1.5 ns into 25.4 fF on the fall transition, where the two lie further apart
set nominalFall [dict get [yards::char::slowest $state $group 1.5 0.0254] fall_transition]
set meanFall [lindex [dict get $group sigma mean fall_transition] 1 1]
set errorFall [expr {[lindex [dict get $group sigma plain fall_transition] 1 1] / sqrt(24)}]
set writtenFall [lindex [dict get $record fall_transition] 1 1]
puts [format "inv_1 A to Y fall_transition at 1.5 ns, 0.0254 pF: nominal run %.4f ps, Monte Carlo mean %.4f ps, its sampling error %.4f ps, written %.4f ps" \
    [expr {$nominalFall * 1000}] [expr {$meanFall * 1000}] [expr {$errorFall * 1000}] [expr {$writtenFall * 1000}]]

test nominal-3 {the written fall_transition is the nominal run's value where the mean lies two sampling errors off} -body {
    list [expr {abs($meanFall - $nominalFall) > $errorFall}] [expr {$writtenFall == [format %.7g $nominalFall]}]
} -result {1 1}

file delete -force $tmp
cleanupTests
