lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set jobs 0
set cells {o311a_1 mux2i_2 fa_1 ebufn_4 nor4b_1 buf_8 inv_1 nand2_1}
set points full
set notes ""
set usage "usage: tclsh flows/proof_sigma.tcl ?-jobs N? ?-cells LIST? ?-points full|ci?, or -notes REPORT"
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {key value} $argv {
    switch -- $key {
        -jobs { set jobs $value }
        -cells { set cells $value }
        -points { set points $value }
        -notes { set notes $value }
        default {
            puts stderr $usage
            exit 2
        }
    }
}

# rule and notes added to a report from its own table, with nothing simulated
if {$notes ne ""} {
    if {[llength $argv] != 2} {
        puts stderr $usage
        exit 2
    }
    if {[catch {yards::mc::add_proof_notes $notes "tclsh flows/proof_sigma.tcl -notes $notes" [yards::study::commit]} text]} {
        puts stderr "proof_sigma: FAIL: [regsub {^yards: } $text {}]"
        exit 1
    }
    yards::write_file $notes $text
    puts -nonewline $text
    exit 0
}

# two independent Monte Carlo runs on the same nominal tables, compared entry by entry
yards::load_kit
yards::extract -cells $cells -jobs $jobs
set runs {11 100 23 200}
set commit [yards::study::commit]
set started [clock seconds]
foreach {seed samples} $runs {
    yards::characterize -cells $cells -mc $samples -seed $seed -points $points -jobs $jobs \
        -records [yards::build_dir proof seed$seed] -out [yards::build_dir proof lib$seed]
}
set elapsed [expr {[clock seconds] - $started}]

set corner [yards::kit::record corner]
set first {}
set second {}
foreach cell $cells {
    set full [yards::kit::full_name $cell]
    dict set first $full [yards::lvf::read_record [yards::build_dir proof seed11 $corner $full.json]]
    dict set second $full [yards::lvf::read_record [yards::build_dir proof seed23 $corner $full.json]]
}
set comparison [yards::mc::compare_runs $first $second]
set text [yards::mc::proof_report $comparison $cells $points $commit $jobs $elapsed $argv]
yards::write_file reports/proof_sigma.txt $text
puts $text
