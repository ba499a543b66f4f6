package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [info script]] .. lib]
package require yards

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-options-[pid]]
file delete -force $work
file mkdir [file join $work extract]
set ::yards::state(build) [file join $work build]
yards::load_kit

# a netlist that ngspice would refuse: any simulation started would fail on it
set full [yards::kit::full_name inv_1]
yards::write_file [file join $work extract $full.c.spice] ".subckt $full A VGND VNB VPB VPWR Y\n"

proc run {args} {
    set code [catch {yards::characterize -cells inv_1 -netlists [file join $::work extract] {*}$args} message]
    list $code $message [file exists [yards::build_dir run]] [file exists [yards::build_dir cache]]
}

# bad options, refused before any deck runs
test options-1 {a seed that is no number is refused first} -body {
    run -seed abc
} -result {1 {yards: -seed takes a whole number, not 'abc'} 0 0}

test options-2 {a negative seed and a negative or fractional count are refused} -body {
    list [lindex [run -seed -1] 1] [lindex [run -mc -2] 1] [lindex [run -mc 2.5] 1] [lindex [run -mc 1] 0]
} -result {{yards: -seed takes a whole number, not '-1'} {yards: -mc takes a sample count, not '-2'} {yards: -mc takes a sample count, not '2.5'} 1}

test options-3 {refinement rounds past two, jobs below one and an unknown launcher are refused} -body {
    list [lindex [run -refine 3] 1] [lindex [run -jobs -1] 1] [lindex [run -launcher nosuchlauncher] 1] [lindex [run -refine 2 -points half] 1]
} -result {{yards: -refine takes 0, 1 or 2 rounds, not '3'} {yards: -jobs must be a positive count, not '-1'} {yards: -launcher: nosuchlauncher is not a command on PATH} {yards: -points must be ci or full, not 'half'}}

test options-4 {an output folder that is a file is refused} -body {
    yards::write_file [file join $work a_file] ""
    lindex [run -records [file join $work a_file]] 1
} -match glob -result {yards: -records */a_file is a file, not a folder}

test options-5 {a corner that is not of the form, or not shipped, is refused and the session keeps its corner} -body {
    list [lindex [run -corner hot] 1] [string match {yards: corner tt_050C_1v80 of sky130_fd_sc_hd not shipped*} [lindex [run -corner tt_050C_1v80] 1]] \
        [yards::kit::record corner]
} -result {{yards: corner hot is not of the form tt_025C_1v80} 1 tt_025C_1v80}

test options-5b {a run that fails at another corner leaves the session at its own} -body {
    list [lindex [run -corner tt_100C_1v80 -mc 0 -refine 0 -jobs 1] 0] [yards::kit::record corner]
} -result {1 tt_025C_1v80}

test options-6 {a cell that the kit does not hold, or that has no netlist, is refused} -body {
    list [catch {yards::characterize -cells nosuchcell_1 -netlists [file join $work extract]} message] $message \
        [lindex [run -style rc] 1]
} -match glob -result {1 {yards: cell nosuchcell_1 not in sky130_fd_sc_hd at tt_025C_1v80} {yards: no rc netlist for inv_1 at *}}

test options-7 {a sequential cell names its pending row} -body {
    catch {yards::characterize -cells dfxtp_1 -netlists [file join $work extract]} message
    set message
} -result {yards: dfxtp_1 is a sequential cell, and sequential cells are not characterised yet (signoff/pending row statement:flip_flop_arcs)}

test options-8 {the garbled netlist does fail once a deck runs, so the cases above stopped before one} -body {
    lindex [run -mc 0 -refine 0 -jobs 1] 0
} -result 1

# sample count against each cell's regressors: inv_1 has 2, nand2_1 has 4
set floor [file join $work floor]
file mkdir $floor
foreach cell {inv_1 nand2_1} {
    file copy [file join [file dirname [file normalize [info script]]] cases $cell.c.spice] \
        [file join $floor [yards::kit::full_name $cell].c.spice]
}
set inv1 "inv_1 needs -mc 6 at least for its 2 regressors"
set nand2 "nand2_1 needs -mc 12 at least for its 4 regressors"
set ending "(a regressor is a group of parallel transistors). Use -mc"

proc short_of {cells samples} {
    set code [catch {yards::characterize -cells $cells -netlists $::floor -mc $samples -jobs 1} message]
    list $code $message [file exists [yards::build_dir run]] [file exists [yards::build_dir cache]]
}

test options-samples-1 {one sample below inv_1's floor fails before any deck, naming the cell and the count} -setup {
    file delete -force [yards::build_dir run] [yards::build_dir cache]
} -body {
    short_of inv_1 5
} -result [list 1 "yards: -mc 5 is too few for the sigma fit: $inv1 $ending 6 or more, or -mc 0 for nominal tables only" 0 0]

test options-samples-2 {two cells in both orders: every cell short of samples is named, the one that needs more first} -body {
    set messages {}
    foreach samples {5 6 11} {
        foreach cells {{inv_1 nand2_1} {nand2_1 inv_1}} {
            lappend messages [lindex [short_of $cells $samples] 1]
        }
    }
    set messages
} -result [list \
    "yards: -mc 5 is too few for the sigma fit: $nand2; $inv1 $ending 12 or more, or -mc 0 for nominal tables only" \
    "yards: -mc 5 is too few for the sigma fit: $nand2; $inv1 $ending 12 or more, or -mc 0 for nominal tables only" \
    "yards: -mc 6 is too few for the sigma fit: $nand2 $ending 12 or more, or -mc 0 for nominal tables only" \
    "yards: -mc 6 is too few for the sigma fit: $nand2 $ending 12 or more, or -mc 0 for nominal tables only" \
    "yards: -mc 11 is too few for the sigma fit: $nand2 $ending 12 or more, or -mc 0 for nominal tables only" \
    "yards: -mc 11 is too few for the sigma fit: $nand2 $ending 12 or more, or -mc 0 for nominal tables only"]

test options-samples-3 {each cell's floor passes, and it is the fit's own limit} -body {
    set netlists {}
    foreach cell {inv_1 nand2_1} {
        set name [yards::kit::full_name $cell]
        dict set netlists $name [file join $floor $name.c.spice]
    }
    set fit [catch {yards::sigma::estimate [lrepeat 11 1.0] [lrepeat 11 {0.1 0.2 0.3 0.4}] {1 1 1 1}} message]
    list [yards::char::sample_floor [dict filter $netlists key *inv_1] 6] [yards::char::sample_floor $netlists 12] \
        $fit $message
} -result {{} {} 1 {yards: 11 samples allow p up to 3 (a third of them), but the linear terms alone are p = 4}}

test options-samples-4 {at its floor a run goes on to its decks} -setup {
    set garbled [file join $work garbled_inv]
    set text [yards::read_file [file join $floor [yards::kit::full_name inv_1].c.spice]]
    yards::write_file [file join $garbled [yards::kit::full_name inv_1].c.spice] [string map {.ends ""} $text]
} -body {
    set code [catch {yards::characterize -cells inv_1 -netlists $garbled -mc 6 -refine 0 -jobs 1} message]
    list $code [string match "*deck(s) failed*" $message] [file exists [yards::build_dir run]]
} -cleanup {
    file delete -force [yards::build_dir run] [yards::build_dir cache]
} -output * -match glob -result {1 1 1}

test options-samples-5 {a netlist without a transistor fails before any deck, naming the netlist} -body {
    run -mc 2
} -match glob -result {1 {yards: */extract/sky130_fd_sc_hd__inv_1.c.spice holds no transistor} 0 0}

# records land where -records says, by default under the build folder
test options-records-1 {a run on its defaults writes its record under build/char} -body {
    yards::extract -cells inv_1 -support {} -out [file join $work real] -jobs 1
    set here [pwd]
    cd $work
    try {
        set written [yards::characterize -cells inv_1 -netlists [file join $work real] -mc 0 -refine 0 -jobs 2]
    } finally {
        cd $here
    }
    list [expr {$written eq [list [file join [yards::build_dir char] tt_025C_1v80 $full.json]]}] \
        [file exists [lindex $written 0]] [file exists [file join $work tt_025C_1v80]]
} -output * -match glob -result {1 1 0}

# Run from another folder, a relative build folder and the commit are taken from the project's
# root. The build folder here is a relative one of this test's own under the root's build.
proc elsewhere {body} {
    set saved $::yards::state(build)
    set ::yards::state(build) [file join build options-[pid]]
    set folder [file join $::work elsewhere]
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        return [uplevel 1 $body]
    } finally {
        cd $here
        file delete -force [file join [yards::home] build options-[pid]]
        set ::yards::state(build) $saved
    }
}

test options-root-1 {from another folder the run's build folder lies under the project's root, and the folder gets nothing} -body {
    elsewhere {
        set code [catch {yards::characterize -cells inv_1 -netlists [file join $work extract] -mc 0 -refine 0 -jobs 1}]
        set root [file join [yards::home] build options-[pid]]
        list $code [file isdirectory [file join $root run failed]] [glob -nocomplain -directory [pwd] *]
    }
} -output * -match glob -result {1 1 {}}

test options-root-2 {from another folder the defaults of -out and -records lie under the project's root} -body {
    elsewhere {
        set text [yards::characterize -help]
        set root [file join [yards::home] build options-[pid]]
        list [regexp "\n  -out +default: [file join $root lib]\n" $text] [yards::build_dir char] \
            [expr {[yards::build_dir char] eq [file join $root char]}]
    }
} -output * -match glob -result [list 1 /* 1]

test options-root-3 {from a folder outside any repository the commit is still the project's} -body {
    elsewhere {
        set commit [yards::study::commit]
        list [string match "[exec git -C [yards::home] rev-parse --short HEAD]*" $commit] [expr {$commit ne "unknown (no git)"}]
    }
} -result {1 1}

# help and commands not built yet
test options-help-1 {every command answers -help with its options and defaults} -body {
    set lines {}
    foreach command {load_kit extract characterize write_lvf} {
        set text [yards::$command -help]
        lappend lines [string match "usage: ::yards::$command *" $text] [regexp {\-jobs|-corner|-pdk} $text]
    }
    set lines
} -output * -match glob -result {1 1 1 1 1 1 1 1}

test options-help-2 {characterize's help gives the default sample count and seed} -body {
    set text [yards::characterize -help]
    list [regexp {\-mc\s+default: 100} $text] [regexp {\-seed\s+default: 11} $text]
} -output * -match glob -result {1 1}

test options-help-3 {an option without a value still fails} -body {
    yards::characterize -cells
} -returnCodes error -result {yards: option without a value in '-cells'}

test options-findings-1 {report_findings needs its report path before its options} -body {
    list [catch {yards::report_findings} one] $one [catch {yards::report_findings -corner tt_025C_1v80} two] $two
} -result {1 {yards: report_findings needs the report's path first, then its options} 1 {yards: report_findings needs the report's path first, then its options}}

test options-stub-3 {defect_screen without a cell fails before any deck, and -help lists its options} -body {
    catch {yards::defect_screen -open Y} message
    list $message [regexp {usage: ::yards::defect_screen.*-ohms +default: 1k 3k 10k 30k} [yards::defect_screen -help]]
} -output * -match glob -result {{yards: defect_screen needs -cell} 1}

test options-stub-2 {the row that characterize names for sequential cells stands in signoff/pending} -body {
    set rows [lmap row [yards::lvf::pending [file join [yards::home] signoff pending]] {lindex $row 0}]
    lmap row {statement:flip_flop_arcs} {expr {$row in $rows}}
} -result {1}

file delete -force $work
cleanupTests
