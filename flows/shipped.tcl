lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

# the options are compare_shipped's own: tclsh flows/shipped.tcl -help lists them
if {[catch {yards::compare_shipped {*}$argv} message]} {
    puts stderr $message
    exit 1
}
