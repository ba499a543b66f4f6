lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

# each merged library against the parts folder that its list names
if {[llength $argv] == 0} {
    puts stderr "usage: tclsh flows/parts.tcl LIBRARY ..."
    exit 2
}
set failed 0
foreach library $argv {
    if {[catch {yards::merge::check $library} message]} {
        puts stderr "parts: FAIL: [regsub {^yards: } $message {}]"
        set failed 1
    } else {
        puts "parts: $library: $message"
    }
}
exit $failed
