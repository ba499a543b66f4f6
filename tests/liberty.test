package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set peer [file join $here peer read_liberty.py]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-liberty-[pid]]
file delete -force $tmp
file mkdir $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit

# merged library, as the lib rule of the Makefile builds it

set folder [yards::write_lvf -out [file join $tmp lib] -pending [file join $cases pending_empty.txt] \
    -records [file join $cases records] -simulated ""]
set merged [file join $tmp merged.lib]
set text [yards::read_file [file join $folder header.lib]]
foreach path [lsort [glob -directory [file join $folder cells] *.lib]] {
    append text [yards::read_file $path]
}
append text "\}\n"
yards::write_file $merged $text

set inv sky130_fd_sc_hd__inv_1
set nand sky130_fd_sc_hd__nand2_1

proc record_value {cell related name i j} {
    set record [yards::lvf::read_record [file join $::cases records tt_025C_1v80 $cell.json]]
    foreach group [dict get $record groups] {
        if {[dict get $group related_pin] eq $related} {
            return [lindex [dict get $group $name] $i $j]
        }
    }
    error "no group from $related in $cell"
}

proc cell_of {library cell} {
    set found [yards::liberty::groups $library cell $cell]
    if {[llength $found] != 1} {
        error "[llength $found] cell groups named $cell"
    }
    lindex $found 0
}

proc ours_table {library cell pin related name i j} {
    set owner [expr {$name in {rise_power fall_power} ? "internal_power" : "timing"}]
    set pinGroup [lindex [yards::liberty::groups [cell_of $library $cell] pin $pin] 0]
    foreach group [yards::liberty::groups $pinGroup $owner] {
        if {[yards::liberty::attr $group related_pin] eq $related} {
            set table [yards::liberty::table [lindex [yards::liberty::groups $group $name] 0]]
            return [lindex [dict get $table values] $i $j]
        }
    }
    error "no $owner group from $related to $pin in $cell"
}

proc peer {args} {
    exec python3 $::peer {*}$args 2>@1
}

set queries [list \
    table $inv Y A cell_rise 0 0 \
    table $inv Y A cell_rise 2 3 \
    table $nand Y A cell_rise 2 1 \
    table $nand Y B cell_rise 1 2 \
    table $nand Y B fall_power 0 1 \
    pin $nand B capacitance \
    pin $inv A fall_capacitance \
    leakage $nand !A&B \
    cell $inv cell_leakage_power]

test liberty-1 {the project's reader finds both cells and their arcs} -body {
    set library [yards::liberty::read_library $merged]
    list [lmap cell [yards::liberty::groups $library cell] {dict get $cell args}] \
        [lmap timing [yards::liberty::groups [lindex [yards::liberty::groups [cell_of $library $nand] pin Y] 0] timing] {
            yards::liberty::attr $timing related_pin
        }]
} -result {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} {A B}}

test liberty-2 {the project's reader gives the record's values, the table not transposed} -body {
    set library [yards::liberty::read_library $merged]
    set wrong {}
    foreach {cell related name i j} [list $inv A cell_rise 0 0 $inv A cell_rise 2 3 $inv A cell_rise 0 3 \
            $nand A cell_rise 2 1 $nand B cell_rise 1 2 $nand B fall_power 0 1] {
        set value [ours_table $library $cell Y $related $name $i $j]
        if {$value != [record_value $cell $related $name $i $j]} {
            lappend wrong "$cell $related $name ($i, $j) $value"
        }
    }
    set wrong
} -result {}

test liberty-3 {liberty-parser gives the same values as the project's reader} -body {
    set library [yards::liberty::read_library $merged]
    set theirs [split [string trim [peer $merged {*}$queries]] \n]
    set cell [cell_of $library $nand]
    set nandB [lindex [yards::liberty::groups $cell pin B] 0]
    set invA [lindex [yards::liberty::groups [cell_of $library $inv] pin A] 0]
    set leakage {}
    foreach group [yards::liberty::groups $cell leakage_power] {
        if {[yards::liberty::attr $group when] eq "!A&B"} {
            lappend leakage [yards::liberty::attr $group value]
        }
    }
    set ours [list \
        [ours_table $library $inv Y A cell_rise 0 0] \
        [ours_table $library $inv Y A cell_rise 2 3] \
        [ours_table $library $nand Y A cell_rise 2 1] \
        [ours_table $library $nand Y B cell_rise 1 2] \
        [ours_table $library $nand Y B fall_power 0 1] \
        [yards::liberty::attr $nandB capacitance] \
        [yards::liberty::attr $invA fall_capacitance] \
        {*}$leakage \
        [yards::liberty::attr [cell_of $library $inv] cell_leakage_power]]
    set differ {}
    foreach a $ours b $theirs {
        if {![string is double -strict $a] || ![string is double -strict $b] || $a != $b} {
            lappend differ "$a/$b"
        }
    }
    list [llength $theirs] $differ
} -result {9 {}}

test liberty-4 {the values are the generated ones} -body {
    # inv_1 cell_rise is table 1: 0.02 + 0.1 * 2 + 0.013 * 3 + 0.0007 * 6 at (2, 3)
    list [ours_table [yards::liberty::read_library $merged] $inv Y A cell_rise 2 3] \
        [yards::liberty::attr [lindex [yards::liberty::groups [cell_of [yards::liberty::read_library $merged] $nand] pin B] 0] capacitance]
} -result {0.2632 0.002396}

test liberty-5 {a missing library fails in both readers} -body {
    set path [file join $tmp no_such.lib]
    list [catch {yards::liberty::read_library $path}] [catch {peer $path cell $inv area}]
} -result {1 1}

test liberty-6 {an unclosed group fails in both readers} -body {
    set garbled [file join $tmp garbled.lib]
    yards::write_file $garbled [string range $text 0 [string last "\}" $text]-1]
    list [catch {yards::liberty::read_library $garbled} ourMessage] [catch {peer $garbled cell $inv area}] $ourMessage
} -result {1 1 {yards: liberty: group not closed at end of text}}

test liberty-7 {the peer fails on a cell that is not in the library} -body {
    peer $merged cell sky130_fd_sc_hd__nor4b_1 area
} -returnCodes error -match glob -result {*0 matches for cell sky130_fd_sc_hd__nor4b_1*}

test liberty-8 {the peer fails on a garbled query} -body {
    peer $merged table $inv Y A cell_rise 0
} -returnCodes error -match glob -result {*cannot read the query*}

# limits on the pins

proc pin_attribute {library cell pin name} {
    set pinGroup [lindex [yards::liberty::groups [cell_of $library $cell] pin $pin] 0]
    yards::liberty::attrs $pinGroup $name
}

# a library of the hand records with the nand2_1 record passed through SCRIPT (text in $text)
proc written {name script} {
    set records [file join $::tmp records_$name tt_025C_1v80]
    file mkdir $records
    foreach cell [list $::inv $::nand] {
        set text [yards::read_file [file join $::cases records tt_025C_1v80 $cell.json]]
        if {$cell eq $::nand} {
            set text [apply [list text $script] $text]
        }
        yards::write_file [file join $records $cell.json] $text
    }
    set folder [yards::write_lvf -out [file join $::tmp lib_$name] -pending [file join $::cases pending_empty.txt] \
        -records [file dirname $records] -simulated ""]
    yards::liberty::parse "[yards::read_file [file join $folder header.lib]][yards::read_file [file join $folder cells $::nand.lib]]\}\n"
}

test liberty-9 {an output pin takes the least last slew of its timing groups as max_transition, inputs keep the greatest} -body {
    set library [yards::liberty::read_library $merged]
    list [pin_attribute $library $inv Y max_transition] [pin_attribute $library $nand Y max_transition] \
        [pin_attribute $library $nand Y max_capacitance] [pin_attribute $library $nand A max_transition] \
        [pin_attribute $library $nand B max_transition] [pin_attribute $library $inv A max_transition]
} -result {1.5 0.4 0.15 1.5 1.5 1.5}

test liberty-10 {the least last slew is taken with the smaller one first as well} -body {
    set library [lindex [yards::liberty::groups [written order {
        string map {{"index_1":[0.01,0.1,1.5]} {"index_1":[0.01,0.1,0.3]}} $text
    }] library] 0]
    list [pin_attribute $library $nand Y max_transition] [pin_attribute $library $nand A max_transition]
} -result {0.3 0.4}

test liberty-11 {a group left out does not set max_transition, and with none left the pin has neither limit} -body {
    set one [lindex [yards::liberty::groups [written one {
        set at [string first {"missing":""} $text [string first {"related_pin":"B"} $text]]
        string replace $text $at [expr {$at + 11}] {"missing":"step test: made up"}
    }] library] 0]
    set none [lindex [yards::liberty::groups [written none {
        string map {{"missing":""} {"missing":"step test: made up"}} $text
    }] library] 0]
    list [pin_attribute $one $nand Y max_transition] [pin_attribute $one $nand Y max_capacitance] \
        [pin_attribute $none $nand Y max_transition] [pin_attribute $none $nand Y max_capacitance]
} -result {1.5 0.2 {} {}} -output {*} -match glob

# header defaults from the kit

set defaults {bus_naming_style default_cell_leakage_power default_fanout_load default_inout_pin_cap default_input_pin_cap
    default_max_transition default_output_pin_cap default_leakage_power_density}

proc kit_library {} {
    set text [yards::liberty::header_text [yards::read_file [yards::kit::record liberty]]]
    lindex [yards::liberty::groups [yards::liberty::parse $text] library] 0
}

test liberty-12 {every default of the kit's header is written with the kit's value, and no table comes with them} -body {
    set library [yards::liberty::read_library $merged]
    set kit [kit_library]
    set result {}
    foreach key $defaults {
        lappend result $key [yards::liberty::attr $library $key ""] \
            [expr {[yards::liberty::attrs $library $key] eq [yards::liberty::attrs $kit $key]}]
    }
    lappend result [regexp -line {^\s*bus_naming_style : "%s\[%d\]";$} $text] \
        [llength [yards::liberty::groups $library wire_load]] [llength [yards::liberty::attrs $library default_wire_load]]
} -result {bus_naming_style {%s[%d]} 1 default_cell_leakage_power 0.0000000000 1 default_fanout_load 1.0000000000 1\
    default_inout_pin_cap 0.0000000000 1 default_input_pin_cap 0.0000000000 1 default_max_transition 1.5000000000 1\
    default_output_pin_cap 0.0000000000 1 default_leakage_power_density 0.0000000000 1 1 0 0}

test liberty-13 {a default that the kit's header lacks is left out and the rest stay} -setup {
    set saved $::yards::kit::record
    dict unset ::yards::kit::record header default_fanout_load
    dict unset ::yards::kit::record header bus_naming_style
} -body {
    set folder [yards::write_lvf -out [file join $tmp lib13] -pending [file join $cases pending_empty.txt] \
        -records [file join $cases records] -simulated ""]
    set header [yards::read_file [file join $folder header.lib]]
    set library [lindex [yards::liberty::groups [yards::liberty::parse "$header\}\n"] library] 0]
    lmap key $defaults {llength [yards::liberty::attrs $library $key]}
} -cleanup {
    set ::yards::kit::record $saved
} -result {0 1 0 1 1 1 1 1} -output {*} -match glob

file delete -force $tmp
test liberty-netlist-1 {write_lvf refuses a record whose netlist is not the one the sign-off simulates} -setup {
    file mkdir [file join $tmp simulated]
    foreach cell {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} {
        yards::write_file [file join $tmp simulated $cell.spice] "* another netlist\n"
    }
} -body {
    yards::write_lvf -out [file join $tmp lib2] -pending [file join $cases pending_empty.txt] \
        -records [file join $cases records] -simulated [file join $tmp simulated]
} -returnCodes error -match glob -result {*differs from *simulated/sky130_fd_sc_hd__*.spice that the sign-off simulates}

cleanupTests
