package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-fa-[pid]]
file delete -force $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit
set full sky130_fd_sc_hd__fa_1
yards::extract -cells fa_1 -support {} -out [file join $tmp build extract]
set netlist [file join $tmp build extract $full.c.spice]

# the negative SUM groups at 1.5 ns and 0.5 fF, every side state at a 2 ps step and at half of it,
# where an edge 0.85 ns after the opposite one once moved 25 to 28 ps
set state [yards::char::prepare $full $netlist]
set frame [yards::char::deck_frame $full $netlist]
set blocks {}
set plan {}
foreach group [dict get $state groups] {
    if {[dict get $group pin] ne "SUM" || [dict get $group sense] ne "negative"} {
        continue
    }
    set index 0
    foreach side [dict get $group states] {
        foreach tmax {0.002 0.001} divisions {20 40} {
            set id [dict get $group related_pin].$index.$divisions
            lappend blocks [yards::char::point_block $full $group $side 1.5 0.0005 $tmax 1 $id $divisions]
            dict set plan $id $group
        }
        incr index
    }
}
dict set frame POINTS [join $blocks \n\n]
dict set frame PASS "negative SUM at 1.5 ns and 0.5 fF"
set results [dict get [yards::runner::run [list [yards::decks::make fa_1.sum nominal.sp $frame [list $netlist]]] -jobs 1 -label "fa_1 SUM decks"] fa_1.sum]

proc values {id} {
    yards::char::convert $::full [dict get $::plan $id] 1.5 0.0005 1 [dict get $::results $id]
}

test fa-1 {every negative SUM state at 1.5 ns and 0.5 fF passes the step test when the step is halved} -body {
    set verdicts {}
    foreach related {A B CIN} {
        foreach index {0 1} {
            set coarse [values $related.$index.20]
            set fine [values $related.$index.40]
            puts [format "fa_1 %s to SUM (negative), state %d: cell_rise %.3f ps against %.3f ps, cell_fall %.3f ps against %.3f ps" $related $index \
                [expr {[dict get $coarse cell_rise] * 1000}] [expr {[dict get $fine cell_rise] * 1000}] \
                [expr {[dict get $coarse cell_fall] * 1000}] [expr {[dict get $fine cell_fall] * 1000}]]
            lappend verdicts [yards::char::step_check $::full 1.5 0.0005 $coarse $fine]
        }
    }
    set verdicts
} -output * -match glob -result {{} {} {} {} {} {}}

file delete -force $tmp
cleanupTests
