lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards
package require json

set jobs 0
set styles {c rc}
set cells {}
set config signoff/candidates_release.toml
foreach {key value} $argv {
    switch -- $key {
        -jobs { set jobs $value }
        -styles { set styles $value }
        -cells { set cells $value }
        -config { set config $value }
        default {
            puts stderr "usage: tclsh flows/study.tcl ?-jobs N? ?-styles {c rc}? ?-cells LIST? ?-config signoff/NAME.toml?"
            exit 2
        }
    }
}

# both extraction styles, nominal, judged by the sign-off's reference group on the unpruned library
set commit [yards::study::commit]
yards::load_kit
set corner [yards::kit::record corner]
set library yards_[yards::kit::record lib]__$corner.lib
if {[llength $cells] == 0} {
    yards::extract -jobs $jobs
} else {
    yards::extract -cells $cells -jobs $jobs
}
set figures {}
foreach style $styles {
    set base [yards::build_dir study $style]
    set options [list -style $style -jobs $jobs -mc 0 -records [file join $base char] -out [file join $base lib]]
    if {[llength $cells] > 0} {
        lappend options -cells $cells
    }
    yards::characterize {*}$options
    yards::write_lvf -records [file join $base char] -out [file join $base lib] -simulated ""
    set merged [file join $base $library]
    exec make -s lib PARTS=[file join $base lib $corner] LIBRARY=[file join $base yards_unused.lib] CANDIDATES=$merged >@ stdout
    catch {exec signoff run $config --only reference -D library=$merged 2>@1} output
    puts $output
    set name [file rootname [file tail $config]]
    set report [file join build signoff $name report.json]
    set csv [file join build signoff $name models reference.$corner.csv]
    if {![file exists $report] || ![file exists $csv]} {
        yards::fail "the sign-off's reference group left no report for style $style"
    }
    file copy -force $csv [file join $base reference.$corner.csv]
    set data [json::json2dict [yards::read_file $report]]
    set key kit_median_error_${corner}_extracted_pct
    if {![dict exists $data figures $key]} {
        yards::fail "the sign-off's report has no $key for style $style"
    }
    dict set figures $style overall [dict get $data figures $key]
    set verdict "no SIGNOFF line"
    regexp {(?n)^SIGNOFF .*$} $output verdict
    dict set figures $style verdict $verdict
    dict set figures $style entries [yards::study::medians [file join $base reference.$corner.csv]]
    dict set figures $style left_out [yards::lvf::check_left_out [file join $base lib $corner missing.txt] signoff/pending]
}
yards::write_file reports/extraction_style.txt [yards::study::report $figures $styles $corner $commit "tclsh flows/study.tcl $argv" $config]
puts [yards::read_file reports/extraction_style.txt]
