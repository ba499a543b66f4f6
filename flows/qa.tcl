lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set jobs 0
if {[llength $argv] == 2 && [lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh flows/qa.tcl ?-jobs N?"
    exit 2
}
set started [clock seconds]
set commit [yards::study::commit]

# the commands of the statement of work that are built, on their defaults
yards::load_kit
yards::extract -jobs $jobs
yards::characterize -jobs $jobs -mc 100 -seed 11 -points full
yards::write_lvf -maker "make qa: tclsh flows/qa.tcl"

# merged library, its left-out groups, then the release
exec make --no-print-directory lib left-out >@ stdout 2>@ stderr
set corner [yards::kit::record corner]
set name yards_[yards::kit::record lib]__$corner.lib
yards::release::cut -library [yards::build_dir lib $name] -to liberty/release -report reports/release_$corner.txt \
    -missing [yards::build_dir lib $corner missing.txt] \
    -command "make qa ([string trim "tclsh flows/qa.tcl $argv"])" -commit $commit -started $started -jobs $jobs \
    -montecarlo "100 samples of seed 11 on the full kit index"
