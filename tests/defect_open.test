package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-defect-open-[pid]]
file delete -force $tmp
set ::yards::state(build) [file join $tmp build]
set jobs [expr {[info exists env(JOBS)] && [string is integer -strict $env(JOBS)] && $env(JOBS) > 0 ? min(2, $env(JOBS)) : 2}]
yards::load_kit
yards::extract -cells mux2i_2 -support {} -jobs $jobs

# hand calculation: 0.69 times 30 kOhm times the 7.35 fF load of the operating point

test defect-run-1 {30 kOhm on Y adds at least half of 0.69 R C = 152.1 ps to A0 to Y at 1.80 V, and at most twice it} -body {
    set result [yards::defect_screen -cell mux2i_2 -open Y -arcs A0-Y-negative -mc 10 -vdd {1.28 1.8} -ohms 30k \
        -jobs $jobs -out [file join $tmp out]]
    set lines {}
    foreach entry [dict get $result nominal] {
        lassign [dict get $entry delays] intact open
        set hand [expr {0.69 * 30000 * [dict get $entry load]}]
        set shift [expr {$open - $intact}]
        puts "defect-run-1: [dict get $entry name]: shift [format %.2f $shift] ps against 0.69 R C [format %.2f $hand] ps"
        lappend lines [list [dict get $entry name] [expr {$shift >= 0.5 * $hand && $shift <= 2.0 * $hand}]]
    }
    list $lines [lmap path [dict get $result datasets] {file tail $path}] [dict get $result refused]
} -result {{{A0-Y-negative.cell_rise 1} {A0-Y-negative.cell_fall 1}} {A0-Y-negative.cell_rise.csv A0-Y-negative.cell_fall.csv} {}}

test defect-run-3 {both screens of the run: the control is decided not caught, and every row has both labels} -body {
    set verdicts {}
    dict for {name kinds} [dict get $result screens] {
        dict for {kind entries} $kinds {
            lappend verdicts "$name $kind" [lmap entry $entries {list [dict get $entry ohms] [dict get $entry verdict verdict]}]
        }
    }
    set labels [split [string trim [yards::read_file [file join $tmp out mux2i_2 Y A0-Y-negative.cell_rise.labels.csv]]] \n]
    list $verdicts [llength $labels] [lindex $labels 0]
} -result {{{A0-Y-negative.cell_rise threshold} {{control {not caught}} {30000 undecided}} {A0-Y-negative.cell_rise knn} {{control {not caught}} {30000 undecided}} {A0-Y-negative.cell_fall threshold} {{control {not caught}} {30000 undecided}} {A0-Y-negative.cell_fall knn} {{control {not caught}} {30000 undecided}}} 41 open,instance,fold,resistance,label,threshold,knn}

test defect-run-2 {the screen's data: every instance's twins, defect-free first, in one fold, at both voltages} -body {
    set data [yards::defect::read_csv [file join $tmp out mux2i_2 Y A0-Y-negative.cell_fall.csv]]
    set rows [dict get $data rows]
    set slower 0
    foreach {intact open} $rows {
        if {[lindex [dict get $open delays] 1] > [lindex [dict get $intact delays] 1] + 76} {
            incr slower
        }
    }
    list [dict get $data volts] [dict get $data resistances] [llength $rows] $slower \
        [regexp {30 kOhm \+[0-9.]+ \(0.69 R C 152.14\)} [yards::read_file [file join $tmp out mux2i_2 Y screen.txt]]]
} -result {{1.28 1.8} {0.001 30000} 20 10 1}

cleanupTests
file delete -force $tmp
