package require tcltest
namespace import ::tcltest::*

# failing cases that stay in as listed misses: "file test-name reason" a line
set here [file dirname [file normalize [info script]]]
set misses {}
set listing [file join $here misses.txt]
if {[file exists $listing]} {
    set channel [open $listing]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\S+)\s+(\S+)\s+(.+)$} $line -> file name reason] && [string index $file 0] ne "#"} {
            lappend misses $name $reason
        }
    }
    close $channel
}

set passed 0
set failed 0
set listed 0
set failures {}
set files [lsort [glob -directory $here *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $here $name.test}]
}
# test files run side by side, as many as JOBS (default the core count), each in its own tclsh
set jobs [expr {[info exists env(JOBS)] && [string is integer -strict $env(JOBS)] && $env(JOBS) > 0 ? $env(JOBS) : 0}]
if {$jobs == 0 && [catch {exec nproc} jobs]} {
    set jobs 1
}
set waiting $files
set running 0
set outputs {}

proc start_next {} {
    global waiting running
    while {$running < $::jobs && [llength $waiting] > 0} {
        set path [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        set channel [open |[list [info nameofexecutable] $path << "" 2>@1] r]
        fconfigure $channel -blocking 0
        set ::text($channel) ""
        fileevent $channel readable [list collect $channel $path]
        incr running
    }
    if {$running == 0} {
        set ::finished 1
    }
}

proc collect {channel path} {
    append ::text($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    dict set ::outputs $path $::text($channel)
    unset ::text($channel)
    incr ::running -1
    start_next
}

start_next
if {![info exists finished]} {
    vwait finished
}

foreach path $files {
    set output [dict get $outputs $path]
    puts $output
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            if {[dict exists $misses $name]} {
                incr listed
                puts "listed miss: $name ([dict get $misses $name])"
            } else {
                lappend failures "[file tail $path] $name"
            }
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            incr passed $pass
            if {$skip > 0} {
                lappend failures "[file tail $path]: $skip test(s) skipped"
            }
        }
    }
    if {![regexp {Total\s+\d+\s+Passed} $output]} {
        lappend failures "[file tail $path]: no tcltest summary (crashed or exited early)"
    }
}
set failed [llength $failures]
foreach failure $failures {
    puts "FAILED: $failure"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
