package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set here [file dirname [file normalize [info script]]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-disable-[pid]]
file delete -force $tmp
file mkdir $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit
set vdd [yards::kit::record vdd]
set full sky130_fd_sc_hd__ebufn_4
set arc "ebufn_4 TE_B to Z (three_state_disable)"
set slew 0.1224740000
set load 0.0156857000

proc disable_group {} {
    foreach group [yards::arcs::groups $::full] {
        if {[dict get $group timing_type] eq "three_state_disable"} {
            return [dict replace $group states [lmap side [dict get $group states] {yards::arcs::when $side}]]
        }
    }
    error "ebufn_4 has no disable group"
}

# samples in seconds and volts: the enable ramps from 0.5 ns to 0.7 ns, the output holds
# its driven level until 0.7 ns and then reaches the given last level at 1.2 ns
proc waveform {driven middle last} {
    return [list [list 0 $driven 0] [list 0.5e-9 $driven 0] [list 0.7e-9 $driven 1.8] \
        [list 1.0e-9 $middle 1.8] [list 1.2e-9 $last 1.8]]
}

# crossing finder on hand-written waveforms

test disable-find-1 {a falling output that moves 0.101 x vdd is found} -body {
    set found [yards::disable::crossing [waveform 1.5 1.40 [expr {1.5 - 0.101 * $vdd}]] $vdd $arc]
    list [dict get $found edge] [format %.4f [dict get $found driven]] [format %.6f [dict get $found delay]]
} -result {fall 1.5000 0.595599}

test disable-find-2 {a falling output that moves 0.099 x vdd fails naming the arc} -body {
    yards::disable::crossing [waveform 1.5 1.40 [expr {1.5 - 0.099 * $vdd}]] $vdd $arc
} -returnCodes error -match glob \
    -result {yards: ebufn_4 TE_B to Z (three_state_disable): the output never moves 0.1 x vdd (0.180 V) from its driven level 1.5000 V*}

test disable-find-3 {a rising output that moves 0.101 x vdd is found} -body {
    set found [yards::disable::crossing [waveform 0.2 0.30 [expr {0.2 + 0.101 * $vdd}]] $vdd $arc]
    list [dict get $found edge] [format %.4f [dict get $found driven]] [format %.6f [dict get $found delay]]
} -result {rise 0.2000 0.595599}

test disable-find-4 {a rising output that moves 0.099 x vdd fails naming the arc} -body {
    yards::disable::crossing [waveform 0.2 0.30 [expr {0.2 + 0.099 * $vdd}]] $vdd $arc
} -returnCodes error -match glob \
    -result {yards: ebufn_4 TE_B to Z (three_state_disable): the output never moves 0.1 x vdd (0.180 V) from its driven level 0.2000 V*}

test disable-find-5 {both crossings interpolated between samples: 1.08 ns less 0.6 ns} -body {
    set found [yards::disable::crossing [waveform 1.5 1.40 1.20] $vdd $arc]
    list [format %.6f [dict get $found input_time]] [format %.6f [dict get $found output_time]] \
        [format %.6f [dict get $found delay]]
} -result {0.600000 1.080000 0.480000}

test disable-find-6 {an enable input that stops short of its 50% level fails naming the arc} -body {
    yards::disable::crossing {{0 1.5 0} {0.5e-9 1.5 0} {0.7e-9 1.5 0.8} {1.2e-9 1.0 0.8}} $vdd $arc
} -returnCodes error -result {yards: ebufn_4 TE_B to Z (three_state_disable): the enable input never crosses 0.900 V (it ends at 0.800 V)}

test disable-find-7 {an enable input that never moves fails} -body {
    yards::disable::crossing {{0 1.5 0} {1e-9 1.5 0}} $vdd $arc
} -returnCodes error -result {yards: ebufn_4 TE_B to Z (three_state_disable): the enable input never moves from 0.000 V}

test disable-wave-1 {an unparsed waveform line fails with its number} -body {
    set path [file join $tmp garbled.txt]
    yards::write_file $path " time v(z) v(te_b)\n 0.0e+00 1.5e+00 0.0e+00\n 1.0e-10 nan-ish 0.0e+00\n"
    yards::disable::read_waveform $path $arc
} -returnCodes error -match glob -result {yards: ebufn_4 TE_B to Z (three_state_disable): unparsed line 3 of *garbled.txt: ' 1.0e-10 nan-ish 0.0e+00'}

# 5% of the playback or 2 ps, whichever is larger

test disable-bound-1 {5% part: just inside and just past with the table above and below} -body {
    lmap value {1.0499 0.9501 1.0501 0.9499} {dict get [yards::disable::agree $value 1.0] pass}
} -result {1 1 0 0}

test disable-bound-2 {5% part: the playback the larger or the smaller value} -body {
    lmap playback {0.9525 1.0525 0.9515 1.0535} {dict get [yards::disable::agree 1.0 $playback] pass}
} -result {1 1 0 0}

test disable-bound-3 {2 ps part around a 20 ps playback: just inside and just past on both sides} -body {
    lmap value {0.0219 0.0181 0.0221 0.0179} {dict get [yards::disable::agree $value 0.020] pass}
} -result {1 1 0 0}

test disable-bound-4 {2 ps part: the playback the larger or the smaller value} -body {
    lmap playback {0.0181 0.0219 0.0179 0.0221} {dict get [yards::disable::agree 0.020 $playback] pass}
} -result {1 1 0 0}

test disable-bound-5 {a failed measure is not a delay} -body {
    list [catch {yards::disable::agree "" 0.02}] [catch {yards::disable::agree 0.02 nan}]
} -result {1 1}

# records

test disable-record-1 {a missing record file fails} -body {
    yards::disable::cases [file join $tmp nowhere.json]
} -returnCodes error -match glob -result {yards: disable check: no characterisation record at *nowhere.json}

test disable-record-2 {a record without a disable group fails} -body {
    yards::disable::cases [file join $here cases records tt_025C_1v80 sky130_fd_sc_hd__inv_1.json]
} -returnCodes error -match glob -result {yards: disable check: record *inv_1.json has no three_state_disable group}

test disable-record-3 {a group without tables or off the kit's middle point cannot be measured} -body {
    set rows [yards::disable::check [list [file join $here cases disable ebufn_4_missing.json] \
        [file join $here cases disable ebufn_4_off_index.json]] 1]
    lmap row $rows {list [dict get $row table] [dict get $row verdict] [string match "ebufn_4 TE_B to Z*" [dict get $row reason]]}
} -result {{cell_rise {cannot be measured} 1} {cell_fall {cannot be measured} 1} {cell_rise {cannot be measured} 1} {cell_fall {cannot be measured} 1}}

test disable-flow-1 {the flow fails when no record has a disable group} -body {
    list [catch {exec [info nameofexecutable] [file join $here .. flows disable_check.tcl] \
        -records [file join $here cases records] -jobs 1 2>@1} output] \
        [string match "*none of the 2 records in * has a three_state_disable group*" $output]
} -result {1 1}

# sides and the deck

test disable-side-1 {A low drives 0 and leaves it in cell_rise, A high cell_fall, TE_B rising} -body {
    lmap when {!A A} {
        set side [yards::disable::side $full [disable_group] $when]
        list [dict get $side level] [yards::disable::table_of [dict get $side level]] [dict get $side from] [dict get $side to]
    }
} -result {{0 cell_rise 0 1} {1 cell_fall 0 1}}

yards::extract -cells ebufn_4 -support {} -out [file join $tmp build extract]
set netlist [file join $tmp build extract $full.c.spice]

test disable-deck-1 {own deck: title first, ramp, pull to ground for cell_fall, fixed step, no measure} -body {
    set side [yards::disable::side $full [disable_group] A]
    set text [dict get [yards::disable::deck look [yards::disable::fields $full $netlist [disable_group] $side $slew $load \
        [file join $tmp look.txt]]] text]
    list [string match "\\* yards disable check: sky130_fd_sc_hd__ebufn_4 TE_B to Z, cell_fall with A at *" $text] \
        [regexp {\nvin_te_b te_b 0 pwl\(0 0 0.1n 0 0.304123333n 1.8\)\n} $text] \
        [regexp {\nvin_a a 0 dc 1.8\n} $text] \
        [regexp {\nrpull z pull_rail 10000\nvpull pull_rail 0 0\n} $text] \
        [regexp {\ncload z 0 0.0156857p\n} $text] \
        [regexp {\ntran 0.0005n 0.960980333n 0 0.0005n\n} $text] \
        [regexp -nocase {meas|alter} $text]
} -result {1 1 1 1 1 1 0}

# runs where the output never moves

test disable-run-1 {pull resistor to the driven rail, or an enable edge stopping at 0.5 V, fails naming the arc} -body {
    set group [disable_group]
    set side [yards::disable::side $full $group A]
    set rail [yards::disable::fields $full $netlist $group $side $slew $load [file join $tmp build disable own_rail.txt]]
    dict set rail PULL_LEVEL $vdd
    set short [yards::disable::fields $full $netlist $group $side $slew $load [file join $tmp build disable short_edge.txt]]
    dict set short INPUTS [regsub {1.8\)$} [dict get $short INPUTS] {0.5)}]
    set decks [list [dict replace [yards::disable::deck own_rail $rail] when A] \
        [dict replace [yards::disable::deck short_edge $short] when A]]
    set results [yards::disable::run $decks 2]
    set messages {}
    foreach deck $decks {
        catch {yards::disable::measure [dict create arc $arc table cell_fall decks [list $deck]] $results} message
        lappend messages $message
    }
    join $messages \n
} -match glob -result "yards: ebufn_4 TE_B to Z (three_state_disable) cell_fall: the output never moves 0.1 x vdd*
yards: ebufn_4 TE_B to Z (three_state_disable) cell_fall: the enable input never crosses 0.900 V*"

# playback against the characterisation code at one point

proc characterised {} {
    if {[info exists ::characterised]} {
        return $::characterised
    }
    set state [yards::char::prepare $::full $::netlist]
    set groups {}
    foreach group [dict get $state groups] {
        if {[dict get $group timing_type] eq "three_state_disable"} {
            dict set group index_1 [list $::slew]
            dict set group index_2 [list $::load]
            lappend groups $group
        }
    }
    dict set state groups $groups
    set work [yards::char::run_tables [dict create $::full $state] 2 "" 0]
    set ::characterised [dict get $work $::full]
    return $::characterised
}

test disable-char-1 {ebufn_4 cell_fall played back within 5% or 2 ps of the characterisation code} -body {
    set state [characterised]
    set group [lindex [dict get $state groups] 0]
    set expected [dict get [yards::char::slowest $state $group $slew $load] cell_fall]
    set played [yards::disable::playback $full $netlist [disable_group] cell_fall $slew $load 2]
    set judged [yards::disable::agree $expected [dict get $played playback]]
    list [dict get $judged pass] [dict keys [dict get $played states]]
} -result {1 A}

test disable-flow-2 {the flow plays back a one-point record of both tables and passes} -body {
    set state [characterised]
    set group [lindex [dict get $state groups] 0]
    set fields [list related_pin [json::write string TE_B] pin [json::write string Z] \
        sense [json::write string positive] timing_sense [json::write string positive_unate] \
        timing_type [json::write string three_state_disable] \
        states [json::write array [json::write string !A] [json::write string A]] \
        missing [json::write string ""] index_1 "\[$slew\]" index_2 "\[$load\]"]
    foreach name {cell_rise cell_fall} {
        lappend fields $name "\[\[[lindex [dict get $group $name] 0 0]\]\]"
    }
    yards::write_file [file join $tmp char tt_025C_1v80 $full.json] [json::write object \
        cell [json::write string $full] corner [json::write string tt_025C_1v80] \
        netlist [json::write string $netlist] groups [json::write array [json::write object {*}$fields]] \
        pins [json::write object] leakage [json::write array] cell_leakage_power [json::write string ""] \
        missing [json::write array]]
    set flow [file join $here .. flows disable_check.tcl]
    set back [pwd]
    cd $tmp
    set status [catch {exec [info nameofexecutable] $flow -records char -build build -jobs 2 2>@1} output]
    cd $back
    list $status [regexp -all {(cell_rise|cell_fall)  slew 0.122474 ns \(1st\), load 0.0156857 pF \(1st\)  table [0-9.]+ ns  playback [0-9.]+ ns  error [-+][0-9.]+ ps \([-+][0-9.]+%, bound [0-9.]+ ps\)  pass} $output]
} -result {0 2}

file delete -force $tmp
cleanupTests
