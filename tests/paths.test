package require tcltest
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

# small library and netlists

set tiny_liberty {
library (tiny) {
    time_unit : "1ns";
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") { direction : "input"; capacitance : 0.0023; }
        pin ("B") { direction : "input"; capacitance : 0.0024; }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                values ("0.1, 0.2", \
                    "0.3, 0.4");
            }
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_4") {
        pin ("A") { direction : "input"; }
        pin ("TE_B") { direction : "input"; }
        pin ("Z") { direction : "output"; function : "(A)"; three_state : "(TE_B)"; }
    }
}
}

set two_nands {
module tiny (a, b, c, y);
  input a, b, c;
  output y;
  wire n;
  sky130_fd_sc_hd__nand2_1 g1 (.A(a), .B(b), .Y(n));
  sky130_fd_sc_hd__nand2_1 g2 (.A(n), .B(c), .Y(y));
endmodule
}

set reconvergent {
module loop (a, b, y);
  input a, b;
  output y;
  wire n;
  sky130_fd_sc_hd__nand2_1 g1 (.A(a), .B(b), .Y(n));
  sky130_fd_sc_hd__nand2_1 g2 (.A(n), .B(a), .Y(y));
endmodule
}

proc tiny_library {} {
    set path [makeFile $::tiny_liberty paths_tiny.lib]
    return [yards::liberty::read_library $path]
}

proc tiny_path {points} {
    set launch [lindex $points 0]
    set end [lindex $points end]
    return [dict create index 1 launch [lindex $launch 0] launch_edge [lindex $launch 1] \
        endpoint [lindex $end 0] end_edge [lindex $end 1] delay 1e-10 \
        points [lmap point $points {concat $point 0}]]
}

set nand_path {{a rise} {g1/A rise} {g1/Y fall} {g2/A fall} {g2/Y rise} {y rise}}

# liberty and functions

test paths-liberty-1 {cells, pins and header are read} -body {
    set library [tiny_library]
    list [lmap cell [yards::liberty::groups $library cell] {lindex [dict get $cell args] 0}] \
        [yards::paths::cell_pins $library sky130_fd_sc_hd__nand2_1] \
        [dict get [yards::paths::cell_pins $library sky130_fd_sc_hd__ebufn_4] Z three_state] \
        [yards::paths::header_number $library nom_voltage]
} -result {{sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__ebufn_4} {A {direction input function {} three_state {}} B {direction input function {} three_state {}} Y {direction output function {(!A) | (!B)} three_state {}}} (TE_B) 1.8}

test paths-liberty-2 {an unclosed group fails} -body {
    set path [makeFile "library (broken) \{ cell (x) \{ pin (A) \{ direction : input; \}" paths_broken.lib]
    yards::liberty::read_library $path
} -returnCodes error -match glob -result {*not closed*}

test paths-liberty-3 {a missing library file fails} -body {
    yards::liberty::read_library [file join [temporaryDirectory] no_such.lib]
} -returnCodes error -match glob -result {*cannot read*}

test paths-liberty-4 {a missing or garbled header number fails} -body {
    set library [tiny_library]
    list [catch {yards::paths::header_number $library nom_process} missing] $missing \
        [catch {yards::paths::header_number $library time_unit} garbled] $garbled
} -result {1 {liberty: header has no nom_process} 1 {liberty: header time_unit is '1ns', not a number}}

test paths-liberty-5 {a cell without pins, a missing cell and a doubled cell fail} -body {
    set path [makeFile "library (odd) \{ cell (empty) \{ area : 1; \} cell (twice) \{ pin (A) \{ direction : input; \} \}\
        cell (twice) \{ pin (A) \{ direction : input; \} \} \}" paths_odd.lib]
    set library [yards::liberty::read_library $path]
    lmap cell {empty none twice} {
        list [catch {yards::paths::cell_pins $library $cell} message] $message
    }
} -result {{1 {liberty: cell empty has no pin}} {1 {liberty: the library holds no cell none}} {1 {liberty: cell twice appears 2 times}}}

test paths-liberty-6 {a stray brace and a file without a library group fail} -body {
    set stray [makeFile "library (x) \{ cell (y) \{ \} \} \}" paths_stray.lib]
    set bare [makeFile "cell (y) \{ pin (A) \{ direction : input; \} \}" paths_bare.lib]
    list [catch {yards::liberty::read_library $stray} first] [string match *unbalanced* $first] \
        [catch {yards::liberty::read_library $bare} second] [string match {*holds no library group} $second]
} -result {1 1 1 1}

test paths-ramp-1 {full ramp from slew, derate and thresholds of each edge} -body {
    set library [tiny_library]
    list [format %.6f [yards::paths::ramp_time $library 0.08 rise]] \
        [format %.6f [yards::paths::ramp_time $library 0.06 fall]]
} -result {0.050000 0.050000}

test paths-function-1 {precedence and implicit and} -body {
    set rows {}
    foreach {a b c d} {1 1 1 1  0 1 1 1  0 1 0 1  0 0 0 0} {
        lappend rows [yards::arcs::evaluate_ternary "A B | C' ^ D" [dict create A $a B $b C $c D $d]]
    }
    set rows
} -result {1 1 0 1}

test paths-function-2 {three-valued evaluation} -body {
    list [yards::arcs::evaluate_ternary "(!A) | (!B)" {A x B 0}] \
        [yards::arcs::evaluate_ternary "(!A) | (!B)" {A x B 1}] \
        [yards::arcs::evaluate_ternary "A ^ B" {A x B 1}]
} -result {1 x x}

test paths-function-3 {a garbled function fails} -body {
    yards::arcs::evaluate_ternary "(A & B" {A 1 B 1}
} -returnCodes error -match glob -result {*unclosed parenthesis*}

test paths-function-4 {a garbled library function fails when the netlist is bound} -body {
    set path [makeFile [string map {{"(!A) | (!B)"} {"(!A) | (!B"}} $::tiny_liberty] paths_garbled.lib]
    yards::paths::bind [yards::liberty::read_library $path] [yards::paths::parse_netlist $two_nands]
} -returnCodes error -match glob -result {*unclosed parenthesis*}

# netlist

test paths-netlist-1 {instances, ports and assigns} -body {
    set netlist [yards::paths::parse_netlist "$two_nands"]
    list [dict get $netlist inputs] [dict get $netlist outputs] \
        [dict get $netlist instances g2 pins]
} -result {{a b c} y {A n B c Y y}}

test paths-netlist-2 {an assign joins the internal net to its port} -body {
    set text [string map {".Y(y)" ".Y(w)" "wire n;" "wire n, w;\n  assign y = w;"} $two_nands]
    dict get [yards::paths::parse_netlist $text] instances g2 pins Y
} -result y

test paths-netlist-3 {a garbled instance fails} -body {
    yards::paths::parse_netlist [string map {".B(c)," ".B(c) .C"} $two_nands]
} -returnCodes error -match glob -result {*cannot read connections of g2*}

test paths-netlist-4 {a cell missing from the library fails} -body {
    yards::paths::bind [tiny_library] [yards::paths::parse_netlist [string map {nand2_1 nand3_1} $two_nands]]
} -returnCodes error -match glob -result {*does not hold*}

# sensitisation

test paths-sensitise-1 {two nands: both side inputs high} -body {
    set library [tiny_library]
    set netlist [yards::paths::bind $library [yards::paths::parse_netlist $two_nands]]
    dict get [yards::paths::sensitise $netlist [tiny_path $nand_path]] vector
} -result {b 1 c 1}

test paths-sensitise-2 {a path whose edges do not match the logic has no vector} -body {
    set library [tiny_library]
    set netlist [yards::paths::bind $library [yards::paths::parse_netlist $two_nands]]
    yards::paths::sensitise $netlist \
        [tiny_path {{a rise} {g1/A rise} {g1/Y rise} {g2/A rise} {g2/Y fall} {y fall}}]
} -result {}

test paths-sensitise-3 {a side input in the launch cone leaves the path unsensitised} -body {
    set library [tiny_library]
    set netlist [yards::paths::bind $library [yards::paths::parse_netlist $reconvergent]]
    yards::paths::sensitise $netlist \
        [tiny_path {{a rise} {g1/A rise} {g1/Y fall} {g2/A fall} {g2/Y rise} {y rise}}]
} -result {}

test paths-sensitise-4 {a path that leaves the netlist fails} -body {
    set library [tiny_library]
    set netlist [yards::paths::bind $library [yards::paths::parse_netlist $two_nands]]
    yards::paths::sensitise $netlist \
        [tiny_path {{a rise} {g1/A rise} {g1/Y fall} {g2/B fall} {g2/Y rise} {y rise}}]
} -returnCodes error -match glob -result {*g2/B is not on net n*}

test paths-sensitise-5 {an enabled three-state buffer passes, a disabled one does not} -body {
    set library [tiny_library]
    set text {
module bus (a, e, z);
  input a, e;
  output z;
  sky130_fd_sc_hd__ebufn_4 g1 (.A(a), .TE_B(e), .Z(z));
endmodule
}
    set netlist [yards::paths::bind $library [yards::paths::parse_netlist $text]]
    list [dict get [yards::paths::sensitise $netlist \
        [tiny_path {{a fall} {g1/A fall} {g1/Z fall} {z fall}}]] vector] \
        [dict get [yards::paths::simulate $netlist {a 1 e 1}] z]
} -result {{e 0} x}

set o21a_liberty [string map [list {cell ("sky130_fd_sc_hd__ebufn_4")} {cell ("sky130_fd_sc_hd__o21a_1") {
        pin ("A1") { direction : "input"; }
        pin ("A2") { direction : "input"; }
        pin ("B1") { direction : "input"; }
        pin ("X") { direction : "output"; function : "(A1|A2)&B1"; }
    }
    cell ("sky130_fd_sc_hd__ebufn_4")}] $tiny_liberty]

set or_and {
module or_and (a, b, c, d, y);
  input a, b, c, d;
  output y;
  wire n;
  sky130_fd_sc_hd__o21a_1 g1 (.A1(a), .A2(b), .B1(c), .X(n));
  sky130_fd_sc_hd__nand2_1 g2 (.A(n), .B(d), .Y(y));
endmodule
}
set or_and_path {{c rise} {g1/B1 rise} {g1/X rise} {g2/A rise} {g2/Y fall} {y fall}}

test paths-states-1 {one vector for each set of side pin levels, the first as sensitise picks} -body {
    set library [yards::liberty::read_library [makeFile $o21a_liberty paths_o21a.lib]]
    set netlist [yards::paths::bind $library [yards::paths::parse_netlist $or_and]]
    set states [yards::paths::side_states $netlist [tiny_path $or_and_path]]
    list [lmap state $states {dict get $state vector}] [lmap state $states {dict get $state levels}] \
        [dict get [yards::paths::sensitise $netlist [tiny_path $or_and_path]] vector]
} -result {{{a 1 b 0 d 1} {a 0 b 1 d 1} {a 1 b 1 d 1}} {{g1/A1 1 g1/A2 0 g2/B 1} {g1/A1 0 g1/A2 1 g2/B 1} {g1/A1 1 g1/A2 1 g2/B 1}} {a 1 b 0 d 1}}

test paths-states-2 {an input off the path adds no side state} -body {
    set library [tiny_library]
    set text [string map {"(a, b, c, y)" "(a, b, c, e, y)" "input a, b, c;" "input a, b, c, e;"} $two_nands]
    set netlist [yards::paths::bind $library [yards::paths::parse_netlist $text]]
    lmap state [yards::paths::side_states $netlist [tiny_path $nand_path]] {dict get $state vector}
} -result {{b 1 c 1 e 0}}

test paths-states-3 {a path that cannot be sensitised has no side state} -body {
    set library [tiny_library]
    set netlist [yards::paths::bind $library [yards::paths::parse_netlist $reconvergent]]
    yards::paths::side_states $netlist [tiny_path {{a rise} {g1/A rise} {g1/Y fall} {g2/A fall} {g2/Y rise} {y rise}}]
} -result {}

# slowest side state

proc state_run {index path} {
    dict create index $index path $path delay 1e-10
}

test paths-slowest-1 {the slowest side state stands for its path, in either order} -body {
    set runs [list [state_run 1 7] [state_run 2 7] [state_run 3 8]]
    set delays {1 {delay 1.2e-10} 2 {delay 1.3e-10} 3 {delay 0.9e-10}}
    set forward [yards::paths::slowest_runs $runs $delays]
    set backward [yards::paths::slowest_runs [lreverse $runs] $delays]
    list [dict get $forward 7 run index] [dict get $forward 7 count] [dict get $backward 7 run index] \
        [dict get $forward 8 measured]
} -result {2 2 2 {delay 0.9e-10}}

test paths-slowest-2 {a failed side state fails its path, in either order} -body {
    set runs [list [state_run 1 7] [state_run 2 7]]
    set delays {1 {delay 1.2e-10} 2 {error {measure failed ()}}}
    list [dict get [yards::paths::slowest_runs $runs $delays] 7 measured] \
        [dict get [yards::paths::slowest_runs [lreverse $runs] $delays] 7 measured]
} -result {{error {measure failed ()}} {error {measure failed ()}}}

test paths-slowest-3 {a run without a result fails} -body {
    yards::paths::slowest_runs [list [state_run 1 7] [state_run 2 7]] {1 {delay 1e-10}}
} -returnCodes error -result {slowest: run 2 of path 7 has no result}

# sta path list

set sta_text "yards_paths 1
path 1 a rise y rise 1.5e-10 {a rise 0} {g1/A rise 0} {g1/Y fall 7e-11} {g2/A fall 7e-11} {g2/Y rise 1.5e-10} {y rise 1.5e-10}
count 1"

test paths-sta-1 {a path list is read} -body {
    set paths [yards::paths::parse_sta_paths $sta_text]
    list [llength $paths] [dict get [lindex $paths 0] delay] [llength [dict get [lindex $paths 0] points]]
} -result {1 1.5e-10 6}

test paths-sta-2 {a list without its count line fails} -body {
    yards::paths::parse_sta_paths [join [lrange [split $sta_text \n] 0 1] \n]
} -returnCodes error -match glob -result {*cut short*}

test paths-sta-3 {a garbled path line fails} -body {
    yards::paths::parse_sta_paths [string map {1.5e-10 fast} $sta_text]
} -returnCodes error -match glob -result {*not a positive number*}

test paths-sta-4 {a missing report fails} -body {
    yards::paths::read_sta_paths [file join [temporaryDirectory] no_such_paths.txt]
} -returnCodes error -match glob -result {*cannot read*}

test paths-sta-5 {an empty report fails} -body {
    yards::paths::parse_sta_paths ""
} -returnCodes error -match glob -result {*first line*}

# ngspice output

test paths-spice-1 {delays, a failed measure and a missing line} -body {
    set text "yards_path 1 1.234e-10\nyards_path 2 \nother output\n"
    yards::paths::parse_spice_delays $text {1 2 3}
} -result {1 {delay 1.234e-10} 2 {error {measure failed ()}} 3 {error {no result line}}}

test paths-spice-2 {a path reported twice fails} -body {
    yards::paths::parse_spice_delays "yards_path 1 1e-10\nyards_path 1 2e-10\n" {1}
} -returnCodes error -match glob -result {*twice*}

test paths-spice-3 {a garbled value fails its path} -body {
    yards::paths::parse_spice_delays "yards_path 1 1.2e-10s\n" {1}
} -result {1 {error {measure failed (1.2e-10s)}}}

# comparison

test paths-compare-1 {just inside the limit passes, just past fails} -body {
    set result [yards::paths::compare {{1 109.9e-12 100e-12} {2 110.1e-12 100e-12} {3 90.1e-12 100e-12} {4 89.9e-12 100e-12}} 10]
    list [lmap row [dict get $result results] {dict get $row pass}] [dict get $result failures]
} -result {{1 0 1 0} 2}

test paths-compare-2 {the worst path is found in either order} -body {
    set rows {{a 104e-12 100e-12} {b 93e-12 100e-12} {c 106e-12 100e-12}}
    list [dict get [yards::paths::compare $rows 10] worst name] \
        [dict get [yards::paths::compare [lreverse $rows] 10] worst name]
} -result {b b}

test paths-compare-3 {a failed measure is a failure, not a pass} -body {
    set result [yards::paths::compare {{1 100e-12 {error {measure failed ()}}} {2 100e-12 101e-12}} 10]
    list [dict get $result failures] [dict get [lindex [dict get $result results] 0] pass]
} -result {1 0}

test paths-compare-4 {no paths at all fails} -body {
    yards::paths::compare {} 10
} -returnCodes error -match glob -result {*no path*}

# deck

test paths-deck-1 {gates follow the subcircuit port order, supplies tied, launch ramped} -setup {
    set folder [makeDirectory paths_netlists]
    foreach cell {sky130_fd_sc_hd__nand2_1} {
        makeFile ".subckt $cell A B VGND VNB VPB VPWR Y\n.ends\n" $cell.spice $folder
    }
} -body {
    set library [tiny_library]
    set netlist [yards::paths::bind $library [yards::paths::parse_netlist $two_nands]]
    set run [dict merge [tiny_path $nand_path] {vector {b 1 c 1} trigger_pct 50 target_pct 50}]
    set settings [dict create models /kit/models.spice section tt netlists $folder load 0.005 \
        vdd 1.8 temperature 25 ramp_rise 1e-10 ramp_fall 1e-10 step 1e-12 start 5e-11]
    set deck [yards::paths::build_deck "* title\n@INSTANCES@\n@LOADS@\n@CONTROL@\n" $netlist [list $run] $settings]
    set lines [split $deck \n]
    list [lsearch -inline $lines xg2*] [lsearch -inline $lines c_y*] \
        [lsearch -inline $lines {alter @v_a*}] [lsearch -inline $lines {alter @v_c*}] \
        [lsearch -inline $lines meas*]
} -result {{xg2 n_n n_c vgnd vgnd vpwr vpwr n_y sky130_fd_sc_hd__nand2_1} {c_y n_y 0 5.000000e-15} {alter @v_a[pwl] = [ 0 0.0 5.000000e-11 0.0 1.500000e-10 1.8 9.500000e-10 1.8 ]} {alter @v_c[pwl] = [ 0 1.8 5.000000e-11 1.8 1.500000e-10 1.8 9.500000e-10 1.8 ]} {meas tran yards_1 trig v(n_a) val=0.9 rise=1 targ v(n_y) val=0.9 rise=1}}

test paths-deck-2 {a subcircuit with an unknown port fails} -setup {
    set folder [makeDirectory paths_netlists_bad]
    makeFile ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y EXTRA\n.ends\n" sky130_fd_sc_hd__nand2_1.spice $folder
} -body {
    set library [tiny_library]
    set netlist [yards::paths::bind $library [yards::paths::parse_netlist $two_nands]]
    set run [dict merge [tiny_path $nand_path] {vector {b 1 c 1} trigger_pct 50 target_pct 50}]
    set settings [dict create models /kit/models.spice section tt netlists $folder load 0.005 \
        vdd 1.8 temperature 25 ramp_rise 1e-10 ramp_fall 1e-10 step 1e-12 start 5e-11]
    yards::paths::build_deck "@INSTANCES@" $netlist [list $run] $settings
} -returnCodes error -match glob -result {*port EXTRA*}

test paths-deck-3 {a missing subcircuit file fails} -body {
    set library [tiny_library]
    set netlist [yards::paths::bind $library [yards::paths::parse_netlist $two_nands]]
    set settings [dict create models /kit/models.spice section tt netlists [file join [temporaryDirectory] none] \
        load 0.005 vdd 1.8 temperature 25 ramp_rise 1e-10 ramp_fall 1e-10 step 1e-12 start 5e-11]
    yards::paths::build_deck "@INSTANCES@" $netlist {} $settings
} -returnCodes error -match glob -result {*cannot read*}

test paths-deck-4 {ports run over a continuation line and stop at the parameters} -setup {
    set folder [makeDirectory paths_netlists_wrapped]
    makeFile ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB\n+ VPB VPWR Y w=1\n.ends\n" sky130_fd_sc_hd__nand2_1.spice $folder
} -body {
    set library [tiny_library]
    set netlist [yards::paths::bind $library [yards::paths::parse_netlist $two_nands]]
    set settings [dict create models /kit/models.spice section tt netlists $folder load 0.005 \
        vdd 1.8 temperature 25 ramp_rise 1e-10 ramp_fall 1e-10 step 1e-12 start 5e-11]
    lsearch -inline [split [yards::paths::build_deck "@INSTANCES@" $netlist {} $settings] \n] xg1*
} -result {xg1 n_a n_b vgnd vgnd vpwr vpwr n_n sky130_fd_sc_hd__nand2_1}

test paths-deck-5 {a netlist file without the cell's subcircuit fails} -setup {
    set folder [makeDirectory paths_netlists_other]
    makeFile ".subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y\n.ends\n" sky130_fd_sc_hd__nand2_1.spice $folder
} -body {
    set library [tiny_library]
    set netlist [yards::paths::bind $library [yards::paths::parse_netlist $two_nands]]
    set settings [dict create models /kit/models.spice section tt netlists $folder load 0.005 \
        vdd 1.8 temperature 25 ramp_rise 1e-10 ramp_fall 1e-10 step 1e-12 start 5e-11]
    yards::paths::build_deck "@INSTANCES@" $netlist {} $settings
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nand2_1 not in*}

# mapping failures and flows

set root [file dirname [file dirname [file normalize [info script]]]]

proc run_flow {name args} {
    set code [catch {exec [info nameofexecutable] [file join $::root flows $name.tcl] {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "$name.tcl did not run: $output"
        }
        set code [lindex $status 2]
    }
    list $code [regsub {\nchild process exited abnormally$} $output {}]
}

set fa_design {
module one_adder (a, b, c, s);
  input a, b, c;
  output s;
  sky130_fd_sc_hd__fa_1 gate_fa (.A(a), .B(b), .CIN(c), .SUM(s));
endmodule
}

test paths-map-1 {a cell the library lacks is named with its instance} -body {
    yards::paths::map_failure "1. Executing HIERARCHY pass.\nERROR: Module `\\sky130_fd_sc_hd__fa_1' referenced in module `\\paths_release' in cell `\\gate_fa' is not part of the design.\n" small.lib
} -result {the design places sky130_fd_sc_hd__fa_1 (instance gate_fa), which small.lib does not hold}

test paths-map-2 {another error is passed on, a log without one gives nothing} -body {
    list [yards::paths::map_failure "ERROR: Assertion failed: selection is not empty.\n" small.lib] \
        [yards::paths::map_failure "End of script.\n" small.lib]
} -result {{yosys: Assertion failed: selection is not empty.} {}}

test paths-flow-1 {the mapping fails by name without its library} -body {
    run_flow map -lib [file join [temporaryDirectory] no_such.lib] -out [file join [temporaryDirectory] map_none]
} -match glob -result {1 {map: FAIL: cannot read */no_such.lib}}

test paths-flow-2 {the timed paths fail by name without their library} -body {
    run_flow paths -lib [file join [temporaryDirectory] no_such.lib] -netlists [temporaryDirectory] \
        -out [file join [temporaryDirectory] paths_none]
} -cleanup {
    file delete -force [file join [temporaryDirectory] paths_none]
} -match glob -result {1 {paths: FAIL: cannot read */no_such.lib}}

test paths-flow-3 {the mapping fails by name on a cell the library lacks} -body {
    set library [makeFile $::tiny_liberty paths_tiny.lib]
    set design [makeFile $fa_design one_adder.v]
    run_flow map -lib $library -design $design -top one_adder -out [file join [temporaryDirectory] map_fa]
} -cleanup {
    file delete -force [file join [temporaryDirectory] map_fa]
} -match glob -result {1 {map: FAIL: the design places sky130_fd_sc_hd__fa_1 (instance gate_fa), which */paths_tiny.lib does not hold, see *}}

test paths-flow-4 {the timed paths fail by name on a cell the library lacks} -body {
    set library [makeFile $::tiny_liberty paths_tiny.lib]
    set design [makeFile $fa_design one_adder.v]
    run_flow paths -lib $library -design $design -top one_adder -netlists [temporaryDirectory] \
        -out [file join [temporaryDirectory] paths_fa]
} -cleanup {
    file delete -force [file join [temporaryDirectory] paths_fa]
} -match glob -result {1 {paths: FAIL: the design places sky130_fd_sc_hd__fa_1 (instance gate_fa), which */paths_tiny.lib does not hold, see *}}

test paths-flow-5 {the mapping fails by name without its design} -body {
    set library [makeFile $::tiny_liberty paths_tiny.lib]
    run_flow map -lib $library -design [file join [temporaryDirectory] no_such.v] -out [file join [temporaryDirectory] map_nodesign]
} -match glob -result {1 {map: FAIL: cannot read */no_such.v}}

# pocv path sigma against a hand calculation from the tables

set sigma_liberty {
library (sigmas) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template (load_first) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("inverter") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                ocv_sigma_cell_rise (delay_3x3) {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0010, 0.0020, 0.0045", "0.0030, 0.0075, 0.0050", "0.0080, 0.0065, 0.0110");
                }
                ocv_sigma_cell_fall (delay_3x3) {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0021, 0.0033, 0.0052", "0.0040, 0.0061, 0.0079", "0.0095, 0.0088, 0.0130");
                }
            }
        }
    }
    cell ("adder") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("S") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                ocv_sigma_cell_rise (delay_3x3) {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("1, 1, 1", "1, 1, 1", "1, 1, 1");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                ocv_sigma_cell_rise (delay_3x3) {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("2, 2, 2", "2, 2, 2", "2, 2, 2");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : combinational;
                ocv_sigma_cell_fall (load_first) {
                    index_1("0.001, 0.01, 0.1");
                    index_2("0.01, 0.1, 1.0");
                    values("1, 1, 1", "1, 1, 1", "1, 1, 1");
                }
            }
        }
    }
}
}

proc sigma_library {} {
    return [yards::liberty::read_library [makeFile $::sigma_liberty paths_sigma.lib]]
}

proc sigma_stage {cell in out inEdge outEdge slew load} {
    dict create instance u1 cell $cell in_pin $in out_pin $out in_edge $inEdge out_edge $outEdge \
        slew $slew load $load sigma 0
}

# The point lies in the last interval of both axes at a quarter of the slew
# step and four fifths of the load step: 0.15 * 0.0075 + 0.6 * 0.0050
# + 0.05 * 0.0065 + 0.2 * 0.0110 = 0.00665 ns for the rise table, and
# 0.15 * 0.0061 + 0.6 * 0.0079 + 0.05 * 0.0088 + 0.2 * 0.0130 = 0.008695 ns
# for the fall table. Swapped axes would give 0.007475 ns.
test paths-sigma-1 {off the grid in both axes in the last interval, each edge its own table} -body {
    set library [sigma_library]
    list [format %.6f [expr {[yards::paths::stage_sigma $library [sigma_stage inverter A Y fall rise 0.325e-9 0.082e-12]] * 1e12}]] \
        [format %.6f [expr {[yards::paths::stage_sigma $library [sigma_stage inverter A Y rise fall 0.325e-9 0.082e-12]] * 1e12}]]
} -result {6.650000 8.695000}

test paths-sigma-2 {grid points and the first interval} -body {
    set library [sigma_library]
    list [format %.6f [expr {[yards::paths::stage_sigma $library [sigma_stage inverter A Y fall rise 1e-9 0.1e-12]] * 1e12}]] \
        [format %.6f [expr {[yards::paths::stage_sigma $library [sigma_stage inverter A Y fall rise 0.01e-9 0.001e-12]] * 1e12}]] \
        [format %.6f [expr {[yards::paths::stage_sigma $library [sigma_stage inverter A Y fall rise 0.055e-9 0.0055e-12]] * 1e12}]]
} -result {11.000000 1.000000 3.375000}

test paths-sigma-3 {the timing group whose sense fits the edges is taken} -body {
    set library [sigma_library]
    list [format %.6f [expr {[yards::paths::stage_sigma $library [sigma_stage adder A S rise rise 0.2e-9 0.02e-12]] * 1e9}]] \
        [format %.6f [expr {[yards::paths::stage_sigma $library [sigma_stage adder A S fall rise 0.2e-9 0.02e-12]] * 1e9}]]
} -result {1.000000 2.000000}

test paths-sigma-4 {a missing table, a table indexed by load first and a point off the table fail} -body {
    set library [sigma_library]
    set errors {}
    foreach stage [list [sigma_stage adder A S rise fall 0.2e-9 0.02e-12] [sigma_stage adder B S rise fall 0.2e-9 0.02e-12] \
            [sigma_stage inverter A Y fall rise 2e-9 0.02e-12] [sigma_stage inverter B Y fall rise 0.2e-9 0.02e-12]] {
        catch {yards::paths::stage_sigma $library $stage} message
        lappend errors $message
    }
    join $errors \n
} -match glob -result {liberty: adder A rise to S fall has 0 ocv_sigma_cell_fall tables, not one
liberty: ocv_sigma_cell_fall of adder B rise to S fall is not indexed by input slew and then output load
liberty: ocv_sigma_cell_rise of inverter A fall to Y rise at slew 2.0* and load 0.02*: yards: 2.0* lies outside the index 0.01 to 1.0
liberty: inverter B fall to Y rise has 0 timing groups, not one}

test paths-sigma-5 {the path sigma is the root sum of squares of the stages} -body {
    set record [dict create stages [list [sigma_stage inverter A Y fall rise 0.325e-9 0.082e-12] \
        [sigma_stage inverter A Y rise fall 0.325e-9 0.082e-12]]]
    format %.4f [expr {[yards::paths::hand_sigma [sigma_library] $record] * 1e12}]
} -result 10.9465

# pocv report

set sigma_text {yards_sigma 1
units 1e-09 1e-12
path {{a rise} {u1/A rise} {u1/Y fall} {y fall}} 4.0e-11 2.0e-12
| Startpoint: a (input port)
| Endpoint: y (output port)
| Path Group: unconstrained
| Path Type: max
| 
|         Cap        Slew       Delay   Variation        Time   Description
| ---------------------------------------------------------------------------
|                            0.000000                0.000000 ^ input external delay
|    0.002276    0.053133    0.000000                0.000000 ^ a (in)
|                0.053133    0.000000                0.000000 ^ u1/A (inverter)
|                                        0.002000               sigma
|    0.005000    0.031267    0.040000                0.040000 v u1/Y (inverter)
|                0.031267    0.000000                0.040000 v y (out)
|                                                    0.040000   data arrival time
| ---------------------------------------------------------------------------
| (Path is unconstrained)
count 1}

test paths-pocv-1 {a pocv report is read, slew at the input pin and load at the output} -body {
    set record [lindex [yards::paths::parse_sta_sigmas $sigma_text] 0]
    set stage [lindex [dict get $record stages] 0]
    list [dict get $record name] [dict get $record sigma] \
        [lmap key {instance cell in_pin out_pin in_edge out_edge} {dict get $stage $key}] \
        [format %.6e [dict get $stage slew]] [format %.6e [dict get $stage load]] [format %.6e [dict get $stage sigma]]
} -result {{a^ u1/A^ u1/Yv yv} 2.0e-12 {u1 inverter A Y rise fall} 5.313300e-11 5.000000e-15 2.000000e-12}

test paths-pocv-2 {a stage without its sigma line fails} -body {
    yards::paths::parse_sta_sigmas [regsub -line {^\|\s+0.002000\s+sigma\n} $sigma_text {}]
} -returnCodes error -match glob -result {*output u1/Y has no sigma line*}

test paths-pocv-3 {a line that is not read fails} -body {
    yards::paths::parse_sta_sigmas [string map {"data arrival time" "data arrival"} $sigma_text]
} -returnCodes error -match glob -result {*cannot read report line*data arrival'}

test paths-pocv-4 {a path without its report, a cut list and a wrong first line fail} -body {
    set errors {}
    lappend errors [catch {yards::paths::parse_sta_sigmas [regsub -all -line {^\|.*\n} $sigma_text {}]} message] $message
    lappend errors [catch {yards::paths::parse_sta_sigmas [regsub {\ncount 1$} $sigma_text {}]} message] $message
    lappend errors [catch {yards::paths::parse_sta_sigmas [string map {yards_sigma yards_paths} $sigma_text]} message] $message
    lappend errors [catch {yards::paths::parse_sta_sigmas ""} message] $message
    join $errors \n
} -result {1
sta sigmas: path 1: the report has no data arrival time
1
sta sigmas: no count line, the list is cut short
1
sta sigmas: first line is not 'yards_sigma 1'
1
sta sigmas: first line is not 'yards_sigma 1'}

test paths-pocv-5 {a path sigma that is not positive fails} -body {
    yards::paths::parse_sta_sigmas [string map {"4.0e-11 2.0e-12" "4.0e-11 0"} $sigma_text]
} -returnCodes error -match glob -result {*sigma '0' is not a positive number}

test paths-pocv-6 {a missing pocv list fails} -body {
    yards::paths::read_sta_sigmas [file join [temporaryDirectory] no_such_sigma.txt]
} -returnCodes error -match glob -result {*cannot read*}

proc sigma_records {sigma stage} {
    list [dict create name {a^ u1/A^ u1/Yv yv} mean 4e-11 sigma $sigma \
        stages [list [dict merge [sigma_stage inverter A Y rise fall 0.325e-9 0.082e-12] [list sigma $stage]]]]
}

test paths-pocv-7 {just inside the limit passes, just past it fails, against the tables and the stages} -body {
    set library [sigma_library]
    set paths [list [dict create index 1 points {{a rise} {u1/A rise} {u1/Y fall} {y fall}}]]
    set hand 8.695e-12
    lmap {sigma stage} [list [expr {$hand + 0.9e-14}] $hand [expr {$hand + 1.1e-14}] $hand \
            [expr {$hand - 1.1e-14}] $hand $hand [expr {$hand + 1.1e-14}] $hand [expr {$hand - 0.9e-14}]] {
        dict get [yards::paths::compare_sigmas $paths [sigma_records $sigma $stage] $library 1e-14] failures
    }
} -result {0 1 1 1 0}

test paths-pocv-8 {a nominal path without a pocv record and a pocv path without a nominal one fail} -body {
    set library [sigma_library]
    set records [sigma_records 8.695e-12 8.695e-12]
    list [catch {yards::paths::compare_sigmas [list [dict create index 1 points {{b rise} {u1/A rise} {u1/Y fall} {y fall}}]] \
            $records $library 1e-14} message] $message \
        [catch {yards::paths::compare_sigmas {} $records $library 1e-14} message] $message
} -result {1 {sigma: path 1 b^ u1/A^ u1/Yv yv has no pocv record} 1 {sigma: pocv paths not in the nominal list: a^ u1/A^ u1/Yv yv}}

# pocv in OpenSTA on the committed release library

set release_library [file join $root liberty release yards_sky130_fd_sc_hd__tt_025C_1v80.lib]

proc run_pocv {folder} {
    global env
    file mkdir $folder
    array set saved [array get env]
    foreach {name value} [list MODE pocv LIB $::release_library NETLIST [file join $::root tests cases paths_release.v] \
            TOP paths_release OUT $folder SLEW 0.0531329 LOAD 0.005] {
        set env(YARDS_PATHS_$name) $value
    }
    set code [catch {exec sta -no_init -no_splash -exit [file join $::root sta paths.tcl] 2>@1} output]
    foreach name [array names env YARDS_PATHS_*] {
        unset env($name)
    }
    if {$code || ![string match "*yards_paths_sta pocv done*" $output]} {
        error "sta pocv run failed: $output"
    }
    return [yards::paths::read_sta_sigmas [file join $folder sta_sigma.txt]]
}

# Doubling a stage sigma or reading the other edge's table must put the
# hand value past the limit, or the comparison would not catch either.
test paths-pocv-9 {OpenSTA's sigma of the longest release path is the hand value from the tables} -body {
    set library [yards::liberty::read_library $release_library]
    set records [run_pocv [file join [temporaryDirectory] pocv_release]]
    set record ""
    foreach candidate $records {
        if {[dict get $candidate name] eq "n^ gate_mux/A0^ gate_mux/Yv gate_fa/Av gate_fa/SUM^ gate_ebufn/A^ gate_ebufn/Z^ bus^"} {
            set record $candidate
        }
    }
    set sigma [dict get $record sigma]
    set scales [yards::paths::library_scales $library]
    set values [lmap stage [dict get $record stages] {yards::paths::stage_sigma $library $stage $scales}]
    set swapped [lmap stage [dict get $record stages] {
        set flip [dict create rise fall fall rise]
        yards::paths::stage_sigma $library [dict replace $stage in_edge [dict get $flip [dict get $stage in_edge]] \
            out_edge [dict get $flip [dict get $stage out_edge]]] $scales
    }]
    set hand [yards::paths::root_sum_square $values]
    set limit $yards::paths::sigma_limit
    set misses {}
    for {set index 0} {$index < [llength $values]} {incr index} {
        set doubled [yards::paths::root_sum_square [lreplace $values $index $index [expr {2 * [lindex $values $index]}]]]
        if {abs($doubled - $sigma) <= $limit} {
            lappend misses "doubled stage $index"
        }
        set other [yards::paths::root_sum_square [lreplace $values $index $index [lindex $swapped $index]]]
        if {abs($other - $sigma) <= $limit} {
            lappend misses "other edge at stage $index"
        }
    }
    list [llength $values] [expr {abs($hand - $sigma) <= $limit}] \
        [expr {abs([yards::paths::hand_sigma $library $record] - $hand) < 1e-18}] $misses
} -cleanup {
    file delete -force [file join [temporaryDirectory] pocv_release]
} -result {3 1 1 {}}

test paths-pocv-10 {every release path's sigma is the root sum of squares of its stage sigmas} -body {
    set records [run_pocv [file join [temporaryDirectory] pocv_stages]]
    set misses {}
    foreach record $records {
        set stages [yards::paths::root_sum_square [lmap stage [dict get $record stages] {dict get $stage sigma}]]
        if {abs($stages - [dict get $record sigma]) > $yards::paths::sigma_limit} {
            lappend misses [dict get $record name]
        }
    }
    list [expr {[llength $records] >= 3}] $misses
} -cleanup {
    file delete -force [file join [temporaryDirectory] pocv_stages]
} -result {1 {}}

test paths-flow-6 {a crash of sta in pocv mode fails the timed paths} -setup {
    set bin [makeDirectory paths_fake_bin]
    set fake [makeFile "#!/bin/sh\nif \[ \"\$YARDS_PATHS_MODE\" = pocv \]; then kill -SEGV \$\$; fi\nexec [auto_execok sta] \"\$@\"\n" sta $bin]
    file attributes $fake -permissions 0755
    set saved $env(PATH)
    set env(PATH) $bin:$env(PATH)
} -body {
    run_flow paths -lib $release_library -design [file join $root tests cases paths_release.v] -top paths_release \
        -netlists [temporaryDirectory] -out [file join [temporaryDirectory] paths_crash]
} -cleanup {
    set env(PATH) $saved
    file delete -force [file join [temporaryDirectory] paths_crash] $bin
} -match glob -result {1 {paths: FAIL: sta (pocv) failed (killed by SIGSEGV), see */sta_pocv.log}}

cleanupTests
