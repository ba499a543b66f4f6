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

# two styles, one with a left-out group read from a missing.txt in tests/cases
proc study_figures {} {
    set entries [yards::study::medians [file join $::cases reference_small.csv]]
    set figures {}
    foreach style {c rc} overall {6.5 13.5} {
        dict set figures $style overall $overall
        dict set figures $style verdict "SIGNOFF PARTIAL"
        dict set figures $style entries $entries
        dict set figures $style left_out {}
    }
    dict set figures rc left_out [yards::lvf::check_left_out [file join $::cases study_missing.txt] \
        [file join $::cases pending_empty.txt]]
    return $figures
}

test study-6 {the report names each style's left-out groups with their reasons, and none where none is} -body {
    set text [yards::study::report [study_figures] {c rc} tt_025C_1v80 abc1234]
    list [regexp {(?n)^style c left out: none$} $text] \
        [regexp {(?n)^style rc left out, so its entries are not compared:\n  sky130_fd_sc_hd__ebufn_4 TE_B Z positive three_state_disable: no tables: output not driven to its level before the edge at slew 0.01, load 0.0057 \(1.294 V\)$} $text] \
        [regexp {(?n)^overall \(sign-off\)\s+6.50\s+13.50$} $text]
} -result {1 1 1}

test study-commit-1 {changes to the libraries and reports that make qa writes do not mark the commit, a source change does} -body {
    list [yards::study::source_changes " M liberty/release/yards_sky130_fd_sc_hd__tt_025C_1v80.lib\n M reports/release_tt_025C_1v80.txt\n"] \
        [yards::study::source_changes " M reports/shipped_tt_025C_1v80.txt\n M lib/yards/characterize.tcl"] \
        [yards::study::source_changes "R  doc/old.rst -> doc/manual.rst"] [yards::study::source_changes ""]
} -result {{} lib/yards/characterize.tcl doc/manual.rst {}}

test study-commit-2 {a garbled status line fails} -body {
    yards::study::source_changes "garbled"
} -returnCodes error -result {yards: cannot read the git status line 'garbled'}

cleanupTests
