package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-energy-[pid]]
file delete -force $tmp
file mkdir $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit
set vdd [yards::kit::record vdd]
set slew 0.0531
set load 0.0095

proc finite {value} {
    expr {$value == $value && abs($value) < 1e300}
}

# energies in pJ agree within 5 % of the reference or 0.1 fJ, whichever is larger
proc energy_agrees {value reference} {
    foreach number [list $value $reference] {
        if {![string is double -strict $number] || ![finite $number]} {
            error "energy '$number' is not a number"
        }
    }
    expr {abs($value - $reference) <= max(0.05 * abs($reference), 1e-4)}
}

test energy-bound-1 {4.9 % passes and 5.1 % fails, either side} -body {
    list [energy_agrees 0.01049 0.01] [energy_agrees 0.00951 0.01] \
        [energy_agrees 0.01051 0.01] [energy_agrees 0.00949 0.01]
} -result {1 1 0 0}

test energy-bound-2 {the 0.1 fJ floor around a small energy} -body {
    list [energy_agrees -0.00039 -0.0003] [energy_agrees -0.00021 -0.0003] \
        [energy_agrees -0.00041 -0.0003] [energy_agrees -0.00019 -0.0003]
} -result {1 1 0 0}

test energy-bound-3 {a failed measure or a nan fails} -body {
    list [catch {energy_agrees "" 0.01}] [catch {energy_agrees 0.01 nan}] [catch {energy_agrees abc 0.01}]
} -result {1 1 1}

yards::extract -cells {inv_1} -out [file join $tmp build extract]
set netlist [file join $tmp build extract [yards::kit::full_name inv_1].$::yards::state(style).spice]

# second method: the load hangs on a 0 V source, so the charge into it is measured, not assumed.
# The output rises first (input falls at 0.5 ns) and falls at 4 ns. Each 1.55 ns edge window is
# followed by a quiet window of the same length whose supply charge is the leakage to subtract.
set ramp [expr {$slew * [yards::kit::header slew_derate_from_library] * 100.0 / ([yards::kit::header slew_upper_threshold_pct_fall] - [yards::kit::header slew_lower_threshold_pct_fall])}]
set record [yards::kit::cell inv_1]
set connections {}
foreach port [yards::kit::ports inv_1] {
    if {[dict exists $record pg_pins $port]} {
        lappend connections [expr {[dict get $record pg_pins $port pg_type] in {primary_power nwell} ? "vpwr" : "vgnd"}]
    } else {
        lappend connections [dict get {A n_in Y n_out} $port]
    }
}
set input [list 0 $vdd 0.5n $vdd [format %.6gn [expr {0.5 + $ramp}]] 0 4n 0 [format %.6gn [expr {4.0 + $ramp}]] $vdd]
set deck [yards::decks::make inv_1.energy energy_check.sp [dict create \
    CELL [yards::kit::full_name inv_1] CORNER [yards::kit::record corner] \
    MODELS [yards::decks::models_line [yards::kit::record section]] NETLIST $netlist \
    TEMP [yards::kit::record temp] VDD $vdd INPUT [join $input " "] CONNECTIONS $connections \
    LOAD ${load}p STEP 1p STOP 7.1n \
    RISE_FROM 0.45n RISE_TO 2n RISE_QUIET 3.55n \
    FALL_FROM 3.95n FALL_TO 5.5n FALL_QUIET 7.05n] [list $netlist]]
set check [dict get [yards::runner::run [list $deck] -jobs 1 -label "energy check deck"] inv_1.energy energy]
dict with check {}
set reference(rise) [expr {($vdd * (-$supply_rise + $quiet_rise) - $vdd * $load_rise) * 1e12}]
set reference(fall) [expr {$vdd * (-$supply_fall + $quiet_fall) * 1e12}]

set measured [yards::char::measure_point inv_1 A Y $slew $load -netlists [file join $tmp build extract]]
set rise [dict get $measured rise_power]
set fall [dict get $measured fall_power]
puts "internal energy at slew $slew ns, load $load pF: rise [format %.4f [expr {$rise * 1e3}]] fJ (check deck [format %.4f [expr {$reference(rise) * 1e3}]] fJ), fall [format %.4f [expr {$fall * 1e3}]] fJ (check deck [format %.4f [expr {$reference(fall) * 1e3}]] fJ)"

test energy-check-1 {the check deck settles, and the load takes C vdd within 1 %} -body {
    list [expr {abs($high - $vdd) < 0.01 * $vdd}] [expr {abs($low) < 0.01 * $vdd}] \
        [expr {abs($load_rise / ($load * 1e-12 * $vdd) - 1.0) < 0.01}]
} -result {1 1 1}

test energy-check-2 {leakage over a quiet window is far below the edge energy} -body {
    list [expr {abs($quiet_rise) < 0.01 * abs($supply_rise)}] [expr {abs($quiet_fall) < 0.1 * abs($supply_fall)}]
} -result {1 1}

test energy-rise-1 {rise internal energy agrees with the check deck} -body {
    energy_agrees $rise $reference(rise)
} -result 1

test energy-fall-1 {fall internal energy agrees with the check deck} -body {
    # the input's rise couples charge back into VPWR through the PMOS gate, so this one is slightly negative
    energy_agrees $fall $reference(fall)
} -result 1

test energy-wrong-1 {a load term of C vdd^2 / 2 would fail} -body {
    energy_agrees [expr {$rise + $load * $vdd * $vdd / 2.0}] $reference(rise)
} -result 0

test energy-wrong-2 {no load term would fail} -body {
    energy_agrees [expr {$rise + $load * $vdd * $vdd}] $reference(rise)
} -result 0

test energy-wrong-3 {swapped rise and fall would fail on both edges} -body {
    list [energy_agrees $fall $reference(rise)] [energy_agrees $rise $reference(fall)]
} -result {0 0}

# hand estimate: the capacitors on Y are charged from VPWR on every output rise
set floor [expr {[yards::pins::net_capacitance inv_1 $netlist Y] * $vdd * $vdd}]

test energy-hand-1 {rise internal energy is at least the output's own C vdd^2, fall is below it} -body {
    list [expr {$rise >= $floor}] [expr {$fall < $floor}] [expr {$floor > 0}]
} -result {1 1 1}

test energy-hand-2 {the load term taken twice would fall below the hand floor} -body {
    expr {$rise - $load * $vdd * $vdd >= $floor}
} -result 0

test energy-missing-1 {a missing netlist folder fails} -body {
    yards::char::measure_point inv_1 A Y $slew $load -netlists [file join $tmp nowhere]
} -returnCodes error -match glob -result {yards: no netlist at *}

test energy-missing-2 {an arc the cell does not have fails} -body {
    yards::char::measure_point inv_1 B Y $slew $load -netlists [file join $tmp build extract]
} -returnCodes error -result {yards: inv_1 has no arc from B to Y}

file delete -force $tmp
cleanupTests
