lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

# the merged library read by the project's reader and by liberty-parser, entry by entry
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flows/readback.tcl LIBRARY"
    exit 2
}
set path [lindex $argv 0]
set peer [file join [file dirname [file normalize [info script]]] .. tests peer read_liberty.py]
set library [yards::liberty::read_library $path]

set queries {}
set ours {}
foreach cell [yards::liberty::groups $library cell] {
    set name [lindex [dict get $cell args] 0]
    foreach pin [yards::liberty::groups $cell pin] {
        set pinName [lindex [dict get $pin args] 0]
        if {[yards::liberty::attr $pin direction] eq "input"} {
            lappend queries pin $name $pinName capacitance
            lappend ours [yards::liberty::attr $pin capacitance]
            continue
        }
        foreach timing [yards::liberty::groups $pin timing] {
            set related [yards::liberty::attr $timing related_pin]
            foreach table {cell_rise fall_transition} {
                set values [dict get [yards::liberty::table [lindex [yards::liberty::groups $timing $table] 0]] values]
                set last [expr {[llength $values] - 1}]
                set lastColumn [expr {[llength [lindex $values 0]] - 1}]
                foreach {i j} [list 0 0 $last $lastColumn 1 [expr {$lastColumn / 2}]] {
                    lappend queries table $name $pinName $related $table $i $j
                    lappend ours [lindex $values $i $j]
                }
            }
        }
    }
    lappend queries cell $name cell_leakage_power
    lappend ours [yards::liberty::attr $cell cell_leakage_power]
}
if {[llength $ours] == 0} {
    yards::fail "$path holds no entry to compare"
}

if {[catch {exec python3 $peer $path {*}$queries 2>@1} output]} {
    yards::fail "liberty-parser could not read $path: $output"
}
set theirs [split [string trim $output] \n]
if {[llength $theirs] != [llength $ours]} {
    yards::fail "liberty-parser gave [llength $theirs] values for [llength $ours] queries"
}
set differ 0
foreach mine $ours other $theirs {
    if {![string is double -strict $other] || abs($mine - $other) > 1e-9 * max(1.0, abs($mine))} {
        incr differ
        puts "differs: ours $mine, liberty-parser $other"
    }
}
puts "readback: [llength $ours] entries of $path, $differ differ"
exit [expr {$differ > 0}]
