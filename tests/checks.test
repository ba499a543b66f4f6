package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards
package require json

yards::load_kit

proc group {name ratios} {
    dict create name $name sigma [dict create check [dict create ratio $ratios]]
}

proc state {groups {estimator ""}} {
    set state [dict create short inv_1 groups $groups]
    if {$estimator ne ""} {
        dict set state estimator $estimator
    }
    return $state
}

set estimator [dict create cell_rise [dict create mean 0.98 entries 4 samples 50 half 0.303 verdict ""]]

test checks-1 {a run of fewer samples than the judged count says so in the record, with its count} -body {
    set checks [yards::char::sigma_checks [state {}] 49]
    list [dict get $checks second_method judged] [dict get $checks second_method reason] \
        [dict get $checks estimator judged] [dict get $checks estimator reason]
} -result {0 {not judged: 49 samples, 50 needed} 0 {not judged: 49 samples, 50 needed}}

test checks-2 {at the judged count, least and greatest ratio of a class whichever group holds them} -body {
    set one [yards::char::sigma_checks [state [list [group a {cell_rise 0.9}] [group b {cell_rise 1.1}]] $estimator] 50]
    set two [yards::char::sigma_checks [state [list [group a {cell_rise 1.1}] [group b {cell_rise 0.9}]] $estimator] 50]
    foreach checks [list $one $two] {
        set class [dict get $checks second_method classes cell_rise]
        lappend result [dict get $class least] [dict get $class greatest] [dict get $class entries] \
            [dict get $checks estimator classes cell_rise mean]
    }
    set result
} -result {0.9 1.1 2 0.98 0.9 1.1 2 0.98}

test checks-3 {a ratio just past either bound is named as missed, one just inside is not} -body {
    set checks [yards::char::sigma_checks [state [list [group a {cell_rise 0.7999 cell_fall 0.8001}] \
        [group b {cell_rise 1.2501 cell_fall 1.2499}]] $estimator] 50]
    dict get $checks second_method missed
} -result {{a cell_rise} {b cell_rise}}

test checks-4 {fifty samples without the estimator check or without a group's second method fail} -body {
    list [catch {yards::char::sigma_checks [state [list [group a {cell_rise 1.0}]]] 50} one] $one \
        [catch {yards::char::sigma_checks [state [list [dict create name a sigma [dict create check {}]]] $estimator] 50} two] $two
} -result {1 {yards: inv_1: 50 samples but no estimator check was made} 1 {yards: inv_1 a: 50 samples but no second method was made}}

test checks-5 {the record carries both checks as JSON, judged or not} -body {
    set judged [json::json2dict [yards::char::checks_json [yards::char::sigma_checks \
        [state [list [group a {cell_rise 1.05}]] $estimator] 100]]]
    set unjudged [json::json2dict [yards::char::checks_json [yards::char::sigma_checks [state {}] 12]]]
    list [dict get $judged second_method judged] [dict get $judged second_method samples] \
        [dict get $judged second_method classes cell_rise median] [dict get $judged estimator classes cell_rise half] \
        [dict get $unjudged estimator judged] [dict get $unjudged estimator reason]
} -result {true 100 1.05 0.303 false {not judged: 12 samples, 50 needed}}

cleanupTests
