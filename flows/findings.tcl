lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

if {[llength $argv] == 0 || $argv eq "-help"} {
    puts stderr "usage: tclsh flows/findings.tcl REPORT ?-corner C? ?option value ...? (the options of yards::report_findings)"
    exit 2
}
set corner tt_025C_1v80
set index [lsearch -exact $argv -corner]
if {$index > 0} {
    set corner [lindex $argv [expr {$index + 1}]]
}
yards::load_kit -corner $corner
if {[catch {yards::report_findings {*}$argv} message]} {
    puts stderr "findings: $message"
    exit 1
}
