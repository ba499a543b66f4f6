package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [info script]] .. lib]
package require yards

yards::load_kit

proc verdict {coarse fine} {
    yards::char::step_check inv_1 1.5 0.0005 \
        [dict create cell_rise $coarse cell_fall 0.05] [dict create cell_rise $fine cell_fall 0.05]
}

# delays near 30 ps, where 0.2 ps is the larger bound
test step-decision-1 {after the third halving, a move just inside the bound accepts the step before it} -body {
    yards::char::step_decision 3 [list [verdict 0.0300 0.0301999] [verdict 0.0300 0.0300]]
} -result {accept 2}

test step-decision-2 {after the third halving, a move just past the bound fails the group} -body {
    lassign [yards::char::step_decision 3 [list "" [verdict 0.0300 0.0302001]]] outcome reason
    list $outcome [string match {step test: cell_rise moves -0.2001 ps*after three halvings} $reason]
} -result {fail 1}

test step-decision-3 {the move counts in both directions} -body {
    list [lindex [yards::char::step_decision 3 [list [verdict 0.0302001 0.0300]]] 0] \
        [lindex [yards::char::step_decision 3 [list [verdict 0.0301999 0.0300]]] 0]
} -result {fail accept}

test step-decision-4 {a move past the bound at the first or second halving halves again} -body {
    list [lindex [yards::char::step_decision 1 [list [verdict 0.0300 0.0310]]] 0] \
        [lindex [yards::char::step_decision 2 [list "" [verdict 0.0300 0.0310]]] 0]
} -result {halve halve}

test step-decision-5 {a first halving within the bound keeps the rule's own step} -body {
    yards::char::step_decision 1 [list "" ""]
} -result {accept 0}

test step-decision-6 {the larger bound of 0.5 % holds for long delays} -body {
    list [verdict 1.0000 1.004999] [expr {[verdict 1.0000 1.005101] ne ""}]
} -result {{} 1}

test step-decision-7 {a level outside one to three, or no corner, fails} -body {
    list [catch {yards::char::step_decision 4 {""}} message] $message \
        [catch {yards::char::step_decision x {""}}] [catch {yards::char::step_decision 2 {}} message] $message
} -result {1 {yards: step halving level '4' is not 1, 2 or 3} 1 1 {yards: step halving at level 2 judged no corner}}

test step-check-1 {a missing delay fails} -body {
    yards::char::step_check inv_1 1.5 0.0005 [dict create cell_rise 0.03] [dict create cell_rise 0.03 cell_fall 0.05]
} -returnCodes error -match glob -result *

cleanupTests
