lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

# groups that write_lvf left out of the library, each needing a row in the pending list
if {[llength $argv] ni {2 3} || [lindex $argv 2] ni {"" plain extracted}} {
    puts stderr "usage: tclsh flows/left_out.tcl build/lib/CORNER/missing.txt signoff/pending ?plain|extracted?"
    exit 2
}
lassign $argv missingPath pendingPath library
if {$library eq ""} {
    set library extracted
}
if {[catch {yards::lvf::check_left_out $missingPath $pendingPath $library} entries]} {
    puts stderr $entries
    exit 1
}

set unlisted 0
foreach entry $entries {
    dict with entry {}
    if {$row eq ""} {
        puts "left out without a row: $group at $corner ($reason)"
        incr unlisted
    } else {
        puts "left out by $row: $group at $corner ($reason)"
    }
}
puts "left_out: [llength $entries] left out of the library, $unlisted of them without a row in $pendingPath"
exit [expr {$unlisted > 0}]
