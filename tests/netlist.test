package require tcltest
namespace import ::tcltest::*
set auto_path [linsert $auto_path 0 [file normalize [file join [file dirname [info script]] .. lib]]]
package require yards

set cases [file normalize [file join [file dirname [info script]] cases]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-netlist-[pid]]
file mkdir $scratch
yards::load_kit

proc node_of {netlist name terminal} {
    foreach device [yards::netlist::devices $netlist] {
        if {[dict get $device name] eq $name} {
            return [dict get $device $terminal]
        }
    }
    error "no device $name"
}

# reading

test netlist-read-1 {continuation lines are joined and devices listed} -body {
    set netlist [yards::netlist::read [file join $cases subnodes.spice]]
    set device [lindex [yards::netlist::devices $netlist] 0]
    list [dict get $netlist name] [dict get $netlist ports] \
        [llength [yards::netlist::devices $netlist]] \
        [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b] \
        [dict get $device w] [dict get $device l] [dict get $device model]
} -result {tiny {A Y VGND VPWR} 3 Y.t0 A.t0 VGND.t0 VGND 0.65 0.15 sky130_fd_pr__nfet_01v8}

test netlist-read-2 {resistors and capacitors with scaled values} -body {
    set netlist [yards::netlist::read [file join $cases subnodes.spice]]
    set resistor [lindex [yards::netlist::resistors $netlist] 5]
    set capacitor [lindex [yards::netlist::capacitors $netlist] 0]
    list [llength [yards::netlist::resistors $netlist]] [llength [yards::netlist::capacitors $netlist]] \
        [dict get $resistor a] [dict get $resistor b] [dict get $resistor value] \
        [format %.3g [dict get $capacitor value]]
} -result {7 3 VGND VGND.t0 1000.0 1.5e-15}

test netlist-read-3 {one subcircuit picked from a file of many} -body {
    set netlist [yards::netlist::read [yards::kit::record cdl] sky130_fd_sc_hd__nand2_1]
    list [dict get $netlist ports] [lsort [lmap device [yards::netlist::devices $netlist] {dict get $device model}]]
} -result {{A B VGND VNB VPB VPWR Y} {nfet_01v8 nfet_01v8 pfet_01v8_hvt pfet_01v8_hvt}}

test netlist-read-4 {a cell missing from the file fails naming it} -body {
    yards::netlist::read [file join $cases garbled.cdl] sky130_fd_sc_hd__nand2_1
} -returnCodes error -result {yards: cell sky130_fd_sc_hd__nand2_1 not in *garbled.cdl} -match glob

test netlist-read-5 {a subcircuit without .ends fails} -body {
    yards::netlist::read [file join $cases unended.cdl] sky130_fd_sc_hd__inv_1
} -returnCodes error -result {*has no .ends} -match glob

test netlist-read-6 {an element of an unknown kind fails naming its line} -body {
    yards::netlist::read [file join $cases unknown_element.spice]
} -returnCodes error -result {*line 4: element 'D1' is of no kind this reader knows} -match glob

test netlist-read-7 {a value that is not a number fails} -body {
    yards::netlist::read [file join $cases bad_value.spice]
} -returnCodes error -result {*value 'ohms' of R0 is not a number} -match glob

test netlist-read-8 {a missing file fails} -body {
    yards::netlist::read [file join $cases no_such_netlist.spice]
} -returnCodes error -result {yards: cannot read *} -match glob

test netlist-value-1 {SPICE suffixes} -body {
    lmap text {1k 2.5meg 3m 4u 5n 6p 7f 8e-3 .5} {format %.4g [yards::netlist::value $text]}
} -result {1000 2.5e+06 0.003 4e-06 5e-09 6e-12 7e-15 0.008 0.5}

# subnodes

test netlist-base-1 {subnode suffixes and names that only look like them} -body {
    lmap node {Y.t0 Y.n12 Y a_113_47.t1 a_113_47# Y.x1 Y.t} {yards::netlist::base $node}
} -result {Y Y Y a_113_47 a_113_47# Y.x1 Y.t}

test netlist-members-1 {a net is its bare name and its subnodes; a trailing # is dropped} -body {
    set netlist [yards::netlist::read [file join $cases subnodes.spice]]
    list [yards::netlist::members $netlist Y] [yards::netlist::members $netlist a_5_5#] \
        [yards::netlist::members $netlist VPWR]
} -result {{Y Y.n0 Y.t0 Y.t1} {a_5_5.t0 a_5_5.t1} {VPWR VPWR.t0}}

test netlist-collapse-1 {collapse renames every subnode to its net} -body {
    set netlist [yards::netlist::collapse [yards::netlist::read [file join $cases subnodes.spice]]]
    list [lsort [yards::netlist::nodes $netlist]] [node_of $netlist X1 s] [node_of $netlist X2 d]
} -result {{A VGND VPWR Y a_5_5} VPWR a_5_5}

test netlist-merge-1 {merge joins nodes only through resistors and drops parasitics} -body {
    set netlist [yards::netlist::merge [yards::netlist::read [file join $cases subnodes.spice]]]
    list [lsort [yards::netlist::nodes $netlist]] [node_of $netlist X0 d] [node_of $netlist X1 d] \
        [node_of $netlist X1 s] [node_of $netlist X2 d] \
        [llength [yards::netlist::resistors $netlist]] [llength [yards::netlist::capacitors $netlist]]
} -result {{A VGND VPWR VPWR.t0 Y a_5_5.t0} Y Y VPWR.t0 a_5_5.t0 0 0}

test netlist-merge-2 {a drain cut from its resistor tree stays apart} -body {
    set intact [yards::netlist::merge [yards::netlist::read [file join $cases nand2_1.rc.spice]]]
    set open [yards::netlist::merge [yards::netlist::read [file join $cases nand2_1_open.rc.spice]]]
    list [node_of $intact X0 s] [node_of $open X0 s] [node_of $open X3 d]
} -result {Y Y.t0 Y}

# writing

test netlist-write-1 {a written netlist reads back the same} -body {
    set netlist [yards::netlist::read [file join $cases subnodes.spice]]
    set path [yards::netlist::write $netlist [file join $scratch round.spice] "round trip"]
    set again [yards::netlist::read $path]
    expr {[dict get $again elements] eq [dict get $netlist elements]
        && [dict get $again ports] eq [dict get $netlist ports]}
} -result 1

file delete -force $scratch
cleanupTests
