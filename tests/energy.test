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

yards::extract -cells {inv_1 nand2_1 buf_8 nor4b_1} -out [file join $tmp build extract]

# second method: the load hangs on a 0 V source, so the charge into it is measured, not assumed.
# The output rises first and falls in the second half. Each edge window is long enough for the
# output to settle, and is followed by a quiet window of the same length whose supply charge is
# the leakage to subtract.
proc check_deck {cell related pin slew load} {
    global tmp vdd
    set full [yards::kit::full_name $cell]
    set netlist [file join $tmp build extract $full.$::yards::state(style).spice]
    set state [yards::char::prepare $full $netlist]
    set groups [lmap group [dict get $state groups] {
        if {[dict get $group related_pin] ne $related || [dict get $group pin] ne $pin} continue
        set group
    }]
    if {[llength $groups] != 1 || [llength [dict get [lindex $groups 0] states]] != 1} {
        error "$cell $related to $pin: the check deck takes one unate arc of one side state"
    }
    set group [lindex $groups 0]
    set side [lindex [dict get $group states] 0]
    set positive [expr {[dict get $group sense] eq "positive"}]
    set ramp [yards::decks::ramp_time $slew]
    set window [expr {3.0 * [dict get [yards::char::timing $full $group $slew $load] stop]}]
    set first 0.5
    set second [expr {$first + 2.0 * $window}]
    set stop [expr {$second + 2.0 * $window}]
    set high [expr {$positive ? 0 : $vdd}]
    set low [expr {$vdd - $high}]
    set input [list 0 $high ${first}n $high [format %.6gn [expr {$first + $ramp}]] $low \
        ${second}n $low [format %.6gn [expr {$second + $ramp}]] $high]
    set connections {}
    set sides {}
    set record [yards::kit::cell $full]
    foreach port [yards::kit::ports $full] {
        if {[dict exists $record pg_pins $port]} {
            lappend connections [expr {[dict get $record pg_pins $port pg_type] in {primary_power nwell} ? "vpwr" : "vgnd"}]
        } elseif {$port eq $related} {
            lappend connections n_in
        } elseif {$port eq $pin} {
            lappend connections n_out
        } else {
            lappend connections n_$port
            lappend sides "v$port n_$port 0 [expr {[dict get $side $port] ? $vdd : 0}]"
        }
    }
    set step [expr {max(1e-3, min($ramp, 2.0 * $window) / 4000.0)}]
    set times [dict create RISE_FROM [expr {$first - 0.05}] RISE_TO [expr {$first + $window}] \
        RISE_QUIET [expr {$first + 2.0 * $window - 0.05}] FALL_FROM [expr {$second - 0.05}] \
        FALL_TO [expr {$second + $window}] FALL_QUIET [expr {$second + 2.0 * $window - 0.05}]]
    set fields [dict create CELL $full CORNER [yards::kit::record corner] \
        MODELS [yards::decks::models_line [yards::kit::record section]] NETLIST $netlist \
        TEMP [yards::kit::record temp] VDD $vdd INPUT [join $input " "] SIDES [join $sides \n] \
        CONNECTIONS $connections LOAD ${load}p STEP [format %.6gn $step] STOP [format %.6gn $stop]]
    dict for {key value} $times {
        dict set fields $key [format %.6gn $value]
    }
    set deck [yards::decks::make $cell.energy energy_check.sp $fields [list $netlist]]
    set check [dict get [yards::runner::run [list $deck] -jobs 1 -label "energy check deck"] $cell.energy energy]
    dict with check {}
    dict set check reference_rise [expr {($vdd * (-$supply_rise + $quiet_rise) - $vdd * $load_rise) * 1e12}]
    dict set check reference_fall [expr {$vdd * (-$supply_fall + $quiet_fall) * 1e12}]
    set measured [yards::char::measure_point $cell $related $pin $slew $load -netlists [file join $tmp build extract]]
    dict set check rise [dict get $measured rise_power]
    dict set check fall [dict get $measured fall_power]
    puts "$cell $related to $pin internal energy at slew $slew ns, load $load pF:\
        rise [format %.4f [expr {[dict get $check rise] * 1e3}]] fJ (check deck [format %.4f [expr {[dict get $check reference_rise] * 1e3}]] fJ),\
        fall [format %.4f [expr {[dict get $check fall] * 1e3}]] fJ (check deck [format %.4f [expr {[dict get $check reference_fall] * 1e3}]] fJ)"
    return $check
}

set check [check_deck inv_1 A Y $slew $load]
dict with check {}
set reference(rise) $reference_rise
set reference(fall) $reference_fall
set netlist [file join $tmp build extract [yards::kit::full_name inv_1].$::yards::state(style).spice]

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

# the largest slew and load of every cell of the CI sample, where an output that has not settled
# at the end of the window once charged the leakage term with the load's current
foreach {cell related pin} {inv_1 A Y nand2_1 A Y buf_8 A X nor4b_1 A Y} {
    set group [lindex [dict get [yards::char::prepare [yards::kit::full_name $cell] \
        [file join $tmp build extract [yards::kit::full_name $cell].$::yards::state(style).spice]] groups] 0]
    set large [check_deck $cell $related $pin [lindex [dict get $group kit_index_1] end] [lindex [dict get $group kit_index_2] end]]
    test energy-large-$cell-1 "$cell $related to $pin rise and fall internal energy at the largest slew and load agree with the check deck" -body {
        list [energy_agrees [dict get $large rise] [dict get $large reference_rise]] \
            [energy_agrees [dict get $large fall] [dict get $large reference_fall]]
    } -result {1 1}
}

test energy-missing-1 {a missing netlist folder fails} -body {
    yards::char::measure_point inv_1 A Y $slew $load -netlists [file join $tmp nowhere]
} -returnCodes error -match glob -result {yards: no netlist at *}

test energy-missing-2 {an arc the cell does not have fails} -body {
    yards::char::measure_point inv_1 B Y $slew $load -netlists [file join $tmp build extract]
} -returnCodes error -result {yards: inv_1 has no arc from B to Y}

file delete -force $tmp
cleanupTests
