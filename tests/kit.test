package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

test kit-1 {the default kit loads with its corner conditions} -body {
    set record [yards::load_kit]
    list [dict get $record process] [dict get $record temp] [dict get $record vdd] [dict get $record section] [dict get $record mm_section]
} -result {tt 25 1.8 tt tt_mm}

test kit-2 {a kit that does not exist is named} -body {
    yards::load_kit -pdk nokit
} -returnCodes error -match glob -result {yards: kit nokit not found under *}

test kit-3 {a library that does not exist is named} -body {
    yards::load_kit -lib nokit_sc_hd
} -returnCodes error -match glob -result {yards: library nokit_sc_hd not found in kit sky130A*}

test kit-4 {a corner that is not shipped is named with the ones that are} -body {
    yards::load_kit -corner tt_099C_1v80
} -returnCodes error -match glob -result {yards: corner tt_099C_1v80 of sky130_fd_sc_hd not shipped (corners: *tt_025C_1v80*}

test kit-5 {a corner name of the wrong form is refused} -body {
    yards::kit::parse_corner tt_25C_1.8
} -returnCodes error -match glob -result {*not of the form tt_025C_1v80}

test kit-6 {corner names give process, temperature and supply} -body {
    list [yards::kit::parse_corner ss_n40C_1v44] [yards::kit::parse_corner ff_100C_1v95]
} -result {{process ss temp -40 vdd 1.44} {process ff temp 100 vdd 1.95}}

test kit-7 {an unknown cell is named} -setup {
    yards::load_kit
} -body {
    yards::kit::cell nocell_1
} -returnCodes error -result {yards: cell nocell_1 not in sky130_fd_sc_hd at tt_025C_1v80}

test kit-8 {header conventions come from the shipped header} -setup {
    yards::load_kit
} -body {
    list [yards::kit::header slew_derate_from_library] [yards::kit::header slew_lower_threshold_pct_rise] \
        [yards::kit::header slew_upper_threshold_pct_fall] [yards::kit::header time_unit] \
        [lindex [yards::kit::header capacitive_load_unit] 1]
} -result {1.0000000000 20.000000000 80.00000000 1ns pf}

test kit-9 {a cell record holds pins, functions, pg pins, the LEF area and only the index of each table} -setup {
    yards::load_kit
} -body {
    set cell [yards::kit::cell nor4b_1]
    set index [dict get $cell pins Y indexes D_N combinational cell_rise]
    list [dict get $cell area] [dict get $cell pins Y function] [dict get $cell pg_pins VPB pg_type] \
        [llength [lindex $index 0]] [llength [lindex $index 1]] [yards::kit::ports nor4b_1]
} -result {8.7584 (!A&!B&!C&D_N) nwell 7 7 {A B C D_N VGND VNB VPB VPWR Y}}

test kit-10 {short and full names} -setup {
    yards::load_kit
} -body {
    list [yards::kit::full_name inv_1] [yards::kit::full_name sky130_fd_sc_hd__inv_1] [yards::kit::short_name sky130_fd_sc_hd__buf_8]
} -result {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_1 buf_8}

test kit-11 {characterize refuses a single Monte Carlo sample} -setup {
    yards::load_kit
} -body {
    yards::characterize -mc 1
} -returnCodes error -match glob -result {yards: -mc 1 gives no spread*}

test kit-11b {characterize refuses unknown Monte Carlo points} -setup {
    yards::load_kit
} -body {
    yards::characterize -points some
} -returnCodes error -result {yards: -points must be ci or full, not 'some'}

test kit-12 {characterize refuses an unknown extraction style} -setup {
    yards::load_kit
} -body {
    yards::characterize -style rcc
} -returnCodes error -result {yards: -style must be c, rc or plain, not 'rcc'}

test kit-13 {an unknown option is refused by name} -body {
    yards::load_kit -process tt
} -returnCodes error -match glob -result {yards: unknown option -process*}

# header of the kit's library with MAP applied to its text
proc kit_header {map} {
    if {![info exists ::kitText]} {
        set ::kitText [yards::read_file [yards::kit::record liberty]]
    }
    yards::kit::read_header [string map $map $::kitText]
}

test kit-14 {the header keeps bus_naming_style and the defaults where the kit has them} -setup {
    yards::load_kit
} -body {
    set header [kit_header {}]
    list [dict get $header bus_naming_style] [dict get $header default_max_transition] \
        [dict get $header default_fanout_load] [dict get $header default_leakage_power_density]
} -result {{%s[%d]} 1.5000000000 1.0000000000 0.0000000000}

test kit-15 {a default or a bus style that the kit's header lacks is left out, and the rest stay} -setup {
    yards::load_kit
} -body {
    set header [kit_header [list "    default_fanout_load : 1.0000000000;\n" "" "    bus_naming_style : \"%s\[%d\]\";\n" ""]]
    list [dict exists $header default_fanout_load] [dict exists $header bus_naming_style] \
        [dict exists $header default_max_transition] [dict exists $header default_inout_pin_cap]
} -result {0 0 1 1}

test kit-16 {a default that is not a number or a bus style that cannot be quoted fails by name} -setup {
    yards::load_kit
} -body {
    list [catch {kit_header {"default_max_transition : 1.5000000000" "default_max_transition : 1.5ns"}} first] $first \
        [catch {kit_header {"default_fanout_load : 1.0000000000" "default_fanout_load : \"\""}} second] $second \
        [catch {kit_header {{"%s[%d]"} {"%s\"[%d]"}}} third] $third
} -result {1 {yards: kit header: default_max_transition '1.5ns' is not a number} 1 {yards: kit header: default_fanout_load '' is not a number} 1 {yards: kit header: bus_naming_style '%s\"[%d]' cannot stand in a Liberty string}}

cleanupTests
