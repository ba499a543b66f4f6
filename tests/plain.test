package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set small [file join $cases plain cells.spice]
set configs [file join $cases plain configs]
set empty [file join $cases pending_empty.txt]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-plain-[pid]]
file delete -force $tmp
file mkdir $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit

set corner tt_025C_1v80
set inv sky130_fd_sc_hd__inv_1
set nand sky130_fd_sc_hd__nand2_1

# record texts of the test cases with another style
proc record_texts {styles} {
    set result {}
    foreach cell [list $::inv $::nand] style $styles {
        set text [yards::read_file [file join $::cases records $::corner $cell.json]]
        lappend result $cell [string map [list {"style":"c"} "\"style\":\"$style\""] $text]
    }
    return $result
}

proc records {name texts} {
    set folder [file join $::tmp records $name]
    file delete -force $folder
    foreach {cell text} $texts {
        yards::write_file [file join $folder $::corner $cell.json] $text
    }
    return $folder
}

proc header_lines {folder} {
    lrange [split [yards::read_file [file join $folder header.lib]] \n] 0 1
}

# netlists from the kit SPICE

test plain-netlist-1 {a kit cell comes out as its subcircuit, line for line, under one comment} -body {
    set text [yards::plain::text nor4b_1]
    set lines [split [string trim $text] \n]
    set kit [split [yards::read_file [yards::kit::record spice]] \n]
    set start [lsearch -exact $kit [lindex $lines 2]]
    list [lindex $lines 0] [lindex $lines 1] [expr {[lrange $lines 2 end] eq [lrange $kit $start [expr {$start + [llength $lines] - 3}]]}] \
        [llength [lsearch -all -regexp $lines {^X}]]
} -result [list "* sky130_fd_sc_hd__nor4b_1 as shipped in [yards::kit::record spice]" "" 1 10]

test plain-netlist-2 {a cell absent from the kit SPICE fails by name} -body {
    yards::plain::text nosuch_1
} -returnCodes error -result "yards: nosuch_1 is not in the kit SPICE [yards::kit::record spice]"

test plain-netlist-3 {a cell absent from a given SPICE fails by name, and no netlist is written} -body {
    set out [file join $tmp absent]
    list [catch {yards::plain::netlists -cells {inv_1 buf_8} -spice $small -out $out} message] $message [file exists $out]
} -result [list 1 "yards: buf_8 is not in the kit SPICE $small" 0]

test plain-netlist-4 {ports in another order than the CDL's fail} -body {
    yards::plain::text nand2_1 $small
} -returnCodes error -result "yards: nand2_1: ports of $small (B A VGND VNB VPB VPWR Y) are not in the order of the kit CDL (A B VGND VNB VPB VPWR Y)"

test plain-netlist-5 {an instantiated subcircuit is written once beside the cell, continuation lines kept} -body {
    set text [yards::plain::text buf_1 $small]
    list [regexp -all {(?n)^\.subckt sky130_fd_sc_hd__inv_1 } $text] [regexp {(?n)^\+ X$} $text] \
        [expr {[yards::netlist::parse $text sky130_fd_sc_hd__buf_1] ne ""}]
} -result {1 1 1}

test plain-netlist-6 {an instance of a subcircuit that the file lacks fails by name} -body {
    yards::plain::text buf_2 $small
} -returnCodes error -result "yards: buf_2: instance Xsecond of sky130_fd_sc_hd__buf_2 names sky130_fd_sc_hd__inv_9, which is not in $small"

test plain-netlist-7 {a subcircuit without .ends, a file without one, and a missing file fail} -body {
    set unended [file join $cases plain unended.spice]
    set none [file join $cases plain empty.spice]
    list [catch {yards::plain::text inv_1 $unended} first] $first \
        [catch {yards::plain::text inv_1 $none} second] $second \
        [catch {yards::plain::text inv_1 [file join $tmp no_such.spice]}]
} -result [list 1 "yards: [file join $cases plain unended.spice]: subcircuit sky130_fd_sc_hd__inv_1 has no .ends" \
    1 "yards: [file join $cases plain empty.spice] holds no subcircuit" 1]

test plain-netlist-8 {netlists are written as characterize looks them up} -body {
    set written [yards::plain::netlists -cells {inv_1 nand2_1} -out [file join $tmp named]]
    list [lsort [glob -tails -directory [file join $tmp named] *]] \
        [expr {[yards::read_file [dict get $written $nand]] eq [yards::plain::text nand2_1]}]
} -result {{sky130_fd_sc_hd__inv_1.plain.spice sky130_fd_sc_hd__nand2_1.plain.spice} 1}

# characterize

test plain-style-1 {characterize refuses Monte Carlo samples on plain netlists} -body {
    yards::characterize -cells inv_1 -style plain -netlists [file join $tmp named]
} -returnCodes error -result {yards: -style plain gives nominal tables only: use -mc 0, not 100}

test plain-style-2 {a missing plain netlist is looked up under build/plain and named} -body {
    yards::characterize -cells buf_8 -style plain -mc 0
} -returnCodes error -result "yards: no plain netlist for buf_8 at [file join $tmp build plain sky130_fd_sc_hd__buf_8.plain.spice]: run yards::plain::netlists first"

test plain-style-3 {-style plain is accepted and the record says plain} -setup {
    set savedStyle $::yards::state(style)
} -body {
    set written [yards::characterize -cells inv_1 -style plain -mc 0 -refine 0 -jobs 2 \
        -netlists [file join $tmp named] -records [file join $tmp char] -out [file join $tmp lib]]
    set record [yards::lvf::read_record [lindex $written 0]]
    list [dict get $record style] [file tail [dict get $record netlist]] [dict get $record missing] \
        [llength [lindex [dict get [lindex [dict get $record groups] 0] cell_rise] 0]]
} -cleanup {
    set ::yards::state(style) $savedStyle
} -result {plain sky130_fd_sc_hd__inv_1.plain.spice {} 7}

# write_lvf

test plain-lvf-1 {plain records give the plain library name and header comment} -body {
    set folder [yards::write_lvf -out [file join $tmp lvf1] -pending $empty -simulated "" \
        -records [records lvf1 [record_texts {plain plain}]] -maker "make plain: tclsh flows/plain.tcl"]
    header_lines $folder
} -result [list {/* generated by yards::write_lvf from ngspice runs of the kit's plain netlists (run by make plain: tclsh flows/plain.tcl, merged by make lib) */} \
    "library (\"yards_plain_sky130_fd_sc_hd__tt_025C_1v80\") \{"]

test plain-lvf-2 {extracted records keep the extracted name} -body {
    set folder [yards::write_lvf -out [file join $tmp lvf2] -pending $empty -simulated "" \
        -records [records lvf2 [record_texts {c rc}]] -maker "make ci: tclsh flows/ci.tcl"]
    lindex [header_lines $folder] 1
} -result "library (\"yards_sky130_fd_sc_hd__tt_025C_1v80\") \{"

test plain-lvf-3 {plain and extracted records in one folder fail, in either order} -body {
    list [catch {yards::write_lvf -out [file join $tmp lvf3] -pending $empty -simulated "" \
            -records [records lvf3a [record_texts {plain c}]]} first] $first \
        [catch {yards::write_lvf -out [file join $tmp lvf3] -pending $empty -simulated "" \
            -records [records lvf3b [record_texts {c plain}]]} second] $second \
        [file exists [file join $tmp lvf3]]
} -result [list 1 "yards: records mix plain netlists ($inv.json) with extracted ones ($nand.json)" \
    1 "yards: records mix plain netlists ($nand.json) with extracted ones ($inv.json)" 0]

test plain-lvf-4 {a plain record whose netlist is not the kit's subcircuit fails, the kit's own passes} -setup {
    yards::write_file [file join $tmp other $inv.plain.spice] "[yards::plain::text inv_1]* one more line\n"
    set own [yards::plain::netlists -cells {inv_1 nand2_1} -out [file join $tmp own]]
} -body {
    set texts {}
    foreach {cell text} [record_texts {plain plain}] {
        lappend texts $cell [string map [list {"netlist":""} "\"netlist\":\"[dict get $own $cell]\""] $text]
    }
    set good [yards::write_lvf -out [file join $tmp lvf4] -pending $empty -records [records lvf4a $texts]]
    lset texts 1 [string map [list [dict get $own $inv] [file join $tmp other $inv.plain.spice]] [lindex $texts 1]]
    list [file tail $good] [catch {yards::write_lvf -out [file join $tmp lvf4] -pending $empty -records [records lvf4b $texts]} message] $message
} -result [list tt_025C_1v80 1 "yards: $inv was characterised from [file join $tmp other $inv.plain.spice], which differs from the subcircuit in [yards::kit::record spice] that the sign-off simulates"]

test plain-lvf-5 {a record without sigma writes no ocv table} -body {
    set folder [yards::write_lvf -out [file join $tmp lvf5] -pending $empty -simulated "" \
        -records [records lvf5 [record_texts {plain plain}]]]
    list [regexp {ocv_sigma} [yards::read_file [file join $folder cells $inv.lib]]] [regexp {cell_rise} [yards::read_file [file join $folder cells $inv.lib]]]
} -result {0 1}

test plain-lvf-6 {a cell row keeps a cell out of the plain library only under yards_plain, and never out of the extracted one} -body {
    set pending [file join $tmp pending6.txt]
    set result {}
    foreach {key styles} [list yards:liberty:$inv/$corner/present {plain plain} yards_plain:liberty:$inv/$corner/present {plain plain} \
            yards_plain:liberty:$inv/$corner/present {c c} yards:liberty:$inv/$corner/present {c c}] {
        yards::write_file $pending "$key left out for the test\n"
        set folder [yards::write_lvf -out [file join $tmp lvf6] -pending $pending -simulated "" -records [records lvf6 [record_texts $styles]]]
        lappend result [file exists [file join $folder cells $inv.lib]]
    }
    set result
} -result {1 0 1 0}

test plain-lvf-7 {an unknown library kind fails} -body {
    yards::lvf::header $corner {} "make plain" unknown
} -returnCodes error -result {yards: library kind 'unknown' is neither plain nor extracted}

proc run_left_out {args} {
    set code [catch {exec [info nameofexecutable] [file join $::here .. flows left_out.tcl] {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "left_out.tcl did not run: $output"
        }
        set code [lindex $status 2]
    }
    return $code
}

test plain-left-out-1 {the left-out check of the plain library takes yards_plain cell rows alone} -body {
    set missing [file join $tmp left_out missing.txt]
    yards::write_file $missing "$nand A Y negative combinational\t$corner\tnone\tno tables: made up\n"
    set result {}
    foreach key [list yards:liberty:$nand/$corner/present yards_plain:liberty:$nand/$corner/present] {
        yards::write_file [file join $tmp left_out pending.txt] "$key left out for the test\n"
        foreach library {plain extracted} {
            lappend result [run_left_out $missing [file join $tmp left_out pending.txt] $library]
        }
    }
    lappend result [run_left_out $missing [file join $tmp left_out pending.txt] unknown]
} -result {1 0 0 1 2}

# the sign-off configuration of the plain library

test plain-config-1 {signoff/yards_plain.toml names no netlist, no parasitics and no extracted library} -body {
    yards::plain::config_problems signoff/yards_plain.toml
} -result {}

test plain-config-5 {signoff/candidates_plain_release.toml names no netlist, no parasitics and no extracted library} -body {
    yards::plain::config_problems signoff/candidates_plain_release.toml
} -result {}

test plain-config-2 {a netlist or parasitics key, anywhere, is found} -body {
    set result {}
    foreach name {library_netlist cell_parasitics inline_netlist included} {
        lappend result [yards::plain::config_problems [file join $configs $name.toml]]
    }
    set result
} -result [list [list "[file join $configs library_netlist.toml] line 7: netlist = \"build/extract/{cell}.spice\"" \
        "[file join $configs library_netlist.toml] line 7: netlist names build/extract"] \
    [list "[file join $configs cell_parasitics.toml] line 10: parasitics = \"c\""] \
    [list "[file join $configs inline_netlist.toml] line 7: netlist inside overrides"] \
    [list "tests/cases/plain/configs/with_netlist.limits.toml line 4: netlist = \"build/extract/{cell}.spice\"" \
        "tests/cases/plain/configs/with_netlist.limits.toml line 4: netlist names build/extract"]]

test plain-config-3 {build/extract in any value, an extracted library and no library are found} -body {
    set result {}
    foreach name {vars_extract extracted_library no_library} {
        lappend result [yards::plain::config_problems [file join $configs $name.toml]]
    }
    set result
} -result [list [list "[file join $configs vars_extract.toml] line 2: folder names build/extract"] \
    [list "[file join $configs extracted_library.toml] line 3: corner library \"build/lib/yards_sky130_fd_sc_hd__tt_025C_1v80.lib\" is not a plain library"] \
    [list "[file join $configs no_library.toml]: no corner names a library"]]

test plain-config-4 {a garbled line, an unclosed array, a missing file or include fail} -body {
    set result {}
    foreach name {garbled unclosed no_such missing_include} {
        lappend result [catch {yards::plain::config_problems [file join $configs $name.toml]} message] $message
    }
    set result
} -result [list 1 "yards: [file join $configs garbled.toml] line 4 cannot be read: 'netlist: \"build/extract/{cell}.spice\"'" \
    1 "yards: [file join $configs unclosed.toml] line 3: a bracket is not closed" \
    1 "yards: sign-off configuration [file join $configs no_such.toml] not found" \
    1 "yards: sign-off configuration tests/cases/plain/configs/no_such.limits.toml not found"]

file delete -force $tmp
cleanupTests
