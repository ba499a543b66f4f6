lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set jobs 0
set cells {inv_1 nand2_1 buf_8 nor4b_1}
foreach {key value} $argv {
    switch -- $key {
        -jobs { set jobs $value }
        -cells { set cells $value }
        default {
            puts stderr "usage: tclsh flows/plain.tcl ?-jobs N? ?-cells LIST?"
            exit 2
        }
    }
}
if {[llength $argv] % 2 || [llength $cells] == 0} {
    puts stderr "usage: tclsh flows/plain.tcl ?-jobs N? ?-cells LIST?"
    exit 2
}

# nominal tables from the kit's own SPICE, no extraction, into build/plain
yards::load_kit
set corner [yards::kit::record corner]
set base [yards::build_dir plain]
set records [file join $base char]
set out [file join $base lib]

# records of an earlier cell list would otherwise join the library
file delete -force [file join $records $corner]

yards::plain::netlists -cells $cells -out $base
yards::characterize -cells $cells -style plain -mc 0 -netlists $base -records $records -out $out -jobs $jobs
yards::write_lvf -records $records -out $out -maker "make plain: tclsh flows/plain.tcl"
