package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards
yards::load_kit

set cases [file join [file dirname [file normalize [info script]]] cases]

test study-1 {median of an odd and an even count, values in both orders} -body {
    list [yards::study::median {3 1 2}] [yards::study::median {1 2 3}] \
        [yards::study::median {4 1 3 2}] [yards::study::median {1 2 3 4}]
} -result {2 2 2.5 2.5}

test study-2 {median of nothing fails} -body {
    yards::study::median {}
} -returnCodes error -result {yards: median of no values}

test study-3 {errors by cell and by table from a reference table} -body {
    set result [yards::study::medians [file join $cases reference_small.csv]]
    list [format %.2f [dict get $result overall]] [dict get $result count] \
        [format %.2f [dict get $result cells inv_1]] [format %.2f [dict get $result cells buf_8]] \
        [format %.2f [dict get $result classes cell_rise]] [format %.2f [dict get $result classes cell_fall]]
} -result {17.50 4 10.00 25.00 20.00 5.00}

test study-4 {an entry without a kit value fails by line} -body {
    yards::study::medians [file join $cases reference_garbled.csv]
} -returnCodes error -match glob -result {*line 2 cannot be read*}

test study-5 {a missing reference table fails} -body {
    yards::study::medians [file join $cases no_such_reference.csv]
} -returnCodes error -match glob -result {yards: cannot read *}

cleanupTests
