package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [info script]] .. lib]
package require yards

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-settled-[pid]]
file delete -force $work
file mkdir $work
set ::yards::state(build) $work
yards::load_kit
set vdd [yards::kit::record vdd]
set full [yards::kit::full_name nor4b_1]

yards::extract -cells nor4b_1 -support {} -out [file join $work extract] -jobs 1
set netlist [file join $work extract $full.$::yards::state(style).spice]

# A to Y rise at 10 ps and 1.01 fF: A falls with B and C low and D_N high
set slew 0.01
set load 0.00101
set ramp [expr {[yards::decks::ramp_time $slew] * 1e-9}]
set threshold [expr {$vdd / 2.0}]

# second simulation, written here apart from the deck templates: a plain transient whose
# operating point holds A high, and a copy in which A rose 0.85 ns before it falls
proc edge_deck {name history} {
    global vdd full netlist load ramp threshold
    set connections {}
    foreach port [yards::kit::ports $full] {
        switch -- $port {
            VPWR - VPB {lappend connections vpwr}
            VGND - VNB {lappend connections vgnd}
            default {lappend connections n_[string tolower $port]}
        }
    }
    set fall 1.0e-9
    set a [list 0 $vdd $fall $vdd [expr {$fall + $ramp}] 0]
    if {$history} {
        set rise [expr {$fall - 0.85e-9 - $ramp}]
        set a [list 0 0 $rise 0 [expr {$rise + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0]
    }
    set text [join [list \
        "* settled edge check: nor4b_1 A to Y rise, $name" \
        [yards::decks::models_line [yards::kit::record section]] \
        ".include \"[file normalize $netlist]\"" \
        ".temp [yards::kit::record temp]" \
        "vpwr vpwr 0 $vdd" "vgnd vgnd 0 0" \
        "va n_a 0 pwl([join $a { }])" "vb n_b 0 0" "vc n_c 0 0" "vd n_d_n 0 $vdd" \
        "xdut [join $connections { }] $full" \
        "cy n_y 0 [expr {$load * 1e-12}]" \
        ".control" "set noaskquit" "set numdgt=12" \
        "tran 0.02p 1.6n 0 0.02p" \
        "meas tran d trig v(n_a) val=$threshold fall=1 targ v(n_y) val=$threshold rise=1 from=0.9n" \
        "echo \"yards-point p1\"" "print d" "echo \"yards-point-end\"" \
        "echo \"yards-deck-end\"" ".endc" ".end"] \n]
    return [dict create name $name text $text includes [list $netlist]]
}

set reference [yards::runner::run [list [edge_deck settled 0] [edge_deck history 1]] -jobs 2 -label "settled edge decks"]
set settled [expr {[dict get $reference settled p1 d] * 1e9}]
set history [expr {[dict get $reference history p1 d] * 1e9}]
set table [dict get [yards::char::measure_point nor4b_1 A Y $slew $load -netlists [file join $work extract]] cell_rise]
puts "nor4b_1 A to Y cell_rise at $slew ns, $load pF: table [format %.2f [expr {$table * 1e3}]] ps, from the DC solution [format %.2f [expr {$settled * 1e3}]] ps, 0.85 ns after the opposite edge [format %.2f [expr {$history * 1e3}]] ps"

test settled-1 {the table's edge agrees with a run from the DC solution within 0.2 ps} -body {
    expr {abs($table - $settled) <= 0.0002}
} -result 1

test settled-2 {the edge after the opposite one differs by more than 0.2 ps, so the check can tell} -body {
    expr {abs($history - $settled) > 0.0002}
} -result 1

# operating point of the deck template with the threshold of X0, the nfet from Y to ground, moved by
# 32 mV through its delvto: every node must stay between the rails
set device [lindex [yards::mc::devices $netlist] 0]
set nominal [lindex [dict get [yards::mc::nominal_draws [dict create $full [dict create netlist $netlist short nor4b_1]] 1 ""] $full] 0]
set frame [yards::char::deck_frame $full $netlist]
dict set frame PASS "operating point check"
dict set frame POINTS [join [list \
    "alter [yards::mc::draw_vector xdut $device] = [expr {$nominal + 0.0321926}]" \
    "alter @vn_a\[pwl\] = \[ 0 $vdd 1 $vdd \]" "alter @vn_b\[pwl\] = \[ 0 0 1 0 \]" \
    "alter @vn_c\[pwl\] = \[ 0 0 1 0 \]" "alter @vn_d_n\[pwl\] = \[ 0 $vdd 1 $vdd \]" \
    "op" "echo \"yards-point p1\"" "print all" "echo \"yards-point-end\""] \n]
set template [yards::decks::make op.template nominal.sp $frame [list $netlist]]
set direct [dict replace $template name op.direct text [string map {" noopiter" ""} [dict get $template text]]]
set operating [yards::runner::run [list $template $direct] -jobs 2 -label "operating point decks"]

proc node_range {values} {
    set low ""
    set high ""
    dict for {name value} $values {
        # branch currents
        if {[string match *#branch $name] || ![string is double -strict $value]} {
            continue
        }
        set low [expr {$low eq "" ? $value : min($low, $value)}]
        set high [expr {$high eq "" ? $value : max($high, $value)}]
    }
    return [list $low $high]
}
lassign [node_range [dict get $operating op.template p1]] low high
lassign [node_range [dict get $operating op.direct p1]] directLow directHigh
puts "nor4b_1 operating point with X0 moved: nodes $low to $high V with noopiter, $directLow to $directHigh V without"

test settled-3 {the template's operating point keeps every node between the rails} -body {
    expr {$low > -0.01 && $high < $vdd + 0.01}
} -result 1

test settled-4 {without noopiter the same deck puts a node outside the rails, so settled-3 can tell} -body {
    expr {$directLow < -0.01 || $directHigh > $vdd + 0.01}
} -result 1

file delete -force $work
cleanupTests
