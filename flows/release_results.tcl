lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set report ""
set signoff ""
set records ""
set usage "usage: tclsh flows/release_results.tcl -report reports/release_CORNER.txt -signoff build/signoff/release_CORNER/report.json -records build/char/CORNER"
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {key value} $argv {
    switch -- $key {
        -report { set report $value }
        -signoff { set signoff $value }
        -records { set records $value }
        default {
            puts stderr $usage
            exit 2
        }
    }
}
if {$report eq "" || $signoff eq "" || $records eq ""} {
    puts stderr $usage
    exit 2
}

# kit and corner from the report's title
if {[catch {
    set title [lindex [split [yards::read_file $report] \n] 0]
    if {![regexp {^Release library yards_(.+)__([^_]+_[^_]+_[^_]+)$} $title -> lib corner]} {
        yards::fail "release report $report does not open with its title 'Release library yards_LIB__CORNER'"
    }
    yards::load_kit -lib $lib -corner $corner
    set lines [yards::release::fill_results -report $report -signoff $signoff -records $records]
} message]} {
    puts stderr "release results: FAIL: [regsub {^yards: } $message {}]"
    exit 1
}
puts "release results: $report"
puts [join $lines \n]
