lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

# the merged library read by the project's reader and by liberty-parser, entry by entry
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flows/readback.tcl LIBRARY"
    exit 2
}
set path [lindex $argv 0]
set peer [file join [file dirname [file normalize [info script]]] .. tests peer read_liberty.py]

proc fail {message} {
    puts stderr "readback: FAIL: $message"
    exit 1
}

if {![file readable $path]} {
    fail "cannot read $path"
}
if {[catch {yards::merge::check $path} message]} {
    fail [regsub {^yards: } $message {}]
}
if {[catch {yards::readback::entries [yards::liberty::read_library $path]} entries]} {
    fail "$path: [regsub {^yards: } $entries {}]"
}
set queries {}
foreach {query value} $entries {
    lappend queries {*}$query
}

# the peer takes every query in one run
if {[catch {exec python3 $peer $path {*}$queries 2>@1} output]} {
    fail "liberty-parser could not read $path: $output"
}
set theirs [split [string trim $output] \n]
if {[catch {yards::readback::differences $entries $theirs} differences]} {
    fail "$path: [regsub {^yards: } $differences {}]"
}
foreach difference $differences {
    lassign $difference query mine other
    puts "differs: $query: ours $mine, liberty-parser $other"
}
puts "readback: [llength $theirs] entries of $path, [llength $differences] differ"
exit [expr {[llength $differences] > 0}]
