package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [info script]] .. lib]
package require yards

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-hand-[pid]]
file delete -force $work
file mkdir $work
set ::yards::state(build) $work
yards::load_kit
set vdd [yards::kit::record vdd]

# hand formula

test hand-formula-1 {C (vdd / 2) / I_eff in ns} -body {
    format %.4f [yards::pins::hand_delay 0.01 3e-4 2e-4 1.8]
} -result 0.0360

test hand-formula-2 {the sign of a current does not matter} -body {
    format %.4f [yards::pins::hand_delay 0.01 -3e-4 -2e-4 1.8]
} -result 0.0360

test hand-formula-3 {a missing current fails} -body {
    yards::pins::hand_delay 0.01 "" 2e-4 1.8
} -returnCodes error -result {yards: hand delay: current at vdd is '', not a number}

test hand-formula-4 {a zero current or capacitance fails} -body {
    list [catch {yards::pins::hand_delay 0.01 0 0 1.8}] [catch {yards::pins::hand_delay 0 3e-4 2e-4 1.8}]
} -result {1 1}

# inv_1 from its extracted netlist

yards::extract -cells inv_1 -support {} -out [file join $work extract] -jobs 1
set netlist [file join $work extract [yards::kit::full_name inv_1].$::yards::state(style).spice]

test hand-net-1 {capacitance on Y from the netlist, in pF} -body {
    format %.6f [yards::pins::net_capacitance inv_1 $netlist Y]
} -result 0.000389

test hand-net-2 {a net that is not in the netlist fails} -body {
    yards::pins::net_capacitance inv_1 $netlist Z
} -returnCodes error -match glob -result {*net Z not in*}

# saturation currents of each device alone: Vgs = vdd, Vds = vdd and vdd / 2
set half [expr {$vdd / 2.0}]
set decks {}
set devices [dict create]
foreach device [yards::pins::devices inv_1 $netlist] {
    set channel [yards::pins::channel $device]
    dict set devices $channel $device
    if {$channel eq "n"} {
        set biases [list [list full $vdd $vdd 0 0] [list half $half $vdd 0 0]]
    } else {
        set biases [list [list full 0 0 $vdd $vdd] [list half $half 0 $vdd $vdd]]
    }
    lappend decks [yards::pins::device_deck inv_1.$channel $device $biases]
}
set currents [yards::runner::run $decks -jobs 2 -label "hand device decks"]

# The delay leaves out the drain junctions and the gate-drain overlap of both
# devices, about 1 fF against 9.9 fF, and the input slope, so it comes out short.
set load 0.0095
set capacitance [expr {$load + [yards::pins::net_capacitance inv_1 $netlist Y]}]
foreach {edge channel} {fall n rise p} {
    set deck [dict get $currents inv_1.$channel]
    set hand($edge) [yards::pins::hand_delay $capacitance \
        [yards::pins::measure inv_1.$channel $deck full id] [yards::pins::measure inv_1.$channel $deck half id] $vdd]
}
set measured [yards::char::measure_point inv_1 A Y 0.01 $load -netlists [file join $work extract]]

# Measured hand over simulated: 0.737 on the fall (31.8 against 43.2 ps) and
# 0.786 on the rise (73.3 against 93.3 ps). The bound is 35%, which a factor of
# 2 (1.47, 1.57) and a swapped edge (0.34, 1.70) both miss.
test hand-delay-1 {inv_1 fall against the nfet hand delay within 35%} -body {
    yards::pins::agree $hand(fall) [dict get $measured cell_fall] -within 0.35
} -result 1

test hand-delay-2 {inv_1 rise against the pfet hand delay within 35%} -body {
    yards::pins::agree $hand(rise) [dict get $measured cell_rise] -within 0.35
} -result 1

test hand-delay-3 {swapped edges fail in both orders} -body {
    list [yards::pins::agree $hand(fall) [dict get $measured cell_rise] -within 0.35] \
        [yards::pins::agree $hand(rise) [dict get $measured cell_fall] -within 0.35]
} -result {0 0}

test hand-delay-4 {twice or half the hand delay fails} -body {
    list [yards::pins::agree [expr {2.0 * $hand(fall)}] [dict get $measured cell_fall] -within 0.35] \
        [yards::pins::agree [expr {2.0 * $hand(rise)}] [dict get $measured cell_rise] -within 0.35] \
        [yards::pins::agree [expr {$hand(fall) / 2.0}] [dict get $measured cell_fall] -within 0.35] \
        [yards::pins::agree [expr {$hand(rise) / 2.0}] [dict get $measured cell_rise] -within 0.35]
} -result {0 0 0 0}

file delete -force $work
cleanupTests
