package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set cases [file join [file dirname [file normalize [info script]]] cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-core-[pid]]
file delete -force $tmp
file mkdir $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

# input ramp and written transition

test core-ramp-1 {1.5 ns index slew at derate 1.0 is a 2.5 ns full ramp} -body {
    format %.6f [yards::decks::ramp_time 1.5 1.0 20 80]
} -result 2.500000

test core-ramp-2 {1.5 ns index slew at derate 0.75 is a 1.875 ns full ramp} -body {
    format %.6f [yards::decks::ramp_time 1.5 0.75 20 80]
} -result 1.875000

test core-ramp-3 {the kit's own header gives derate 1.0 and 20/80 thresholds} -body {
    format %.6f [yards::decks::ramp_time 1.5]
} -result 2.500000

test core-ramp-4 {thresholds that span nothing fail} -body {
    yards::decks::ramp_time 1.5 1.0 50 50
} -returnCodes error -result {yards: slew thresholds 50 and 50 do not span a range}

test core-ramp-5 {thresholds in the wrong order fail} -body {
    yards::decks::ramp_time 1.5 1.0 80 20
} -returnCodes error -match glob -result {*do not span a range}

test core-transition-1 {1.125 ns between thresholds at derate 0.75 is written as 1.5 ns} -body {
    format %.6f [yards::decks::written_transition 1.125 0.75]
} -result 1.500000

test core-transition-2 {round trip: the ramp of a written transition measures that transition} -body {
    # a linear full ramp crosses 20 % to 80 % in 0.6 of its length
    set ramp [yards::decks::ramp_time 1.5 0.75 20 80]
    set measured [expr {$ramp * 0.6}]
    list [format %.6f $measured] [format %.6f [yards::decks::written_transition $measured 0.75]]
} -result {1.125000 1.500000}

test core-transition-3 {at derate 1.0 the written transition is the measured one} -body {
    format %.6f [yards::decks::written_transition 1.125 1.0]
} -result 1.125000

# slowest side state

# transition and power are labels that name the delay they go with
proc point {rise fall {tag ""}} {
    dict create failed "" cell_rise $rise cell_fall $fall \
        rise_transition rt$rise$tag fall_transition ft$fall$tag \
        rise_power rp$rise fall_power fp$fall tmax 0.001 stretch 1
}

set sideGroup [dict create name A-Y-negative related_pin A pin Y sense negative \
    states {{B 0} {B 1}} index_1 {0.1 0.5} index_2 {0.01 0.02}]

proc side_state {first second} {
    set state [dict create measured {}]
    dict set state measured [yards::char::point_key $::sideGroup 0 0.1 0.01] $first
    dict set state measured [yards::char::point_key $::sideGroup 1 0.1 0.01] $second
    return $state
}

proc picked {state} {
    set values [yards::char::slowest $state $::sideGroup 0.1 0.01]
    lmap name {failed state_rise cell_rise rise_transition rise_power state_fall cell_fall fall_transition fall_power} {
        dict get $values $name
    }
}

test core-slowest-1 {state 0 slower on both edges} -body {
    picked [side_state [point 0.30 0.20] [point 0.10 0.05]]
} -result {{} 0 0.30 rt0.30 rp0.30 0 0.20 ft0.20 fp0.20}

test core-slowest-2 {state 1 slower on both edges} -body {
    picked [side_state [point 0.10 0.05] [point 0.30 0.20]]
} -result {{} 1 0.30 rt0.30 rp0.30 1 0.20 ft0.20 fp0.20}

test core-slowest-3 {rise from state 0, fall from state 1, each with its own transition and power} -body {
    picked [side_state [point 0.30 0.05] [point 0.10 0.20]]
} -result {{} 0 0.30 rt0.30 rp0.30 1 0.20 ft0.20 fp0.20}

test core-slowest-4 {rise from state 1, fall from state 0} -body {
    picked [side_state [point 0.10 0.20] [point 0.30 0.05]]
} -result {{} 1 0.30 rt0.30 rp0.30 0 0.20 ft0.20 fp0.20}

test core-slowest-5 {delays 1 ps apart still pick the slower state's transitions} -body {
    # delays 1 ps apart: the slower state's own transitions, never the other's
    set state [side_state [point 0.300 0.200] [point 0.299 0.199 x]]
    set values [yards::char::slowest $state $::sideGroup 0.1 0.01]
    list [dict get $values rise_transition] [dict get $values fall_transition]
} -result {rt0.300 ft0.200}

test core-slowest-6 {a missing side state gives failed} -body {
    set state [dict create measured {}]
    dict set state measured [yards::char::point_key $::sideGroup 0 0.1 0.01] [point 0.3 0.2]
    dict get [yards::char::slowest $state $::sideGroup 0.1 0.01] failed
} -result {no result at slew 0.1, load 0.01}

test core-slowest-7 {a failed side state passes its failure on} -body {
    set state [side_state [point 0.3 0.2] [dict create failed "measure d1 failed at slew 0.1, load 0.01" retry 1]]
    dict get [yards::char::slowest $state $::sideGroup 0.1 0.01] failed
} -result {measure d1 failed at slew 0.1, load 0.01}

test core-slowest-8 {a missing point gives failed} -body {
    set state [side_state [point 0.3 0.2] [point 0.1 0.1]]
    dict get [yards::char::slowest $state $::sideGroup 0.5 0.01] failed
} -result {no result at slew 0.5, load 0.01}

test core-slowest-10 {a garbled delay in either state fails} -body {
    lmap state [list [side_state [point abc 0.2] [point 0.3 0.1]] [side_state [point 0.3 0.1] [point abc 0.2]]] {
        expr {[dict get [yards::char::slowest $state $::sideGroup 0.1 0.01] failed] ne ""}
    }
} -result {1 1}

test core-slowest-9 {pick_slowest in both orders} -body {
    set slow [point 0.3 0.1]
    set fast [point 0.2 0.4]
    list [dict get [yards::char::pick_slowest [list $slow $fast] rise] cell_rise] \
        [dict get [yards::char::pick_slowest [list $fast $slow] rise] cell_rise] \
        [dict get [yards::char::pick_slowest [list $slow $fast] fall] cell_fall] \
        [dict get [yards::char::pick_slowest [list $fast $slow] fall] cell_fall]
} -result {0.3 0.3 0.4 0.4}

# step halving: 0.2 ps or 0.5 %, whichever is larger

proc halving {name coarse fine} {
    set other [expr {$name eq "cell_rise" ? "cell_fall" : "cell_rise"}]
    yards::char::step_check inv_1 0.1 0.01 \
        [dict create $name $coarse $other 0.05] [dict create $name $fine $other 0.05]
}

test core-step-1 {small delay, 0.19 ps move on cell_rise passes} -body {
    halving cell_rise 0.02019 0.02
} -result {}

test core-step-2 {small delay, 0.21 ps move on cell_rise fails} -body {
    halving cell_rise 0.02021 0.02
} -match glob -result {step test: cell_rise moves 0.2100 ps at slew 0.1, load 0.01 when the step is halved (bound 0.200 ps)}

test core-step-3 {small delay, 0.19 ps move on cell_fall passes} -body {
    halving cell_fall 0.01981 0.02
} -result {}

test core-step-4 {small delay, 0.21 ps move on cell_fall fails} -body {
    halving cell_fall 0.01979 0.02
} -match glob -result {step test: cell_fall moves -0.2100 ps *(bound 0.200 ps)}

test core-step-5 {large delay, 0.49 % on cell_rise passes} -body {
    halving cell_rise 1.0049 1.0
} -result {}

test core-step-6 {large delay, 0.51 % on cell_rise fails} -body {
    halving cell_rise 1.0051 1.0
} -match glob -result {step test: cell_rise moves 5.1000 ps *(bound 5.000 ps)}

test core-step-7 {large delay, 0.49 % on cell_fall passes} -body {
    halving cell_fall 0.9951 1.0
} -result {}

test core-step-8 {large delay, 0.51 % on cell_fall fails} -body {
    halving cell_fall 0.9949 1.0
} -match glob -result {step test: cell_fall moves -5.1000 ps *(bound 5.000 ps)}

test core-step-9 {a missing delay fails} -body {
    yards::char::step_check inv_1 0.1 0.01 [dict create cell_rise 0.1] [dict create cell_rise 0.1 cell_fall 0.1]
} -returnCodes error -match glob -result {*cell_fall*}

# step rule: min(ramp, transition / 0.6) / 20

test core-stepfor-1 {output faster than the ramp: the transition sets the step, in either order} -body {
    # slew 0.6 ns is a 1.0 ns ramp; a written 0.3 ns transition is 0.5 ns from rail to rail
    list [format %.6f [yards::char::step_for 0.6 {0.3 0.9}]] [format %.6f [yards::char::step_for 0.6 {0.9 0.3}]]
} -result {0.025000 0.025000}

test core-stepfor-2 {output slower than the ramp: the ramp sets the step, in either order} -body {
    list [format %.6f [yards::char::step_for 0.6 {1.2 0.9}]] [format %.6f [yards::char::step_for 0.6 {0.9 1.2}]]
} -result {0.050000 0.050000}

test core-stepfor-2b {just either side of the ramp} -body {
    list [format %.7f [yards::char::step_for 0.6 {0.61}]] [format %.7f [yards::char::step_for 0.6 {0.59}]]
} -result {0.0500000 0.0491667}

test core-stepfor-3 {the ramp is cut into twenty segments, forty when the step is halved} -body {
    set points [yards::decks::pulse 0 1.8 1e-10 1e-10 1e-9 2e-9 20]
    set half [yards::decks::pulse 0 1.8 1e-10 1e-10 1e-9 2e-9 40]
    list [llength $points] [llength $half] [lrange $points 2 5] [lrange $points end-1 end]
} -result {88 168 {1e-10 0 1.05e-10 0.09} {2e-09 0}}

test core-stepfor-4 {no transition yet is an error, never the ramp by default} -body {
    yards::char::step_for 0.6 {}
} -returnCodes error -result {yards: step rule: no expected output transition at slew 0.6}

test core-stepfor-5 {a garbled transition fails} -body {
    yards::char::step_for 0.6 {0.3 abc}
} -returnCodes error -match glob -result *

# bilinear interpolation on a table whose entries all differ

set index1 {0.1 0.5 1.5}
set index2 {0.001 0.01 0.05}
set table {{1.0 2.0 4.5} {3.0 7.5 5.0} {8.0 6.5 11.0}}

proc by_hand {i j x y} {
    set x0 [lindex $::index1 $i]
    set x1 [lindex $::index1 [expr {$i + 1}]]
    set y0 [lindex $::index2 $j]
    set y1 [lindex $::index2 [expr {$j + 1}]]
    set q00 [lindex $::table $i $j]
    set q01 [lindex $::table $i [expr {$j + 1}]]
    set q10 [lindex $::table [expr {$i + 1}] $j]
    set q11 [lindex $::table [expr {$i + 1}] [expr {$j + 1}]]
    expr {(($x1 - $x) * ($y1 - $y) * $q00 + ($x1 - $x) * ($y - $y0) * $q01
        + ($x - $x0) * ($y1 - $y) * $q10 + ($x - $x0) * ($y - $y0) * $q11)
        / (($x1 - $x0) * ($y1 - $y0))}
}

proc interpolated {x y} {
    yards::grid::bilinear $::index1 $::index2 $::table $x $y
}

test core-bilinear-1 {off the grid in both axes, first intervals} -body {
    list [format %.9f [interpolated 0.3 0.004]] [format %.9f [by_hand 0 0 0.3 0.004]]
} -match regexp -result {^(\S+) \1$}

test core-bilinear-2 {off the grid in both axes, last intervals} -body {
    list [format %.9f [interpolated 1.2 0.03]] [format %.9f [by_hand 1 1 1.2 0.03]]
} -match regexp -result {^(\S+) \1$}

test core-bilinear-3 {first slew interval, last load interval} -body {
    list [format %.9f [interpolated 0.3 0.03]] [format %.9f [by_hand 0 1 0.3 0.03]]
} -match regexp -result {^(\S+) \1$}

test core-bilinear-4 {last slew interval, first load interval} -body {
    list [format %.9f [interpolated 1.2 0.004]] [format %.9f [by_hand 1 0 1.2 0.004]]
} -match regexp -result {^(\S+) \1$}

test core-bilinear-5 {the hand values are the ones expected} -body {
    lmap point {{0.3 0.004} {1.2 0.03} {0.3 0.03} {1.2 0.004}} {format %.6f [interpolated {*}$point]}
} -result {2.916667 8.000000 4.750000 6.600000}

test core-bilinear-6 {every grid point is exact} -body {
    set errors {}
    foreach x $index1 row $table {
        foreach y $index2 value $row {
            if {![near [interpolated $x $y] $value 1e-12]} {
                lappend errors "$x $y"
            }
        }
    }
    set errors
} -result {}

test core-bilinear-7 {below the first slew fails} -body {
    interpolated 0.09 0.004
} -returnCodes error -result {yards: 0.09 lies outside the index 0.1 to 1.5}

test core-bilinear-8 {past the last slew fails} -body {
    interpolated 1.51 0.004
} -returnCodes error -result {yards: 1.51 lies outside the index 0.1 to 1.5}

test core-bilinear-9 {below the first load and past the last load fail} -body {
    list [catch {interpolated 0.3 0.0009}] [catch {interpolated 0.3 0.051}]
} -result {1 1}

test core-bilinear-10 {a garbled table entry fails} -body {
    yards::grid::bilinear $index1 $index2 {{1.0 2.0 4.5} {3.0 x 5.0} {8.0 6.5 11.0}} 0.3 0.004
} -returnCodes error -match glob -result {*table entry 'x'*}

test core-bilinear-11 {a one-point index fails} -body {
    yards::grid::bilinear {0.1} $index2 {{1 2 3}} 0.1 0.004
} -returnCodes error -match glob -result {*needs two points*}

# refinement bound: 2 % or 1 ps

test core-misleads-1 {1.9 % above and below passes, 2.1 % fails} -body {
    list [yards::grid::misleads 1.019 1.0] [yards::grid::misleads 0.981 1.0] \
        [yards::grid::misleads 1.021 1.0] [yards::grid::misleads 0.979 1.0]
} -result {0 0 1 1}

test core-misleads-2 {the 1 ps floor on a small value} -body {
    list [yards::grid::misleads 0.0209 0.02] [yards::grid::misleads 0.0191 0.02] \
        [yards::grid::misleads 0.0211 0.02] [yards::grid::misleads 0.0189 0.02]
} -result {0 0 1 1}

test core-misleads-3 {the bound follows the simulated value, not the guess} -body {
    # a 0.0204 gap is past 2 % of 1.0 and inside 2 % of 1.0204
    list [yards::grid::misleads 1.0204 1.0] [yards::grid::misleads 1.0 1.0204]
} -result {1 0}

test core-misleads-4 {a garbled value fails} -body {
    yards::grid::misleads 1.0 abc
} -returnCodes error -match glob -result *

# runner output

test core-parse-1 {values, failed measures and garbage} -body {
    yards::runner::parse_output [join {
        "yards p1 d1 1.25e-10"
        "yards p1 t1 "
        "yards p1 q1 nan"
        "yards p1 i1 inf"
        "yards p1 v1 -inf"
        "yards p1 g1 failed"
        "yards p1 d2 \$&d2"
        "yards p1 t2 1.5e-10 extra"
        "yards p2 d1 -3.5E-12"
        "yards p2 t1 .5"
        "Note: no yards here"
        " yards p3 d1 1.0"
        "yards"
        "yards-deck-end"
        ""
    } \n]
} -result {p1 {d1 1.25e-10 t1 {} q1 {} i1 {} v1 {} g1 {} d2 {} t2 {}} p2 {d1 -3.5e-12 t1 0.5}}

test core-parse-2 {output with no yards line gives no results} -body {
    yards::runner::parse_output "Circuit: * yards nominal\nError: no such vector\n"
} -result {}

# cache entries

set probe [dict create name cache_probe text "* cache probe\n.end\n" includes {}]

proc cache_entry {text} {
    set key [yards::runner::key $::probe]
    set path [yards::build_dir cache [string range $key 0 1] $key.json]
    yards::write_file $path $text
    return $path
}

test core-cache-1 {a good entry is read without running ngspice} -body {
    set hash [yards::runner::results_hash {p1 {d1 1.5e-10 t1 {}}}]
    cache_entry [string map [list @HASH@ $hash] {{"deck": "cache_probe", "results": {"p1": {"d1": "1.5e-10", "t1": ""}}, "hash": "@HASH@"}}]
    yards::runner::run [list $probe] -jobs 1
} -result {cache_probe {p1 {d1 1.5e-10 t1 {}}}}

test core-cache-2 {broken JSON is garbled, not a miss} -body {
    cache_entry "\{\"deck\": \"cache_probe\", \"results\": \{\"p1\": \{\"d1\": \"1.5e-10\"\}\}"
    yards::runner::run [list $probe] -jobs 1
} -returnCodes error -match glob -result {*cache entry * is garbled*}

test core-cache-3 {a non-numeric value is garbled} -body {
    cache_entry {{"deck": "cache_probe", "results": {"p1": {"d1": "abc"}}}}
    yards::runner::run [list $probe] -jobs 1
} -returnCodes error -match glob -result {*garbled at p1 d1*}

test core-cache-4 {an entry with no results is garbled} -body {
    cache_entry {{"deck": "cache_probe"}}
    yards::runner::run [list $probe] -jobs 1
} -returnCodes error -match glob -result {*garbled*}

test core-cache-5 {a nan value, which the output parser never writes, is garbled} -body {
    cache_entry {{"deck": "cache_probe", "results": {"p1": {"d1": "nan"}}}}
    yards::runner::run [list $probe] -jobs 1
} -returnCodes error -match glob -result {*garbled at p1 d1*}

test core-cache-6 {an empty entry is garbled} -body {
    cache_entry ""
    yards::runner::run [list $probe] -jobs 1
} -returnCodes error -match glob -result {*garbled*}

test core-cache-7 {the key follows the deck text} -body {
    set other [dict replace $probe text "* cache probe\n.end\n\n"]
    list [string length [yards::runner::key $probe]] [expr {[yards::runner::key $probe] ne [yards::runner::key $other]}]
} -result {64 1}

# pending list

test core-pending-1 {rows with comments and blank lines} -body {
    lmap row [yards::lvf::pending [file join $cases pending_rows.txt]] {lindex $row 0}
} -result {yards:liberty:sky130_fd_sc_hd__nor4b_1/tt_025C_1v80/present yards:liberty:sky130_fd_sc_hd__buf_8/ss_100C_1v60/present arc:sky130_fd_sc_hd__nand2_1/B/Y/tt_025C_1v80 arc:sky130_fd_sc_hd__nand2_1/A/Y/ff_n40C_1v95 sigma:sky130_fd_sc_hd__inv_1/tt_025C_1v80 yards:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/sigma}

test core-pending-2 {the reason is kept whole} -body {
    lindex [yards::lvf::pending [file join $cases pending_rows.txt]] 0 1
} -result {nor4b_1 D_N arc misses the kit median}

test core-pending-3 {a row with no reason fails} -body {
    yards::lvf::pending [file join $cases pending_no_reason.txt]
} -returnCodes error -match glob -result {*pending_no_reason.txt line 2: a row needs a key and a reason*}

test core-pending-4 {a missing list fails} -body {
    yards::lvf::pending [file join $cases no_such_pending.txt]
} -returnCodes error -match glob -result {*not found}

test core-leftout-1 {cells and arcs of tt only} -body {
    yards::lvf::left_out [yards::lvf::pending [file join $cases pending_rows.txt]] tt_025C_1v80
} -result {cells sky130_fd_sc_hd__nor4b_1 arcs sky130_fd_sc_hd__nand2_1/B/Y}

test core-leftout-2 {cells and arcs of another corner only} -body {
    list [yards::lvf::left_out [yards::lvf::pending [file join $cases pending_rows.txt]] ss_100C_1v60] \
        [yards::lvf::left_out [yards::lvf::pending [file join $cases pending_rows.txt]] ff_n40C_1v95]
} -result {{cells sky130_fd_sc_hd__buf_8 arcs {}} {cells {} arcs sky130_fd_sc_hd__nand2_1/A/Y}}

# Liberty functions

proc truth {function pins script} {
    # every assignment: the compiled function against a Tcl expression of the same pins
    set wrong {}
    foreach state [yards::arcs::states $pins] {
        dict with state {}
        set expected [expr $script ? 1 : 0]
        if {[yards::arcs::evaluate $function $state] != $expected} {
            lappend wrong $state
        }
    }
    return $wrong
}

test core-function-1 {! and '} -body {
    list [truth {!A} A {!$A}] [truth {A'} A {!$A}] [truth {!A'} A {$A}] [truth {(A B)'} {A B} {!($A && $B)}]
} -result {{} {} {} {}}

test core-function-2 {& | ^ + * and juxtaposition} -body {
    list [truth {A&B} {A B} {$A && $B}] [truth {A|B} {A B} {$A || $B}] [truth {A^B} {A B} {$A ^ $B}] \
        [truth {A+B} {A B} {$A || $B}] [truth {A*B} {A B} {$A && $B}] [truth {A B} {A B} {$A && $B}] \
        [truth {A !B} {A B} {$A && !$B}]
} -result {{} {} {} {} {} {} {}}

test core-function-3 {AND binds tighter than OR, parentheses override} -body {
    list [truth {A&B|C} {A B C} {($A && $B) || $C}] [truth {A|B&C} {A B C} {$A || ($B && $C)}] \
        [truth {A&(B|C)} {A B C} {$A && ($B || $C)}] [truth {!(A|B)&C} {A B C} {!($A || $B) && $C}] \
        [truth {(A1&S) | (A0&!S)} {A0 A1 S} {$S ? $A1 : $A0}]
} -result {{} {} {} {} {}}

test core-function-4 {XOR binds tighter than AND, as the Liberty reference manual orders them} -body {
    # inversion first, then XOR, then AND, then OR
    list [truth {A&B^C} {A B C} {$A && ($B ^ $C)}] [truth {A^B&C} {A B C} {($A ^ $B) && $C}]
} -result {{} {}}

test core-function-5 {garbled functions fail} -body {
    lmap function {{A&} {(A|B} {A)} {A$B} {A&&|B} {}} {
        catch {yards::arcs::compile $function}
    }
} -result {1 1 1 1 1 1}

test core-function-6 {a missing pin value fails} -body {
    yards::arcs::evaluate {A&B} {A 1}
} -returnCodes error -result {yards: function 'A&B' needs a 0 or 1 for B}

test core-function-7 {a value other than 0 or 1 fails} -body {
    yards::arcs::evaluate {A&B} {A 1 B 2}
} -returnCodes error -match glob -result {*needs a 0 or 1 for B}

test core-difference-1 {nand2: A switches Y with B high, negative} -body {
    list [yards::arcs::difference {!(A&B)} A] [yards::arcs::difference {!(A&B)} B]
} -result {{positive {} negative {{B 1}}} {positive {} negative {{A 1}}}}

test core-difference-2 {mux: S is positive with A1 high and A0 low, negative the other way} -body {
    yards::arcs::difference {(A1&S) | (A0&!S)} S
} -result {positive {{A1 1 A0 0}} negative {{A1 0 A0 1}}}

test core-difference-3 {mux: A1 passes only with S high, A0 only with S low} -body {
    list [yards::arcs::difference {(A1&S) | (A0&!S)} A1] [yards::arcs::difference {(A1&S) | (A0&!S)} A0]
} -result {{positive {{S 1 A0 0} {S 1 A0 1}} negative {}} {positive {{A1 0 S 0} {A1 1 S 0}} negative {}}}

test core-difference-4 {a pin outside the function has no side states} -body {
    yards::arcs::difference {!(A&B)} C
} -result {positive {} negative {}}

# Liberty reader

set small [yards::liberty::parse [yards::read_file [file join $cases small.lib]]]
set library [lindex [yards::liberty::groups $small library] 0]

test core-liberty-1 {groups and arguments} -body {
    list [dict get $library args] [lmap cell [yards::liberty::groups $library cell] {dict get $cell args}] \
        [llength [yards::liberty::groups [lindex [yards::liberty::groups $library cell cell_a] 0] pin]]
} -result {small {cell_a cell_b} 2}

test core-liberty-2 {simple attributes, quoted or not, with a trailing comment} -body {
    list [yards::liberty::attr $library time_unit] [yards::liberty::attr $library delay_model] \
        [yards::liberty::attr $library nom_voltage] \
        [yards::liberty::attr [lindex [yards::liberty::groups $library cell cell_b] 0] area]
} -result {1ns table_lookup 1.8 5}

test core-liberty-3 {complex attributes, repeated} -body {
    list [yards::liberty::attrs $library capacitive_load_unit] [yards::liberty::attrs $library voltage_map]
} -result {{{1 pf}} {{VPWR 1.8} {VGND 0.0}}}

test core-liberty-4 {a table with continued lines} -body {
    set cell [lindex [yards::liberty::groups $library cell cell_a] 0]
    set pin [lindex [yards::liberty::groups $cell pin Y] 0]
    set timing [lindex [yards::liberty::groups $pin timing] 0]
    list [yards::liberty::attr $timing related_pin] [yards::liberty::attr $pin function] \
        [yards::liberty::table [lindex [yards::liberty::groups $timing cell_rise] 0]]
} -result {A !A {index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} values {{0.011 0.022 0.033} {0.044 0.055 0.066}}}}

test core-liberty-5 {an unclosed group fails} -body {
    yards::liberty::parse [yards::read_file [file join $cases unclosed.lib]]
} -returnCodes error -result {yards: liberty: group not closed at end of text}

test core-liberty-6 {a stray closing brace fails} -body {
    yards::liberty::parse "library (x) \{ a : 1; \} \}"
} -returnCodes error -match glob -result {*unbalanced*}

test core-liberty-7 {a missing attribute fails, a default is given back} -body {
    list [catch {yards::liberty::attr $library no_such_attribute}] [yards::liberty::attr $library no_such_attribute none]
} -result {1 none}

test core-liberty-8 {a table row of the wrong length fails} -body {
    set group [yards::liberty::parse {cell_rise (t) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3"); }}]
    yards::liberty::table [lindex [dict get $group groups] 0]
} -returnCodes error -match glob -result {*row of 1 values for 2 index_2 points}

test core-liberty-9 {a garbled number in a table fails} -body {
    set group [yards::liberty::parse {cell_rise (t) { index_1 ("1, 2x"); values ("1", "2"); }}]
    yards::liberty::table [lindex [dict get $group groups] 0]
} -returnCodes error -result {yards: liberty: '2x' is not a number}

file delete -force $tmp
cleanupTests
