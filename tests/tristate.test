package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-tristate-[pid]]
file delete -force $work
file mkdir $work
set ::yards::state(build) [file join $work build]
yards::load_kit

proc netlist {cell} {
    return [file join $::work build extract [yards::kit::full_name $cell].$::yards::state(style).spice]
}

yards::extract -cells {ebufn_4 inv_1} -support {} -out [file join $work build extract] -jobs 2
set netlist [netlist ebufn_4]

proc bench {} {
    return [yards::pins::bench ebufn_4 $::netlist]
}

# pins and states

test tristate-pins-1 {ebufn_4 has Z as its one three-state output, inv_1 none} -body {
    list [yards::pins::three_state_pins [bench]] \
        [yards::pins::three_state_pins [yards::pins::bench inv_1 [netlist inv_1]]]
} -result {Z {}}

test tristate-state-1 {driver of Z off with TE_B high, on with TE_B low} -body {
    list [yards::pins::driver_state [bench] Z off] [yards::pins::driver_state [bench] Z on]
} -result {{A 0 TE_B 1} {A 0 TE_B 0}}

test tristate-state-2 {an unknown driver level fails} -body {
    yards::pins::driver_state [bench] Z disabled
} -returnCodes error -result {yards: -driver is off or on, not 'disabled'}

test tristate-state-3 {an input is not a three-state pin} -body {
    yards::pins::driver_state [bench] A off
} -returnCodes error -result {yards: ebufn_4: pin A is not a three-state output}

test tristate-slew-1 {Z takes the third slew of the arcs into it} -body {
    yards::pins::default_slew [bench] Z
} -result 0.0531329000

# transient deck

test tristate-deck-1 {Z driven through the switched resistor with its driver off and no load} -body {
    set text [dict get [yards::pins::capacitance_deck ebufn_4 $netlist] text]
    list [regexp {\nvn_z n_z_drive 0 pwl\(} $text] [regexp {\nrn_z n_z_drive n_z 1e12\n} $text] \
        [regexp {\* Z at slew 0.0531329 ns, driver off at !A&TE_B\n} $text] \
        [regexp {alter @vn_te_b\[pwl\] = \[ 0 1.8 1e-10 1.8 [^]]*\]\nalter rn_z = 1\nalter cn_z = 0\n} $text] \
        [regexp {rise_charge integ i\(vn_z\) from=1e-10 to=1.27611e-09} $text] \
        [regexp {alter cn_z = 5.7039e-15\nalter rn_z = 1e12\n} $text]
} -result {1 1 1 1 1 1}

test tristate-deck-2 {the input probes come before Z, so they see the pin free} -body {
    set text [dict get [yards::pins::capacitance_deck ebufn_4 $netlist] text]
    expr {[string first "* TE_B at slew" $text] < [string first "* Z at slew" $text]}
} -result 1

# AC deck

test tristate-ac-1 {TE_B high with the driver off, low with it on, and Z without its load} -body {
    set off [dict get [yards::pins::tristate_admittance_deck ebufn_4 $netlist -points 3] text]
    set on [dict get [yards::pins::tristate_admittance_deck ebufn_4 $netlist -points 3 -driver on] text]
    list [regexp {alter vn_te_b dc = 1.8\n} $off] [regexp {alter vn_te_b dc = 0\n} $on] \
        [regexp {\ncn_z } $off] [regexp -all {\nac lin 1 } $off] [regexp {\nvn_z n_z 0 dc 0 ac 0\n} $off]
} -result {1 1 0 3 1}

test tristate-ac-2 {a cell without a three-state output fails} -body {
    yards::pins::tristate_admittance_deck inv_1 [netlist inv_1]
} -returnCodes error -result {yards: inv_1 has no three-state output}

test tristate-ac-3 {an input asked for as a three-state pin fails} -body {
    yards::pins::tristate_admittance_deck ebufn_4 $netlist -pins A
} -returnCodes error -result {yards: ebufn_4 has no three-state output A}

test tristate-ac-4 {too few bias points fail} -body {
    yards::pins::tristate_admittance_deck ebufn_4 $netlist -points 2
} -returnCodes error -result {yards: -points must be a count of at least 3, not '2'}

# parsing

test tristate-parse-1 {Z charge to capacitance next to the inputs} -body {
    set results {A {rise_charge -4e-15 fall_charge 4e-15} TE_B {rise_charge -1.2e-14 fall_charge 1.2e-14}
        Z {rise_charge -1.44e-14 fall_charge 1.26e-14}}
    set result [yards::pins::capacitance_parse ebufn_4 $results]
    list [dict keys $result] [lmap value [dict values [dict get $result Z]] {format %.4f $value}]
} -result {{A TE_B Z} {0.0080 0.0070 0.0075}}

test tristate-parse-2 {a missing Z measure fails naming the pin} -body {
    yards::pins::capacitance_parse ebufn_4 {A {rise_charge -4e-15 fall_charge 4e-15}
        TE_B {rise_charge -1.2e-14 fall_charge 1.2e-14} Z {rise_charge -1.44e-14}}
} -returnCodes error -result {yards: ebufn_4 Z: measure fall_charge missing from the results}

test tristate-parse-3 {Z charge of the wrong sign fails} -body {
    yards::pins::capacitance_parse ebufn_4 {A {rise_charge -4e-15 fall_charge 4e-15}
        TE_B {rise_charge -1.2e-14 fall_charge 1.2e-14} Z {rise_charge 1.44e-14 fall_charge 1.26e-14}}
} -returnCodes error -match glob -result {yards: ebufn_4 Z: output charge of the wrong sign*}

proc admittance {susceptance conductance count} {
    set results {}
    for {set index 0} {$index < $count} {incr index} {
        dict set results Z b$index $susceptance
        dict set results Z g$index $conductance
    }
    return $results
}

test tristate-parse-4 {susceptance and apparent capacitance over the sweep} -body {
    set omega [expr {2.0 * acos(-1) * 1e6}]
    set result [yards::pins::tristate_admittance_parse ebufn_4 Z \
        [admittance [expr {-$omega * 8e-15}] [expr {$omega * 6e-15}] 5] 5]
    list [format %.6f [dict get $result capacitance]] [format %.6f [dict get $result apparent]]
} -result {0.008000 0.010000}

test tristate-parse-5 {a missing conductance point fails naming the pin} -body {
    set results [admittance -5e-8 1e-11 3]
    dict unset results Z g1
    yards::pins::tristate_admittance_parse ebufn_4 Z $results 3
} -returnCodes error -result {yards: ebufn_4 Z: measure g1 missing from the results}

test tristate-parse-6 {a garbled susceptance fails} -body {
    set results [admittance -5e-8 1e-11 3]
    dict set results Z b2 ""
    yards::pins::tristate_admittance_parse ebufn_4 Z $results 3
} -returnCodes error -result {yards: ebufn_4 Z: measure b2 failed ('')}

# comparison

test tristate-agree-1 {just inside 10% with the transient above and below} -body {
    list [yards::pins::three_state_agree 1.0999 {capacitance 1.0 apparent 1.0} 0.10] \
        [yards::pins::three_state_agree 1.0 {capacitance 1.111 apparent 1.111} 0.10]
} -result {1 1}

test tristate-agree-2 {just past 10% with the transient above and below} -body {
    list [yards::pins::three_state_agree 1.1001 {capacitance 1.0 apparent 1.0} 0.10] \
        [yards::pins::three_state_agree 1.0 {capacitance 1.1112 apparent 1.1112} 0.10]
} -result {0 0}

test tristate-agree-3 {either figure past the bound fails} -body {
    list [yards::pins::three_state_agree 1.0 {capacitance 1.0 apparent 1.2} 0.10] \
        [yards::pins::three_state_agree 1.0 {capacitance 1.2 apparent 1.0} 0.10]
} -result {0 0}

test tristate-agree-4 {an admittance result without its apparent figure fails} -body {
    yards::pins::three_state_agree 1.0 {capacitance 1.0} 0.10
} -returnCodes error -result {yards: three-state check: the admittance result has no apparent}

test tristate-agree-5 {a garbled admittance result fails} -body {
    yards::pins::three_state_agree 1.0 {capacitance} 0.10
} -returnCodes error -result {yards: three-state check: the admittance result has no capacitance}

test tristate-agree-6 {an empty transient figure fails} -body {
    yards::pins::three_state_agree "" {capacitance 1.0 apparent 1.0} 0.10
} -returnCodes error -result {yards: agreement check: value is '', not a number}

# simulation

set decks [list \
    [yards::pins::capacitance_deck ebufn_4 $netlist] \
    [dict replace [yards::pins::capacitance_deck ebufn_4 $netlist -slew 1.5] name ebufn_4.slow] \
    [yards::pins::tristate_admittance_deck ebufn_4 $netlist] \
    [dict replace [yards::pins::tristate_admittance_deck ebufn_4 $netlist -driver on] name ebufn_4.driven]]
set results [yards::runner::run $decks -jobs 2 -label "tristate test decks"]

proc transient {deck} {
    return [dict get [yards::pins::capacitance_parse ebufn_4 [dict get $::results $deck]] Z capacitance]
}

proc admittance_result {deck} {
    return [yards::pins::tristate_admittance_parse ebufn_4 Z [dict get $::results $deck]]
}

test tristate-run-1 {Z is measured on both edges with the driver off} -body {
    set values [dict get [yards::pins::capacitance_parse ebufn_4 [dict get $results ebufn_4.pincap]] Z]
    expr {[dict get $values rise_capacitance] > 0 && [dict get $values fall_capacitance] > 0}
} -result 1

# With TE_B high and A low, the output nfets are on and tie Z to their floating
# source node, which follows Z up to about vdd minus a threshold. At a 1.5 ns slew
# the charge is the quasi-static one: measured 0.00824 pF against 0.00855 pF from
# the susceptance and from |Y|, ratio 0.964.
test tristate-second-1 {Z at 1.5 ns against the AC admittance with the driver off, within 10%} -body {
    yards::pins::three_state_agree [transient ebufn_4.slow] [admittance_result ebufn_4.tristate_ac] 0.10
} -result 1

# At the default slew the floating node of the output stack keeps charging through
# the output nfets after the ramp; a window that closed with the ramp gave 0.00754 pF
# (ratio 0.882), so the window of a three-state pin runs until it has settled.
test tristate-second-2 {Z at the default slew against the AC admittance with the driver off, within 10%} -body {
    yards::pins::three_state_agree [transient ebufn_4.pincap] [admittance_result ebufn_4.tristate_ac] 0.10
} -result 1

# With TE_B swapped low the susceptance figure is 0.00879 pF, within 3% of the
# disabled one, but the driver's output conductance lifts |Y| / (2 pi f) to about 62 pF.
test tristate-second-3 {Z with the enable level swapped fails the comparison} -body {
    yards::pins::three_state_agree [transient ebufn_4.slow] [admittance_result ebufn_4.driven] 0.10
} -result 0

test tristate-second-4 {the driven apparent figure is far more than 10% above the disabled one} -body {
    expr {[dict get [admittance_result ebufn_4.driven] apparent] > 100.0 * [dict get [admittance_result ebufn_4.tristate_ac] apparent]}
} -result 1

file delete -force $work
cleanupTests
