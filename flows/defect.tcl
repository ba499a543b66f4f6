lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

# defect_screen's own options, and two of the flow's: -report writes the summary with its command
# and commit, -require lists verdicts that every dataset's threshold screen must reach
set options $argv
if {$options eq "-help"} {
    yards::defect_screen -help
    puts "  -report PATH       summary with its command and commit (default: none)\n  -require PAIRS     pairs of a resistance (or control) and caught or {not caught} that every dataset's screens must reach (default: none)"
    exit 0
}
if {[llength $options] % 2 || ![dict exists $options -cell]} {
    puts stderr "usage: tclsh flows/defect.tcl -cell CELL -open NET ?-report PATH? ?-require PAIRS? ?option value ...?"
    exit 2
}
set report ""
set require ""
foreach key {-report -require} {
    if {[dict exists $options $key]} {
        set [string range $key 1 end] [dict get $options $key]
        dict unset options $key
    }
}
set jobs [expr {[dict exists $options -jobs] ? [dict get $options -jobs] : 0}]
set started [clock seconds]
set commit [yards::study::commit]
if {[catch {
    yards::load_kit
    yards::extract -cells [list [dict get $options -cell]] -support {} -jobs $jobs
    set result [yards::defect_screen {*}$options]
    set misses {}
    if {$require ne ""} {
        set misses [yards::screen::require [dict get $result screens] $require]
    }
} message]} {
    puts stderr $message
    exit 1
}
set summary [yards::read_file [dict get $result summary]]
puts $summary
set seconds [expr {[clock seconds] - $started}]
if {$report ne ""} {
    yards::write_file $report "Defect screen report\n\nCommand: [string trim "make defect (tclsh flows/defect.tcl $argv)"]\nCommit: $commit\nRun time: $seconds s with [yards::jobs $jobs] workers\n\n$summary"
    yards::log "defect screen report written to $report"
}
yards::log "defect screen: [llength [dict get $result datasets]] datasets in [dict get $result folder], $seconds s"
if {[llength $misses]} {
    puts "defect screen: FAIL: [join $misses {; }]"
    exit 1
}
if {$require ne ""} {
    puts "defect screen: every dataset meets {$require}"
}
