package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set flow [file join $here .. flows readback.tcl]
set peer [file join $here peer read_liberty.py]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-readback-[pid]]
file delete -force $tmp
file mkdir $tmp
set ::yards::state(build) [file join $tmp build]

set nonunate [file join $cases readback_nonunate.lib]
set three_state [file join $cases readback_three_state.lib]

proc run_flow {args} {
    set code [catch {exec [info nameofexecutable] $::flow {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "readback.tcl did not run: $output"
        }
        set code [lindex $status 2]
    }
    list $code [regsub {\nchild process exited abnormally$} $output {}]
}

proc entries_of {path} {
    yards::readback::entries [yards::liberty::read_library $path]
}

proc variant {path name map} {
    set text [string map $map [yards::read_file $path]]
    if {$text eq [yards::read_file $path]} {
        error "variant $name changes nothing"
    }
    set out [file join $::tmp $name.lib]
    yards::write_file $out $text
    return $out
}

proc entry {entries query} {
    foreach {key value} $entries {
        if {$key eq $query} {
            return $value
        }
    }
    error "no entry $query"
}

# whole flow on the cases

test readback-1 {the non-unate case reads back, both select groups included} -body {
    run_flow $nonunate
} -result [list 0 "readback: 52 entries of $nonunate, 0 differ"]

test readback-2 {the three-state case reads back, scalar transitions included} -body {
    run_flow $three_state
} -result [list 0 "readback: 36 entries of $three_state, 0 differ"]

test readback-3 {a garbled entry fails and names its group and table} -body {
    run_flow [file join $cases readback_garbled.lib]
} -match glob -result {1 {readback: FAIL: *readback_garbled.lib: ebufn pin Z, timing group from TE_B (timing_type three_state_disable, timing_sense positive_unate, when -), cell_fall: liberty: '0.3l3' is not a number}}

test readback-4 {a missing library fails by name} -body {
    run_flow [file join $tmp no_such.lib]
} -result [list 1 "readback: FAIL: cannot read [file join $tmp no_such.lib]"]

test readback-5 {an unclosed library fails} -body {
    run_flow [file join $cases unclosed.lib]
} -match glob -result {1 {readback: FAIL: *unclosed.lib: liberty: group not closed at end of text}}

test readback-6 {without python3 the read-back fails} -body {
    set saved $env(PATH)
    set env(PATH) $tmp
    try {
        run_flow $three_state
    } finally {
        set env(PATH) $saved
    }
} -match glob -result {1 {readback: FAIL: liberty-parser could not read *readback_three_state.lib: couldn't execute "python3"*}}

test readback-7 {a library that write_lvf writes with mux2i_2 reads back} -body {
    yards::load_kit
    set records [file join $tmp records tt_025C_1v80]
    file mkdir $records
    foreach path [concat [glob -directory [file join $cases records tt_025C_1v80] *.json] \
            [glob -directory [file join $cases nonunate tt_025C_1v80] *.json]] {
        file copy $path $records
    }
    set folder [yards::write_lvf -out [file join $tmp lib] -records [file join $tmp records] \
        -pending [file join $cases pending_empty.txt] -simulated ""]
    set text [yards::read_file [file join $folder header.lib]]
    foreach path [lsort [glob -directory [file join $folder cells] *.lib]] {
        append text [yards::read_file $path]
    }
    yards::write_file [file join $tmp merged.lib] "$text\}\n"
    lassign [run_flow [file join $tmp merged.lib]] code output
    list $code [regexp {^readback: (\d+) entries of \S+, 0 differ$} [lindex [split $output \n] end] -> count] \
        [expr {$count > 100}]
} -result {0 1 1}

# groups of one related pin

test readback-8 {the select groups are told apart by sense and when, on both sides} -body {
    set entries [entries_of $nonunate]
    set queries [list \
        {group timing mux2i Y S combinational positive_unate A0&!A1 cell_rise 0 0} \
        {group timing mux2i Y S combinational negative_unate !A0&A1 cell_rise 0 0} \
        {group internal_power mux2i Y S - - A0&!A1 fall_power 1 1} \
        {group internal_power mux2i Y S - - !A0&A1 fall_power 1 1}]
    list [lmap query $queries {entry $entries $query}] \
        [split [exec python3 $peer $nonunate {*}[concat {*}$queries]] \n]
} -result {{0.201 0.301 0.0055 0.0075} {0.201 0.301 0.0055 0.0075}}

test readback-9 {the enable pin's groups are told apart by timing_type} -body {
    set entries [entries_of $three_state]
    set queries [list \
        {group timing ebufn Z TE_B three_state_enable negative_unate - fall_transition 2 1} \
        {group timing ebufn Z TE_B three_state_disable positive_unate - fall_transition 0 0} \
        {group timing ebufn Z TE_B three_state_disable positive_unate - cell_fall 2 1}]
    list [lmap query $queries {entry $entries $query}] \
        [split [exec python3 $peer $three_state {*}[concat {*}$queries]] \n]
} -result {{0.236 0.0009 0.316} {0.236 0.0009 0.316}}

test readback-10 {the related pin alone is ambiguous to the peer} -body {
    exec python3 $peer $nonunate table mux2i Y S cell_rise 0 0
} -returnCodes error -match glob -result {*2 matches for timing of mux2i Y from S*}

test readback-11 {two timing groups alike fail by name} -body {
    entries_of [variant $nonunate alike {{timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A0&A1";} {timing_sense : positive_unate;
                timing_type : combinational;
                when : "A0&!A1";}}]
} -returnCodes error -result {yards: mux2i pin Y has two groups alike: timing group from S (timing_type combinational, timing_sense positive_unate, when A0&!A1)}

test readback-12 {groups that differ in sense alone are told apart} -body {
    set entries [entries_of [variant $nonunate sense_only {{when : "!A0&A1";
                cell_rise} {when : "A0&!A1";
                cell_rise}}]]
    list [entry $entries {group timing mux2i Y S combinational positive_unate A0&!A1 cell_fall 0 0}] \
        [entry $entries {group timing mux2i Y S combinational negative_unate A0&!A1 cell_fall 0 0}]
} -result {0.211 0.311}

test readback-13 {two power groups alike fail by name} -body {
    entries_of [variant $nonunate power_alike {{when : "!A0&A1";
                rise_power} {when : "A0&!A1";
                rise_power}}]
} -returnCodes error -result {yards: mux2i pin Y has two groups alike: internal_power group from S (timing_type -, timing_sense -, when A0&!A1)}

test readback-14 {the disable group's scalar transition is one entry} -body {
    set entries [entries_of $three_state]
    set found {}
    foreach {query value} $entries {
        if {[lrange $query 0 8] eq {group timing ebufn Z TE_B three_state_disable positive_unate - rise_transition}} {
            lappend found [lrange $query 9 10] $value
        }
    }
    set found
} -result {{0 0} 0.0007}

# single entries

test readback-15 {a scalar table with two values fails} -body {
    entries_of [variant $three_state scalar_two {{values ("0.0007");} {values ("0.0007, 0.0008");}}]
} -returnCodes error -match glob -result {*rise_transition: liberty: scalar rise_transition holds 2 values, not one}

test readback-16 {a scalar table with an index fails} -body {
    entries_of [variant $three_state scalar_index {{values ("0.0007");} {index_1 ("0.01"); values ("0.0007");}}]
} -returnCodes error -match glob -result {*rise_transition: liberty: scalar rise_transition has an index}

test readback-17 {an input without capacitance fails} -body {
    entries_of [variant $three_state no_capacitance {{capacitance : 0.0061;} {}}]
} -returnCodes error -result {yards: ebufn pin TE_B is an input without capacitance}

test readback-18 {a timing group without related_pin fails} -body {
    entries_of [variant $three_state no_related {{related_pin : "A";} {}}]
} -returnCodes error -result {yards: ebufn pin Z has a timing group without related_pin}

test readback-19 {a timing group without tables fails} -body {
    set text [yards::read_file $three_state]
    set start [string first {timing_type : three_state_enable;} $text]
    set end [string first {timing ()} $text $start]
    entries_of [variant $three_state no_tables [list [string range $text $start [expr {$end - 1}]] \
        "timing_type : three_state_enable;\n            \}\n            "]]
} -returnCodes error -match glob -result {yards: ebufn pin Z, timing group from TE_B (timing_type three_state_enable, *) has none of the tables cell_rise, cell_fall, rise_transition, fall_transition}

test readback-20 {a garbled capacitance fails} -body {
    entries_of [variant $three_state bad_capacitance {{capacitance : 0.0087;} {capacitance : 0.0o87;}}]
} -returnCodes error -result {yards: ebufn pin Z capacitance is '0.0o87', not a number}

test readback-21 {a cell without leakage fails} -body {
    entries_of [variant $three_state no_leakage {{cell_leakage_power : 0.0052;} {}}]
} -returnCodes error -result {yards: ebufn cell_leakage_power is '', not a number}

test readback-22 {a library without cells fails} -body {
    yards::readback::entries [yards::liberty::parse {library (empty) { time_unit : "1ns"; }}]
} -returnCodes error -result {yards: the library holds no cell}

# comparison

test readback-23 {just inside the limit passes, just past fails, in both orders} -body {
    set entries {q1 1.0 q2 1.0 q3 0.5 q4 0.5}
    set theirs {1.0000000009 1.0000000011 0.5000000009 0.5000000011}
    list [lmap row [yards::readback::differences $entries $theirs] {lindex $row 0}] \
        [lmap row [yards::readback::differences {q1 1.0000000009 q2 1.0000000011} {1.0 1.0}] {lindex $row 0}]
} -result {{q2 q4} q2}

test readback-24 {an unread peer value is a difference} -body {
    yards::readback::differences {q1 1.0 q2 2.0} {1.0 nan?}
} -result {{q2 2.0 nan?}}

test readback-25 {a short peer answer fails} -body {
    yards::readback::differences {q1 1.0 q2 2.0} {1.0}
} -returnCodes error -result {yards: liberty-parser gave 1 values for 2 queries}

test readback-26 {sample positions of a table, a row and a scalar} -body {
    list [yards::readback::positions {{1 2 3} {4 5 6} {7 8 9}}] [yards::readback::positions {{1 2 3}}] \
        [yards::readback::positions {{1}}]
} -result {{{0 0} {2 2} {1 1}} {{0 0} {0 2} {0 1}} {{0 0}}}

file delete -force $tmp
cleanupTests
