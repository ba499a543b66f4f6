package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [info script]] .. lib]
package require yards
set cases [file join [file dirname [file normalize [info script]]] cases]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-pins-[pid]]
file delete -force $work
file mkdir $work
set ::yards::state(build) $work
yards::load_kit

proc netlist {cell} {
    return [file join $::work extract [yards::kit::full_name $cell].$::yards::state(style).spice]
}

yards::extract -cells {inv_1 nand2_1 nor4b_1} -support {} -out [file join $work extract] -jobs 2

# states and deck text

test pins-state-1 {nand2_1 A switches Y with B high} -body {
    yards::pins::switching_state [yards::pins::bench nand2_1 [netlist nand2_1]] A
} -result {B 1}

test pins-state-2 {nor4b_1 A needs the other inputs low and D_N high} -body {
    yards::pins::switching_state [yards::pins::bench nor4b_1 [netlist nor4b_1]] A
} -result {B 0 C 0 D_N 1}

test pins-state-3 {nor4b_1 D_N switches Y with A, B and C low} -body {
    yards::pins::switching_state [yards::pins::bench nor4b_1 [netlist nor4b_1]] D_N
} -result {A 0 B 0 C 0}

test pins-deck-1 {default slew and smallest load of inv_1} -body {
    set text [dict get [yards::pins::capacitance_deck inv_1 [netlist inv_1]] text]
    list [regexp {at slew 0.0531329 ns} $text] [regexp {\ncn_y n_y 0 5e-16\n} $text] \
        [regexp {rise_charge integ i\(vn_a\) from=1e-10 to=1.88555e-10} $text]
} -result {1 1 1}

test pins-deck-2 {a slew that is not a positive time fails} -body {
    yards::pins::capacitance_deck inv_1 [netlist inv_1] -slew -0.1
} -returnCodes error -match glob -result {*-slew must be a positive time*}

test pins-deck-3 {a netlist without the cell fails} -body {
    yards::pins::capacitance_deck nand2_1 [netlist inv_1]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nand2_1 not in*}

test pins-deck-5 {a cell without three-state outputs keeps its deck, and so its cache entry} -body {
    set expected [string map [list @NETLIST@ [file normalize [netlist inv_1]] \
        @MODELS@ [yards::decks::models_line [yards::kit::record section]]] \
        [yards::read_file [file join $::cases inv_1.pincap.sp]]]
    expr {[dict get [yards::pins::capacitance_deck inv_1 [netlist inv_1]] text] eq $expected}
} -result 1

test pins-deck-4 {leakage deck holds every input state} -body {
    set text [dict get [yards::pins::leakage_deck nand2_1 [netlist nand2_1]] text]
    regexp -all {\nop\n} $text
} -result 4

# parsing

test pins-parse-1 {charges to capacitance in pF} -body {
    set result [yards::pins::capacitance_parse inv_1 {A {rise_charge -3.6e-15 fall_charge 3.24e-15}}]
    lmap value [dict values [dict get $result A]] {format %.4f $value}
} -result {0.0020 0.0018 0.0019}

test pins-parse-2 {a missing pin fails by name} -body {
    yards::pins::capacitance_parse nand2_1 {A {rise_charge -3.6e-15 fall_charge 3.24e-15}}
} -returnCodes error -result {yards: nand2_1 B: measure rise_charge missing from the results}

test pins-parse-3 {an empty measure fails} -body {
    yards::pins::capacitance_parse inv_1 {A {rise_charge -3.6e-15 fall_charge {}}}
} -returnCodes error -result {yards: inv_1 A: measure fall_charge failed ('')}

test pins-parse-4 {charge of the wrong sign fails} -body {
    yards::pins::capacitance_parse inv_1 {A {rise_charge 3.6e-15 fall_charge -3.24e-15}}
} -returnCodes error -match glob -result {*input charge of the wrong sign*}

test pins-parse-5 {leakage in nW per state and its mean} -body {
    set result [yards::pins::leakage_parse inv_1 {s0 {supply_current -1e-13} s1 {supply_current -2e-12}}]
    list [lmap entry [dict get $result states] {list [dict get $entry when] [format %.5f [dict get $entry value]]}] \
        [format %.5f [dict get $result cell_leakage_power]]
} -result {{{!A 0.00018} {A 0.00360}} 0.00189}

test pins-parse-6 {a missing leakage state fails} -body {
    yards::pins::leakage_parse nand2_1 {s0 {supply_current -1e-13} s1 {supply_current -1e-13} s3 {supply_current -1e-13}}
} -returnCodes error -result {yards: nand2_1 s2: measure supply_current missing from the results}

test pins-parse-7 {a garbled leakage value fails} -body {
    yards::pins::leakage_parse inv_1 {s0 {supply_current -1e-13} s1 {supply_current nan}}
} -returnCodes error -match glob -result {*s1: measure supply_current failed*}

test pins-parse-8 {admittance to charge over swing} -body {
    set results {}
    for {set index 0} {$index < 5} {incr index} {
        dict set results A b$index [expr {-2.0 * acos(-1) * 1e6 * 2e-15}]
    }
    format %.6f [yards::pins::admittance_parse inv_1 A $results 5]
} -result 0.002000

test pins-parse-9 {a missing bias point fails} -body {
    yards::pins::admittance_parse inv_1 A {A {b0 -1e-8 b1 -1e-8 b3 -1e-8}} 4
} -returnCodes error -result {yards: inv_1 A: measure b2 missing from the results}

test pins-parse-10 {an admittance that is not capacitive fails} -body {
    yards::pins::admittance_parse inv_1 A {A {b0 -1e-8 b1 1e-8 b2 -1e-8}} 3
} -returnCodes error -match glob -result {*no capacitive admittance at bias point 1*}

# agreement check

test pins-agree-1 {within a fraction: just inside on both sides} -body {
    list [yards::pins::agree 1.049 1.0 -within 0.05] [yards::pins::agree 0.951 1.0 -within 0.05]
} -result {1 1}

test pins-agree-2 {within a fraction: just past on both sides} -body {
    list [yards::pins::agree 1.051 1.0 -within 0.05] [yards::pins::agree 0.949 1.0 -within 0.05]
} -result {0 0}

test pins-agree-3 {a factor: just inside and just past in both orders} -body {
    list [yards::pins::agree 1.099 1.0 -factor 1.1] [yards::pins::agree 1.0 1.099 -factor 1.1] \
        [yards::pins::agree 1.101 1.0 -factor 1.1] [yards::pins::agree 1.0 1.101 -factor 1.1]
} -result {1 1 0 0}

test pins-agree-4 {an empty value fails} -body {
    yards::pins::agree "" 1.0 -within 0.05
} -returnCodes error -result {yards: agreement check: value is '', not a number}

test pins-agree-5 {a garbled reference fails} -body {
    yards::pins::agree 1.0 1.0e -factor 1.1
} -returnCodes error -result {yards: agreement check: reference is '1.0e', not a number}

test pins-agree-6 {a value that is not finite fails} -body {
    list [catch {yards::pins::agree nan 1.0 -factor 1.1}] [catch {yards::pins::agree 1.0 inf -within 0.1}]
} -result {1 1}

test pins-agree-7 {a zero value fails} -body {
    yards::pins::agree 0 1.0 -factor 1.1
} -returnCodes error -match glob -result {*needs positive values*}

test pins-agree-8 {an unknown mode or a bound out of range fails} -body {
    list [catch {yards::pins::agree 1 1 -near 0.1}] [catch {yards::pins::agree 1 1 -within 1.5}] \
        [catch {yards::pins::agree 1 1 -factor 0.9}]
} -result {1 1 1}

# simulation

set decks [list \
    [yards::pins::capacitance_deck inv_1 [netlist inv_1]] \
    [yards::pins::leakage_deck inv_1 [netlist inv_1]] \
    [dict replace [yards::pins::capacitance_deck inv_1 [netlist inv_1] -slew 1.5] name inv_1.slow] \
    [dict replace [yards::pins::capacitance_deck nand2_1 [netlist nand2_1] -slew 1.5] name nand2_1.slow] \
    [yards::pins::admittance_deck inv_1 [netlist inv_1] -pins A] \
    [yards::pins::admittance_deck nand2_1 [netlist nand2_1] -pins A]]
set devices [dict create]
foreach device [yards::pins::devices inv_1 [netlist inv_1]] {
    dict set devices [yards::pins::channel $device] $device
    lappend decks [yards::pins::device_deck inv_1.[dict get $device name] $device \
        [list [dict get [yards::pins::off_bias $device off] bias]]]
}
set results [yards::runner::run $decks -jobs 2 -label "pins test decks"]

proc off_leakage {channel} {
    set device [dict get $::devices $channel]
    return [yards::pins::off_leakage $device off [dict get $::results inv_1.[dict get $device name]]]
}

proc state_leakage {when} {
    foreach entry [dict get [yards::pins::leakage_parse inv_1 [dict get $::results inv_1.leakage]] states] {
        if {[dict get $entry when] eq $when} {
            return [dict get $entry value]
        }
    }
    error "no state $when"
}

test pins-run-1 {inv_1 A draws more charge on its rising edge, where the output falls within the ramp} -body {
    set values [dict get [yards::pins::capacitance_parse inv_1 [dict get $results inv_1.pincap]] A]
    expr {[dict get $values rise_capacitance] > 1.05 * [dict get $values fall_capacitance]}
} -result 1

test pins-run-2 {inv_1 leakage states} -body {
    set result [yards::pins::leakage_parse inv_1 [dict get $results inv_1.leakage]]
    set values [lmap entry [dict get $result states] {dict get $entry value}]
    list [lmap entry [dict get $result states] {dict get $entry when}] \
        [expr {abs([dict get $result cell_leakage_power] - ([lindex $values 0] + [lindex $values 1]) / 2.0) < 1e-12}]
} -result {{!A A} 1}

# At a 1.5 ns slew the input charge is the quasi-static one, so it must match the
# integral of the AC capacitance over the bias. Measured: inv_1 A 1.0055, nand2_1 A
# 1.0094. The bound is 5% and not tighter because the trapezoid over 37 bias points
# is coarse where the capacitance peaks at the switching threshold (0.75% on inv_1
# with 19 points) and the ramp, though slow, is not static.
foreach cell {inv_1 nand2_1} {
    test pins-second-$cell-1 "$cell A: slow transient against AC admittance within 5%" -body {
        set transient [dict get [yards::pins::capacitance_parse $cell [dict get $results $cell.slow]] A capacitance]
        set admittance [yards::pins::admittance_parse $cell A [dict get $results $cell.pincap_ac]]
        yards::pins::agree $transient $admittance -within 0.05
    } -result 1

    test pins-second-$cell-2 "$cell A: both edges' charge added fails the comparison" -body {
        set values [dict get [yards::pins::capacitance_parse $cell [dict get $results $cell.slow]] A]
        set doubled [expr {[dict get $values rise_capacitance] + [dict get $values fall_capacitance]}]
        set admittance [yards::pins::admittance_parse $cell A [dict get $results $cell.pincap_ac]]
        yards::pins::agree $doubled $admittance -within 0.05
    } -result 0
}

# With A low the nfet alone leaks, with A high the hvt pfet, about 13 times more.
# The other device sits at zero bias, so measured ratios are 1.0004 and 1.0000;
# the bound is a factor of 1.1.
test pins-second-leakage-1 {inv_1 !A against the off nfet alone} -body {
    yards::pins::agree [state_leakage !A] [off_leakage n] -factor 1.1
} -result 1

test pins-second-leakage-2 {inv_1 A against the off pfet alone} -body {
    yards::pins::agree [state_leakage A] [off_leakage p] -factor 1.1
} -result 1

test pins-second-leakage-3 {swapped states fail in both orders} -body {
    list [yards::pins::agree [state_leakage !A] [off_leakage p] -factor 1.1] \
        [yards::pins::agree [state_leakage A] [off_leakage n] -factor 1.1]
} -result {0 0}

test pins-second-leakage-4 {a device run without its supply-side current fails} -body {
    yards::pins::off_leakage [dict get $devices n] off {off {ig 0 is 1e-13 ib 0}}
} -returnCodes error -result {yards: X0 off: measure id missing from the results}

file delete -force $work
cleanupTests
