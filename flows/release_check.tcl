lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set jobs 0
set library liberty/release/yards_sky130_fd_sc_hd__tt_025C_1v80.lib
set report ""
set pending signoff/pending
set usage "usage: tclsh flows/release_check.tcl ?-library PATH? ?-report PATH? ?-pending PATH? ?-jobs N?"
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {key value} $argv {
    switch -- $key {
        -library { set library $value }
        -report { set report $value }
        -pending { set pending $value }
        -jobs { set jobs $value }
        default {
            puts stderr $usage
            exit 2
        }
    }
}

# kit and corner from the library's name
if {![regexp {^yards_(.+)__([^_]+_[^_]+_[^_]+)\.lib$} [file tail $library] -> lib corner]} {
    puts stderr "release check: $library is not named yards_LIB__CORNER.lib"
    exit 1
}
if {$report eq ""} {
    set report reports/release_$corner.txt
}
yards::load_kit -lib $lib -corner $corner
if {[catch {yards::merge::check $library} message]} {
    puts "release check: FAIL: [regsub {^yards: } $message {}]"
    exit 1
}
set started [clock seconds]
set failed 0

# digest of the inputs against the report
if {[catch {yards::release::check_digest -library $library -report $report -pending $pending} message]} {
    puts "release digest: FAIL: $message"
    set failed 1
} else {
    puts "release digest: $message"
}

# second method on the committed sigma
if {[catch {yards::release::sigma_check $library -jobs $jobs} result]} {
    puts "release sigma: FAIL: $result"
    set failed 1
} else {
    puts [yards::release::sigma_text $result]
    foreach row [dict get $result rows] {
        if {[dict get $row verdict] ne ""} {
            set failed 1
        }
    }
    if {[llength [dict get $result failures]] > 0} {
        set failed 1
    }
}
puts "release check of $library: [expr {$failed ? "FAIL" : "pass"}], [expr {[clock seconds] - $started}] s with [yards::jobs $jobs] workers"
exit $failed
