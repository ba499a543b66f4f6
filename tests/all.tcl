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
foreach path $files {
    catch {exec [info nameofexecutable] $path << "" 2>@1} output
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
