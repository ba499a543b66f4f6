package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set cases [file normalize [file join [file dirname [info script]] cases]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-threshold-[pid]]
file delete -force $tmp
file mkdir $tmp
yards::load_kit

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# threshold search

# goods 10 12 14 16 and opens 13 18 20: cost 2 at 12.5 (two overkills) and at 17 (one escape)
test threshold-fit-1 {a cost tie goes to fewer overkills, whatever the order of the rows} -body {
    set delays {10 12 14 16 13 18 20}
    set labels {0 0 0 0 1 1 1}
    list [yards::screen::threshold_fit $delays $labels] \
        [yards::screen::threshold_fit [lreverse $delays] [lreverse $labels]]
} -result {{threshold 17.0 cost 2 overkills 0 escapes 1} {threshold 17.0 cost 2 overkills 0 escapes 1}}

# goods 10 12 12 and opens 12 15: cost 2 at 11 (two overkills) and at 13.5 (one escape, the 12 ps open)
test threshold-fit-2 {repeated delays: a candidate never splits rows of one delay} -body {
    yards::screen::threshold_fit {10 12 12 12 15} {0 0 0 1 1}
} -result {threshold 13.5 cost 2 overkills 0 escapes 1}

test threshold-fit-3 {below the least and above the greatest: every row fails, or every row passes} -body {
    list [yards::screen::threshold_fit {5 6 7} {1 1 1}] [yards::screen::threshold_fit {5 6 7} {0 0 0}] \
        [yards::screen::threshold_fit {5 6 7 8} {1 1 0 0}] \
        [lmap delay {-1e9 1e9} {yards::screen::threshold_label -Inf $delay}] \
        [lmap delay {-1e9 1e9} {yards::screen::threshold_label Inf $delay}]
} -result {{threshold -Inf cost 0 overkills 0 escapes 0} {threshold Inf cost 0 overkills 0 escapes 0} {threshold -Inf cost 2 overkills 2 escapes 0} {1 1} {0 0}}

# One overkill costs 1 and one escape 2. With defect-free rows at 10 and 12 and an open at 11, failing
# from 10.5 costs one overkill (1) and passing all costs one escape (2); swapped costs would pass all.
# With a third defect-free row at 13, two overkills tie with one escape, and fewer overkills win.
test threshold-fit-4 {the costs of 1 and 2: one escape weighs two overkills, never the other way} -body {
    list [yards::screen::threshold_fit {10 11 12} {0 1 0}] [yards::screen::threshold_fit {10 11 12 13} {0 1 0 0}]
} -result {{threshold 10.5 cost 1 overkills 1 escapes 0} {threshold Inf cost 2 overkills 0 escapes 1}}

test threshold-fit-5 {a garbled or a mismatched row fails} -body {
    set messages {}
    foreach {delays labels} {{10 x} {0 1} {10 11} {0 2} {10 11} {0} {} {}} {
        catch {yards::screen::threshold_fit $delays $labels} message
        lappend messages $message
    }
    join $messages \n
} -result {yards: threshold row 'x 1' is garbled
yards: threshold row '11 2' is garbled
yards: a threshold needs one label a delay and one row at least, not 2 delays and 1 labels
yards: a threshold needs one label a delay and one row at least, not 0 delays and 0 labels}

# the hand case of tests/cases/defect_small.csv, three folds of two instances at 1.80 V:
# fold 1 trains on 9 11 13 14 (defect-free) and 12.5 15 16 18 (open): cost 2 at 11.75 and at 14.5,
# fewer overkills at 14.5, so the open of 13.5 escapes; fold 2 trains to 12.75 (cost 1), which fails
# the defect-free 13 and passes the open of 12.5; fold 3 trains to 12.25 (cost 1), which fails the
# defect-free 14
test threshold-case-1 {the hand case: thresholds, labels and counts of every fold} -body {
    set data [yards::defect::read_csv [file join $cases defect_small.csv]]
    set rows [yards::screen::open_rows $data 30000]
    set tested [yards::screen::threshold_screen $rows 1]
    set counts [yards::screen::fold_counts $rows [dict get $tested labels]]
    list [dict get $tested thresholds] [dict get $tested labels] $counts
} -result {{1 14.5 2 12.75 3 12.25} {0 0 0 1 1 0 1 0 1 0 1 1} {1 {tp 1 fn 1 fp 0 tn 2} 2 {tp 1 fn 1 fp 1 tn 1} 3 {tp 2 fn 0 fp 1 tn 1}}}

test threshold-case-2 {the hand case's figures: pooled counts, fold averages and their fold counts} -body {
    set data [yards::defect::read_csv [file join $cases defect_small.csv]]
    set entry [lindex [yards::screen::dataset $data 1.80] 1]
    set averages [dict get $entry figures averages]
    list [dict get $entry ohms] [dict get $entry figures pooled] \
        [rounded [lmap key {defect.recall defect.precision free.recall free.precision} {dict get $averages $key mean}]] \
        [lmap key {defect.recall defect.precision defect.f1 free.f1} {dict get $averages $key folds}] \
        [dict get $entry verdict verdict]
} -result {30000 {tp 4 fn 2 fp 2 tn 4} {0.6667 0.7222 0.6667 0.7222} {3 3 3 3} undecided}

test threshold-case-3 {the feature is the delay at the nominal supply, and a sweep without it fails} -body {
    list [yards::screen::feature_index {1.28 1.80 1.95} 1.8] [catch {yards::screen::feature_index {1.28 1.95} 1.8} message] $message
} -result {1 1 {yards: the threshold screen needs the delay at the nominal 1.8 V, which the sweep {1.28 1.95} lacks}}

# figures

test threshold-figures-1 {a fold with no row failed leaves the opens' precision and F1 of that fold, and says so} -body {
    set figures [yards::screen::figures {1 {tp 0 fn 1 fp 0 tn 1} 2 {tp 1 fn 0 fp 0 tn 1}}]
    set averages [dict get $figures averages]
    list [dict get $averages defect.precision] [dict get $averages defect.f1] [dict get $averages defect.recall] \
        [dict get $averages free.precision]
} -result {{mean 1.0 folds 1} {mean 1.0 folds 1} {mean 0.5 folds 2} {mean 0.75 folds 2}}

test threshold-figures-2 {every fold empty in a class gives no average, never a zero} -body {
    dict get [yards::screen::figures {1 {tp 1 fn 0 fp 1 tn 0} 2 {tp 1 fn 0 fp 1 tn 0}}] averages free.precision
} -result {mean {} folds 0}

# Wilson intervals and verdicts

test threshold-wilson-1 {Wilson intervals of 20 of 20, 35 of 35 and 0 of 20} -body {
    rounded [list {*}[yards::screen::wilson 20 20] {*}[yards::screen::wilson 35 35] {*}[yards::screen::wilson 0 20]]
} -result {0.8389 1.0000 0.9011 1.0000 0.0000 0.1611}

# p = 0.3, n = 10: centre (0.3 + 0.19207) / 1.38415 = 0.35551, half 1.95996 sqrt(0.021 + 0.0096036) / 1.38415 = 0.24772
test threshold-wilson-2 {3 of 10 against a hand calculation, and a garbled count fails} -body {
    list [rounded [yards::screen::wilson 3 10]] [catch {yards::screen::wilson 11 10} message] $message
} -result {{0.1078 0.6032} 1 {yards: a Wilson interval needs 0 <= k <= n and n >= 1, not k = 11, n = 10}}

proc verdict_of {tp fn fp tn} {
    dict get [yards::screen::verdict [dict create tp $tp fn $fn fp $fp tn $tn]] verdict
}

test threshold-verdict-1 {40 of 40 caught and none of 40 failed is caught; 20 of 20 is undecided} -body {
    list [verdict_of 40 0 0 40] [verdict_of 20 0 0 20] [verdict_of 35 0 0 35]
} -result {caught undecided caught}

test threshold-verdict-2 {recall just on and just past 90 %, overkill just on and just past 10 %} -body {
    list [verdict_of 9 1 0 40] [verdict_of 899 101 0 1000] [verdict_of 170 30 0 200] \
        [verdict_of 40 0 4 36] [verdict_of 40 0 5 36] [verdict_of 40 0 12 28]
} -result {undecided undecided {not caught} undecided undecided {not caught}}

test threshold-verdict-3 {a verdict on one class alone fails} -body {
    verdict_of 0 0 1 9
} -returnCodes error -result {yards: a verdict needs rows of both classes, not 0 + 0 opens and 1 + 9 defect-free}

test threshold-control-1 {the control labels the defect-free twins as opens, and is not caught} -body {
    set data [yards::defect::read_csv [file join $cases defect_small.csv]]
    set entry [lindex [yards::screen::dataset $data 1.80] 0]
    list [dict get $entry ohms] [dict get $entry figures pooled] [dict get $entry verdict verdict] \
        [dict get $entry figures averages free.precision]
} -result {control {tp 6 fn 0 fp 6 tn 0} {not caught} {mean {} folds 0}}

# refinement and requirements

proc entries {pairs} {
    lmap {ohms verdict} $pairs {dict create ohms $ohms verdict [dict create verdict $verdict]}
}

test threshold-refine-1 {the geometric midpoint below the smallest open caught, in either order} -body {
    list [yards::screen::refinement [entries {control {not caught} 1000.0 {not caught} 3000.0 caught 10000.0 caught}]] \
        [yards::screen::refinement [entries {10000.0 caught 3000.0 caught 1000.0 undecided control {not caught}}]] \
        [yards::screen::refinement [entries {1000.0 caught 3000.0 caught}]] \
        [yards::screen::refinement [entries {1000.0 undecided 3000.0 {not caught}}]]
} -result {1730.0 1730.0 {} {}}

test threshold-require-1 {a required verdict that a dataset misses, or a screen that is missing, fails} -body {
    set screens [dict create rise [dict create threshold [entries {control {not caught} 30000.0 caught}] knn [entries {control {not caught} 30000.0 caught}]] \
        fall [dict create threshold [entries {control {not caught} 30000.0 undecided}] knn [entries {control {not caught} 30000.0 caught}]]]
    list [yards::screen::require $screens {30k caught control {not caught}}] \
        [yards::screen::require $screens {10k caught}] [catch {yards::screen::require $screens {30k}} message] $message \
        [catch {yards::screen::require $screens {30k found}} message] $message
} -result {{{fall threshold: 30k is undecided, not caught}} {{rise threshold: no screen at 10k} {rise knn: no screen at 10k} {fall threshold: no screen at 10k} {fall knn: no screen at 10k}} 1 {yards: requirements come as pairs of a resistance and a verdict, not '30k'} 1 {yards: a required verdict is caught or not caught, not 'found'}}

test threshold-labels-1 {the labels file gives every row of every screen as tested in its fold} -body {
    set data [yards::defect::read_csv [file join $cases defect_small.csv]]
    set lines [split [yards::screen::labels_text [yards::screen::screens $data 1.80]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 13] [lindex $lines 14] [lindex $lines end-1]
} -result {26 open,instance,fold,resistance,label,threshold,knn control,1,1,0.001,0,1,1 30000,1,1,0.001,0,0,0 30000,2,1,0.001,0,0,0 30000,6,3,30000,1,1,1}

cleanupTests
file delete -force $tmp
