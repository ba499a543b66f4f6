package require tcltest
namespace import ::tcltest::*
set auto_path [linsert $auto_path 0 [file normalize [file join [file dirname [info script]] .. lib]]]
package require yards

set cases [file normalize [file join [file dirname [info script]] cases]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-extract-[pid]]
file mkdir $scratch
set ::yards::state(build) [file join $scratch build]
yards::load_kit

proc outputs {folder} {
    lsort [glob -nocomplain -directory $folder -tails *.spice *.txt *.names]
}

# the two support cells, end to end

test extract-1 {inv_1 and nand2_1 from layout, both styles, Netgen match} -body {
    set out [file join $scratch pair]
    set result [yards::extract -cells inv_1 -style rc -out $out -jobs 2]
    set checks {}
    foreach cell {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} {
        set paths [dict get $result $cell]
        lappend checks [lsort [dict keys $paths]]
        foreach key {lvs c rc spice report names} {
            lappend checks [file exists [dict get $paths $key]]
        }
        set lvs [yards::netlist::read [dict get $paths lvs] $cell]
        set c [yards::netlist::read [dict get $paths c] $cell]
        set rc [yards::netlist::read [dict get $paths rc] $cell]
        lappend checks [llength [yards::netlist::devices $lvs]] \
            [llength [yards::netlist::resistors $lvs]] [llength [yards::netlist::capacitors $lvs]] \
            [llength [yards::netlist::resistors $c]] [expr {[llength [yards::netlist::capacitors $c]] > 0}] \
            [expr {[llength [yards::netlist::resistors $rc]] > 0}] \
            [expr {[yards::read_file [dict get $paths spice]] eq [yards::read_file [dict get $paths rc]]}] \
            [regexp {Final result: Circuits match uniquely\.} [yards::read_file [dict get $paths report]]]
    }
    set checks
} -match glob -output {*adding support cells nand2_1: ABC needs an inverter and a two-input NAND*} -result [list \
    {c lvs names rc report spice} 1 1 1 1 1 1 2 0 0 0 1 1 1 1 \
    {c lvs names rc report spice} 1 1 1 1 1 1 4 0 0 0 1 1 1 1]

test extract-2 {the names file maps every CDL net, ports to themselves} -body {
    set names [yards::read_file [file join $scratch pair sky130_fd_sc_hd__nand2_1.names]]
    set pairs {}
    foreach line [split [string trim $names] \n] {
        lappend pairs {*}$line
    }
    set ports [yards::kit::ports nand2_1]
    list [lmap port $ports {dict get $pairs $port}] [dict get $pairs sndA] [llength [dict keys $pairs]]
} -result {{A B VGND VNB VPB VPWR Y} a_113_47# 8}

test extract-3 {style c is the simulated copy by default} -setup {
    set saved $yards::state(style)
    set yards::state(style) c
} -body {
    set out [file join $scratch default]
    set result [yards::extract -cells inv_1 -support {} -out $out]
    set paths [dict get $result sky130_fd_sc_hd__inv_1]
    list [dict keys $result] [expr {[yards::read_file [dict get $paths spice]] eq [yards::read_file [dict get $paths c]]}]
} -cleanup {
    set yards::state(style) $saved
} -match glob -output {*no support cells added*} -result {sky130_fd_sc_hd__inv_1 1}

# garbled CDL

test extract-garbled-1 {a wrong device width fails naming the cell and the width, and writes nothing} -setup {
    set out [file join $scratch garbled]
    file mkdir $out
    yards::write_file [file join $out sky130_fd_sc_hd__inv_1.spice] "stale\n"
} -body {
    set code [catch {yards::extract -cells inv_1 -support {} -cdl [file join $cases garbled.cdl] -out $out} message]
    list $code [string match "*inv_1: LVS netlist does not match the CDL: *w CDL: 0.55 layout: 0.65*" $message] \
        [outputs $out]
} -result {1 1 {}}

test extract-garbled-2 {a dropped device fails naming the missing element} -body {
    set out [file join $scratch dropped]
    set code [catch {yards::extract -cells inv_1 -support {} -cdl [file join $cases dropped.cdl] -out $out} message]
    list $code [string match "*inv_1: LVS netlist does not match the CDL: CDL '(no matching element)', layout 'sky130_fd_pr__nfet_01v8 (1)'*" $message] \
        [outputs $out]
} -result {1 1 {}}

test extract-garbled-3 {a CDL that cannot be read fails naming the problem} -body {
    set out [file join $scratch unended]
    set code [catch {yards::extract -cells inv_1 -support {} -cdl [file join $cases unended.cdl] -out $out} message]
    list $code [string match "*inv_1: *unended.cdl: subcircuit sky130_fd_sc_hd__inv_1 has no .ends*" $message] \
        [outputs $out]
} -result {1 1 {}}

test extract-garbled-4 {a cell missing from the CDL fails, the other cell is still written} -body {
    set out [file join $scratch missing]
    set code [catch {yards::extract -cells {inv_1 nand2_1} -support {} -cdl [file join $cases inv_1.cdl] -out $out} message]
    list $code [string match "*failed for nand2_1 *nand2_1: cell sky130_fd_sc_hd__nand2_1 not in *inv_1.cdl" $message] \
        [outputs $out]
} -result {1 1 {sky130_fd_sc_hd__inv_1.c.spice sky130_fd_sc_hd__inv_1.lvs.spice sky130_fd_sc_hd__inv_1.lvs.txt sky130_fd_sc_hd__inv_1.names sky130_fd_sc_hd__inv_1.rc.spice sky130_fd_sc_hd__inv_1.spice}}

test extract-garbled-5 {a missing CDL fails} -body {
    yards::extract -cells inv_1 -support {} -cdl [file join $cases no_such.cdl] -out [file join $scratch nocdl]
} -returnCodes error -match glob -result {*inv_1: cannot read *no_such.cdl*}

# the simulated netlist itself

test extract-merge-2 {an rc netlist with a drain off its resistor tree fails, its name-collapsed form passes} -body {
    set open [yards::netlist::read [file join $cases nand2_1_open.rc.spice]]
    set merged [yards::netlist::write [yards::netlist::merge $open] [file join $scratch open merged.spice]]
    set collapsed [yards::netlist::write [yards::netlist::strip [yards::netlist::collapse $open]] \
        [file join $scratch open collapsed.spice]]
    set verdictMerged [yards::extract::check_netlist -cell nand2_1 -netlist $merged -work [file join $scratch open merged]]
    set verdictCollapsed [yards::extract::check_netlist -cell nand2_1 -netlist $collapsed -work [file join $scratch open collapsed]]
    list [dict get $verdictMerged match] [dict get $verdictMerged difference] \
        [dict get $verdictCollapsed match]
} -result {0 {CDL 'Number of nets: 8', layout 'Number of nets: 9'} 1}

test extract-merge-3 {the intact rc netlist merged through its resistors matches} -body {
    set intact [yards::netlist::read [file join $cases nand2_1.rc.spice]]
    set merged [yards::netlist::write [yards::netlist::merge $intact] [file join $scratch intact2 merged.spice]]
    dict get [yards::extract::check_netlist -cell nand2_1 -netlist $merged -work [file join $scratch intact2 work]] match
} -result 1

# Netgen and Magic verdicts

test extract-verdict-1 {a report that says match but lists property errors fails} -body {
    set verdict [yards::extract::verdict [file join $cases netgen_property_errors.txt] 0]
    list [dict get $verdict match] [dict get $verdict difference]
} -result {0 {sky130_fd_pr__nfet_01v8:MMIN1 vs. sky130_fd_pr__nfet_01v8:0: w CDL: 0.55 layout: 0.65 (delta=16.7%, cutoff=1%)}}

test extract-verdict-2 {a report cut before its final result fails} -body {
    yards::extract::verdict [file join $cases netgen_cut.txt] 0
} -returnCodes error -match glob -result {yards: Netgen report *netgen_cut.txt has no final result}

test extract-verdict-3 {a missing report fails} -body {
    yards::extract::verdict [file join $cases no_such_report.txt] 0
} -returnCodes error -match glob -result {yards: Netgen wrote no report at *}

test extract-verdict-4 {a matching report passes} -body {
    dict get [yards::extract::verdict [file join $cases netgen_match.txt] 0] match
} -result 1

test extract-verdict-5 {a Netgen crash fails even with a matching report} -body {
    yards::extract::verdict [file join $cases netgen_match.txt] 139
} -returnCodes error -match glob -result {yards: Netgen exited with status 139 *}

proc magic_case {name log lvs c rc} {
    global scratch cases
    set work [file join $scratch magic $name]
    yards::write_file [file join $work magic magic.log] $log
    return [dict create work $work lvs [file join $cases $lvs] c [file join $cases $c] rc [file join $cases $rc]]
}

set readLine "Cell sky130_fd_sc_hd__nand2_1 read from path /opt\n"

test extract-magic-1 {three netlists of the expected kinds pass} -body {
    yards::extract::check_magic sky130_fd_sc_hd__nand2_1 \
        [magic_case good $readLine nand2_1.lvs.spice nand2_1.c.spice nand2_1.rc.spice] 0
} -result {}

test extract-magic-2 {an rc netlist without resistors fails} -body {
    yards::extract::check_magic sky130_fd_sc_hd__nand2_1 \
        [magic_case nores $readLine nand2_1.lvs.spice nand2_1.c.spice nand2_1.c.spice] 0
} -returnCodes error -match glob -result {yards: the rc netlist * has 0 resistors}

test extract-magic-3 {a c netlist without capacitors fails} -body {
    yards::extract::check_magic sky130_fd_sc_hd__nand2_1 \
        [magic_case nocap $readLine nand2_1.lvs.spice nand2_1.lvs.spice nand2_1.rc.spice] 0
} -returnCodes error -match glob -result {yards: the c netlist * has 0 capacitors}

test extract-magic-4 {an LVS netlist with parasitics fails} -body {
    yards::extract::check_magic sky130_fd_sc_hd__nand2_1 \
        [magic_case parasitic $readLine nand2_1.c.spice nand2_1.c.spice nand2_1.rc.spice] 0
} -returnCodes error -match glob -result {yards: the lvs netlist * has 24 capacitors}

test extract-magic-5 {a log without the layout read fails} -body {
    yards::extract::check_magic sky130_fd_sc_hd__nand2_1 \
        [magic_case noread "Creating new cell\n" nand2_1.lvs.spice nand2_1.c.spice nand2_1.rc.spice] 0
} -returnCodes error -match glob -result {yards: Magic did not read the layout of sky130_fd_sc_hd__nand2_1 *}

test extract-magic-6 {a netlist of another cell fails} -body {
    yards::extract::check_magic sky130_fd_sc_hd__nand2_1 \
        [magic_case other $readLine nand2_1.lvs.spice nand2_1.c.spice subnodes.spice] 0
} -returnCodes error -match glob -result {yards: cell sky130_fd_sc_hd__nand2_1 not in *subnodes.spice}

# options

test extract-options-1 {an unknown cell fails naming it} -body {
    yards::extract -cells {inv_1 nosuch_1} -out [file join $scratch unknown]
} -returnCodes error -match glob -result {yards: cell nosuch_1 not in sky130_fd_sc_hd*}

test extract-options-2 {an unknown extraction tool fails} -body {
    yards::extract -cells inv_1 -with calibre -out [file join $scratch unknown]
} -returnCodes error -result {yards: extraction with 'calibre' is not supported (only magic)}

test extract-options-3 {an unknown style fails} -body {
    yards::extract -cells inv_1 -style rcc -out [file join $scratch unknown]
} -returnCodes error -result {yards: extraction style 'rcc' is neither c nor rc}

test extract-options-4 {a tolerance of zero fails} -body {
    yards::extract -cells inv_1 -tolerance 0 -out [file join $scratch unknown]
} -returnCodes error -result {yards: -tolerance must be a positive number, not '0'}

test extract-options-5 {a missing tool fails naming it} -setup {
    set savedPath $env(PATH)
    set env(PATH) [file join $scratch empty]
    file mkdir $env(PATH)
    array unset ::auto_execs
} -body {
    yards::extract -cells inv_1 -out [file join $scratch notool]
} -cleanup {
    set env(PATH) $savedPath
    array unset ::auto_execs
} -returnCodes error -result {yards: magic is not on PATH, so no cell can be extracted}

# build folder claim

# a second tclsh that holds the build folder until a stop file appears
proc spawn_holder {} {
    set script [file join $::scratch holder.tcl]
    yards::write_file $script [string map [list @LIB@ [file join [yards::home] lib] @BUILD@ $::yards::state(build) @TMP@ $::scratch] {
        lappend auto_path {@LIB@}
        package require yards
        set ::yards::state(build) {@BUILD@}
        yards::runner::claim
        close [open {@TMP@/holder.ready} w]
        set limit [expr {[clock seconds] + 30}]
        while {![file exists {@TMP@/holder.stop}] && [clock seconds] < $limit} {
            after 50
        }
        yards::runner::release
    }]
    file delete [file join $::scratch holder.ready] [file join $::scratch holder.stop]
    set child [exec [info nameofexecutable] $script >& [file join $::scratch holder.log] &]
    set limit [expr {[clock seconds] + 20}]
    while {![file exists [file join $::scratch holder.ready]]} {
        if {[clock seconds] > $limit} {
            error "the holder process $child did not claim the build folder"
        }
        after 50
    }
    return $child
}

proc stop_holder {} {
    close [open [file join $::scratch holder.stop] w]
    set limit [expr {[clock seconds] + 20}]
    while {[file exists [yards::runner::claim_path]] && [clock seconds] < $limit} {
        after 50
    }
}

test extract-claim-1 {a run that holds the build folder makes extraction refuse, and its netlists stay} -setup {
    set out [file join $scratch claimed]
    set kept [file join $out sky130_fd_sc_hd__inv_1.c.spice]
    yards::write_file $kept "* read by the run that holds the folder\n"
} -body {
    set child [spawn_holder]
    try {
        set code [catch {yards::extract -cells inv_1 -support {} -out $out -jobs 1} message]
    } finally {
        stop_holder
    }
    set folder [file normalize $::yards::state(build)]
    list $code [string match "yards: build folder $folder is in use by another run (pid $child: *holder.tcl*)*" $message] \
        [yards::read_file $kept] [file exists [file join $out work]]
} -result [list 1 1 "* read by the run that holds the folder\n" 0]

test extract-claim-2 {a failed extraction releases its claim} -body {
    set code [catch {yards::extract -cells inv_1 -support {} -cdl [file join $cases unended.cdl] -out [file join $scratch released]}]
    list $code [file exists [yards::runner::claim_path]] $::yards::runner::claims
} -output * -match glob -result {1 0 {}}

file delete -force $scratch
cleanupTests
