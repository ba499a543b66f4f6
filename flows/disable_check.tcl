lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set records ""
set jobs 0
if {[llength $argv] % 2} {
    puts stderr "usage: tclsh flows/disable_check.tcl ?-records DIR? ?-build DIR? ?-jobs N?"
    exit 2
}
foreach {key value} $argv {
    switch -- $key {
        -records { set records $value }
        -build { set ::yards::state(build) [file normalize $value] }
        -jobs { set jobs $value }
        default {
            puts stderr "usage: tclsh flows/disable_check.tcl ?-records DIR? ?-build DIR? ?-jobs N?"
            exit 2
        }
    }
}

# records with a disable group, played back at one point per table
if {[catch {
    yards::load_kit
    if {$records eq ""} {
        set records [yards::build_dir char]
    }
    set corner [yards::kit::record corner]
    set folder [file join $records $corner]
    set paths [lsort [glob -nocomplain -directory $folder *.json]]
    if {[llength $paths] == 0} {
        yards::fail "no characterisation record in $folder"
    }
    set chosen {}
    foreach path $paths {
        if {[llength [yards::disable::groups [yards::lvf::read_record $path]]] > 0} {
            lappend chosen $path
        }
    }
    if {[llength $chosen] == 0} {
        yards::fail "none of the [llength $paths] records in $folder has a three_state_disable group"
    }
    set started [clock milliseconds]
    set rows [yards::disable::check $chosen $jobs]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
} message]} {
    puts stderr "disable check: [string map {"yards: " ""} $message]"
    exit 1
}

set failed 0
foreach row $rows {
    puts [yards::disable::line $row]
    if {[dict get $row verdict] ne "pass"} {
        incr failed
    }
}
puts "disable check: [llength $rows] table(s) of [llength $chosen] record(s) in $folder, $failed beyond 5% or 2 ps or not measured, [format %.1f $elapsed] s"
exit [expr {$failed > 0}]
