package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set cases [file join [file dirname [file normalize [info script]]] cases models]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-runner-[pid]]
file delete -force $tmp
file copy $cases $tmp

test runner-1 {a model section's files include its nested includes and not another section's} -body {
    lmap path [yards::runner::model_files [file join $tmp top.lib.spice] tt] {file tail $path}
} -result {top.lib.spice parameters.spice deeper.spice}

test runner-2 {an edit that keeps the file size changes the model hash} -body {
    set files [yards::runner::model_files [file join $tmp top.lib.spice] tt]
    set before [yards::runner::content_hash $files]
    set path [file join $tmp nested parameters.spice]
    set text [yards::read_file $path]
    yards::write_file $path [string map {0.0041 0.0042} $text]
    set after [yards::runner::content_hash $files]
    list [expr {[string length $text] == [file size $path]}] [expr {$before ne $after}]
} -result {1 1}

test runner-3 {an edit two includes deep changes the model hash} -body {
    set files [yards::runner::model_files [file join $tmp top.lib.spice] tt]
    set before [yards::runner::content_hash $files]
    yards::write_file [file join $tmp nested deeper.spice] ".param sw_vth0_test = 0.013\n"
    expr {$before ne [yards::runner::content_hash $files]}
} -result 1

test runner-4 {an edit in another section leaves the hash alone} -body {
    set files [yards::runner::model_files [file join $tmp top.lib.spice] tt]
    set before [yards::runner::content_hash $files]
    yards::write_file [file join $tmp nested other.spice] ".param sw_vth0_other = 0.6\n"
    expr {$before eq [yards::runner::content_hash $files]}
} -result 1

test runner-5 {a missing include fails} -body {
    yards::write_file [file join $tmp broken.lib.spice] ".lib tt\n.include nested/missing.spice\n.endl tt\n"
    yards::runner::model_files [file join $tmp broken.lib.spice] tt
} -returnCodes error -match glob -result {yards: cannot read *missing.spice}

test runner-6 {nothing to hash fails} -body {
    yards::runner::content_hash {}
} -returnCodes error -result {yards: no file to hash}

file delete -force $tmp
cleanupTests
