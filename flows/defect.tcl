lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

# the options are defect_screen's own: tclsh flows/defect.tcl -help lists them
set options $argv
if {$options eq "-help"} {
    yards::defect_screen -help
    exit 0
}
if {[llength $options] % 2 || ![dict exists $options -cell]} {
    puts stderr "usage: tclsh flows/defect.tcl -cell CELL -open NET ?option value ...?"
    exit 2
}
set jobs [expr {[dict exists $options -jobs] ? [dict get $options -jobs] : 0}]
set started [clock seconds]
if {[catch {
    yards::load_kit
    yards::extract -cells [list [dict get $options -cell]] -support {} -jobs $jobs
    set result [yards::defect_screen {*}$options]
} message]} {
    puts stderr $message
    exit 1
}
puts [yards::read_file [dict get $result summary]]
yards::log "defect screen: [llength [dict get $result datasets]] datasets in [dict get $result folder], [expr {[clock seconds] - $started}] s"
