lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set jobs 0
if {[llength $argv] == 2 && [lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh flows/extract.tcl ?-jobs N?"
    exit 2
}

# every release cell, in the style that make qa simulates
yards::load_kit
yards::extract -cells $yards::release::cells -jobs $jobs
