lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set jobs 0
if {[llength $argv] == 2 && [lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh flows/qa.tcl ?-jobs N?"
    exit 2
}

# the commands of the statement of work that are built, on their defaults
yards::load_kit
yards::extract -jobs $jobs
yards::characterize -jobs $jobs
yards::write_lvf -maker "make qa: tclsh flows/qa.tcl"
