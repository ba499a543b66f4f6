lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh flows/merge.tcl PARTS CELLS LIBRARY"
    exit 2
}
lassign $argv parts cells library
if {[catch {yards::merge::write $parts $cells $library} message]} {
    puts stderr "merge: FAIL: [regsub {^yards: } $message {}]"
    exit 1
}
