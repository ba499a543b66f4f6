package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set cases [file normalize [file join [file dirname [info script]] cases]]
yards::load_kit

# vote rule

test knn-vote-1 {with k = 5 and the costs 1 and 2, one defective vote passes and two fail} -body {
    lmap votes {0 1 2 3 5} {yards::screen::vote $votes}
} -result {0 0 1 1 1}

# training rows at 1 to 10 on one axis; a test row at 0 has the five rows 1 to 5 nearest
test knn-vote-2 {one or two opens among the five nearest rows, with the training rows in both orders} -body {
    set training {{1} {2} {3} {4} {5} {6} {7} {8} {9} {10}}
    set one {0 0 0 0 1 1 1 1 1 1}
    set two {0 0 0 1 1 1 1 1 1 1}
    list [yards::screen::nearest $training $one {{0}}] [yards::screen::nearest $training $two {{0}}] \
        [yards::screen::nearest [lreverse $training] [lreverse $one] {{0}}] \
        [yards::screen::nearest [lreverse $training] [lreverse $two] {{0}}]
} -result {0 1 0 1}

test knn-vote-3 {fewer training rows than neighbours fails} -body {
    yards::screen::nearest {{1} {2} {3} {4}} {0 0 1 1} {{0}}
} -returnCodes error -result {yards: kNN needs 5 training rows at least, not 4}

# scaling

test knn-scale-1 {population standard deviation of the rows given, and a feature without spread fails} -body {
    list [yards::screen::scaling {{1 10} {3 10.5} {5 11}}] [catch {yards::screen::scaling {{1 2} {1 3}}} message] $message
} -result {{{3.0 10.5} {1.632993161855452 0.408248290463863}} 1 {yards: feature 0 has no spread over the defect-free training rows}}

# Defect-free rows spread 0.7 on both axes and opens lie near x = 3, y = 20. Scaled by the
# defect-free rows, the test row (2.5, 1) lies among them; scaled by every row, y shrinks tenfold
# and the same row lies nearer the opens.
test knn-scale-2 {the features are scaled by the defect-free training rows only, which here changes the label} -body {
    set goods {{-1 0.5} {-0.5 -1} {0 1} {0.5 0} {1 -0.5}}
    set opens {{3 20} {3.2 21} {2.8 19} {3.1 22} {2.9 18}}
    set rows {}
    set instance 0
    foreach fold {1 2} {
        foreach delays $goods {
            lappend rows [dict create instance [incr instance] fold $fold resistance 0.001 label 0 delays $delays]
        }
        foreach delays $opens {
            lappend rows [dict create instance [incr instance] fold $fold resistance 30000 label 1 delays $delays]
        }
    }
    lappend rows [dict create instance [incr instance] fold 1 resistance 0.001 label 0 delays {2.5 1}]
    set labels [yards::screen::knn_screen $rows]
    set training [concat $goods $opens]
    lassign [yards::screen::scaling $training] means deviations
    set byAll [yards::screen::nearest [lmap vector $training {yards::screen::scaled $vector $means $deviations}] \
        {0 0 0 0 0 1 1 1 1 1} [list [yards::screen::scaled {2.5 1} $means $deviations]]]
    list [lindex $labels end] $byAll
} -result {0 1}

# the hand case

test knn-case-1 {the hand case of tests/cases/defect_small.csv: the 30 kOhm screen and the control} -body {
    set data [yards::defect::read_csv [file join $cases defect_small.csv]]
    lmap entry [yards::screen::knn_dataset $data] {
        list [dict get $entry ohms] [dict get $entry labels] [dict get $entry figures pooled] [dict get $entry verdict verdict] \
            [dict get $entry figures averages free.precision folds]
    }
} -result {{control {1 1 1 1 1 1 1 1 1 1 1 1} {tp 6 fn 0 fp 6 tn 0} {not caught} 0} {30000 {0 0 0 0 0 0 1 1 1 1 1 1} {tp 6 fn 0 fp 0 tn 6} undecided 3}}

# Every training row of the control has an identical twin with the other label, so two of the
# five nearest rows at least are opens, and every row fails (design review R21)
test knn-control-1 {the control fails every row whatever the order of equal distances} -body {
    set data [yards::defect::read_csv [file join $cases defect_small.csv]]
    set rows [yards::screen::open_rows $data control]
    list [lsort -unique [yards::screen::knn_screen $rows]] [lsort -unique [yards::screen::knn_screen [lreverse $rows]]]
} -result {1 1}

test knn-both-1 {both screens run on the same rows, and the labels file gives both} -body {
    set data [yards::defect::read_csv [file join $cases defect_small.csv]]
    set lines [split [yards::screen::labels_text [yards::screen::screens $data 1.80]] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 16] [llength $lines]
} -result {open,instance,fold,resistance,label,threshold,knn control,1,1,0.001,0,1,1 30000,4,2,0.001,0,1,0 26}

test knn-require-1 {a required verdict is judged in both screens} -body {
    set caught [dict create ohms 30000.0 verdict [dict create verdict caught]]
    set open [dict create ohms 30000.0 verdict [dict create verdict undecided]]
    yards::screen::require [dict create rise [dict create threshold [list $caught] knn [list $open]] fall [dict create threshold [list $caught]]] {30k caught}
} -result {{rise knn: 30k is undecided, not caught} {fall: no knn screen}}

cleanupTests
