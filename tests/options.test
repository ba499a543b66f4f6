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

# stdout of a script, for the help tests
namespace eval capture {
    variable text ""
}

proc capture::transform {command channel args} {
    variable text
    switch -- $command {
        initialize {
            return {initialize finalize write}
        }
        write {
            append text [lindex $args 0]
            return ""
        }
    }
}

# the result of SCRIPT and what it printed on stdout
proc printed {script} {
    set capture::text ""
    flush stdout
    chan push stdout capture::transform
    try {
        set result [uplevel 1 $script]
    } finally {
        flush stdout
        chan pop stdout
    }
    list $result $capture::text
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
        set text [lindex [printed {yards::characterize -help}] 1]
        set root [file join [yards::home] build options-[pid]]
        list [string match "*\n  -out FOLDER  *(default: [file join $root lib])\n*" $text] [yards::build_dir char] \
            [expr {[yards::build_dir char] eq [file join $root char]}]
    }
} -match glob -result [list 1 /* 1]

test options-root-3 {from a folder outside any repository the commit is still the project's} -body {
    elsewhere {
        set commit [yards::study::commit]
        list [string match "[exec git -C [yards::home] rev-parse --short HEAD]*" $commit] [expr {$commit ne "unknown (no git)"}]
    }
} -result {1 1}

# help: printed once, with the meaning and the allowed values of every option
# every proc under ::yards that parses its options with yards::options
proc callers {} {
    set found {}
    set queue ::yards
    while {[llength $queue] > 0} {
        set namespace [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lappend queue {*}[namespace children $namespace]
        foreach name [info procs ${namespace}::*] {
            if {$name ne "::yards::options" && [regexp {yards::options\s} [info body $name]]} {
                lappend found $name
            }
        }
    }
    return [lsort $found]
}

# words ahead of -help for callers that take more than args
set plainDir [file join $work plain]
yards::plain::netlists -cells {inv_1 ebufn_4} -out $plainDir
set leading [dict create \
    ::yards::pins::capacitance_deck [list inv_1 [file join $plainDir [yards::kit::full_name inv_1].plain.spice]] \
    ::yards::pins::admittance_deck [list inv_1 [file join $plainDir [yards::kit::full_name inv_1].plain.spice]] \
    ::yards::pins::tristate_admittance_deck [list ebufn_4 [file join $plainDir [yards::kit::full_name ebufn_4].plain.spice]] \
    ::yards::char::measure_point {inv_1 A Y 0.1 0.01} \
    ::yards::release::sigma_check {library.lib} \
    ::yards::sigma::estimate {{} {} {}} \
    ::yards::runner::run {{}}]

# the option list that COMMAND hands to yards::options on -help
proc spec_of {command} {
    set arguments {}
    if {[info args $command] ne "args"} {
        if {![dict exists $::leading $command]} {
            return -code error "no leading words for $command ([info args $command])"
        }
        set arguments [dict get $::leading $command]
    }
    unset -nocomplain ::seen
    trace add execution ::yards::options enter record_spec
    try {
        printed [list $command {*}$arguments -help]
    } finally {
        trace remove execution ::yards::options enter record_spec
    }
    if {![info exists ::seen]} {
        return -code error "$command did not reach yards::options"
    }
    return $::seen
}

proc record_spec {call operation} {
    if {[lindex $call 2] eq "-help"} {
        set ::seen [lindex $call 1]
    }
}

test options-help-1 {every option of every command that calls yards::options has a help line} -body {
    set lacking {}
    foreach command [callers] {
        if {[catch {spec_of $command} spec]} {
            lappend lacking $spec
        } elseif {[llength [yards::help::missing $command $spec]] > 0} {
            lappend lacking "$command [yards::help::missing $command $spec]"
        }
    }
    set lacking
} -result {}

test options-help-2 {the table holds no line for an option or a command that is gone} -body {
    set stale {}
    set commands [callers]
    dict for {command options} $::yards::help::table {
        if {[namespace which -command $command] eq ""} {
            lappend stale "$command is no command"
        } elseif {$command in $commands} {
            set spec [spec_of $command]
            foreach option [dict keys $options] {
                if {![dict exists $spec $option]} {
                    lappend stale "$command $option"
                }
            }
        } elseif {![string match *yards::not_built* [info body $command]]} {
            lappend stale "$command takes no options"
        }
    }
    list $stale [expr {[llength $commands] >= 17}]
} -result {{} 1}

test options-help-3 {-help prints once and returns an empty result} -body {
    printed {yards::load_kit -help}
} -result [list {} "usage: ::yards::load_kit ?option value ...?
  -pdk NAME         kit, a folder under the kit root that holds libs.ref (default: sky130A)
  -lib NAME         standard-cell library, a folder of the kit's libs.ref (default: sky130_fd_sc_hd)
  -corner CORNER    corner of the form tt_025C_1v80 (process tt, ss, ff, sf or fs, n before a negative temperature), shipped as LIB__CORNER.lib (default: tt_025C_1v80)
  -pdk_root FOLDER  kit root, the folder that holds the kit (default: \$PDK_ROOT, else /opt/pdk)
"]

test options-help-4 {characterize's lines give the allowed values and the defaults} -body {
    lassign [printed {yards::characterize -help}] result text
    set lines [split $text \n]
    list $result [lindex $lines 0] {*}[lsearch -all -inline -regexp $lines {^  -(mc|seed|points|style|jobs|refine) }]
} -result [list {} {usage: ::yards::characterize ?option value ...?} \
    {  -mc COUNT          Monte Carlo samples, a whole number, 0 for nominal tables only (the only count with -style plain), else at least 2 and three per regressor of every cell (default: 100)} \
    {  -seed NUMBER       Monte Carlo seed, a whole number from 0 (default: 11)} \
    {  -points ci|full    sigma tables on the kit's whole index (full) or on its two-by-two corners (ci) (default: full)} \
    {  -jobs COUNT        ngspice processes at a time, a positive whole number or 0 for every core (default: 0)} \
    {  -style c|rc|plain  netlist style simulated, kept as the session's style (plain is the kit's own subcircuit) (default: c)} \
    {  -refine 0|1|2      rounds of grid refinement (default: 2)}]

test options-help-5 {defect_screen's lines give required options, lists and counts} -body {
    lassign [printed {yards::defect_screen -help}] result text
    list $result {*}[lsearch -all -inline -regexp [split $text \n] {^  -(cell|ohms|vdd|mc|slew) }]
} -result [list {} \
    {  -cell CELL         cell, short or full name, not sequential (default: none, required)} \
    {  -ohms LIST         resistances of the open with SPICE suffixes, at least one, each above the defect-free 1 mOhm and none twice (default: 1k 3k 10k 30k)} \
    {  -vdd sweep|LIST    sweep (the kit's corner voltages and the 0.05 V grid between them) or a list of positive volts, none twice (default: sweep)} \
    {  -mc COUNT          instances, a whole number of at least 10 (one a fold) (default: 100)} \
    {  -slew NS           input slew in ns, a positive number (default: the kit index's third of each arc)}]

test options-help-6 {the usage line names the proc however it was called} -body {
    namespace eval ::helptest {
        namespace import ::yards::characterize
    }
    set names {}
    foreach script {
        {namespace eval ::helptest {characterize -help}}
        {namespace eval ::yards {char::measure_point inv_1 A Y 0.1 0.01 -help}}
        {namespace eval ::yards::char {measure_point inv_1 A Y 0.1 0.01 -help}}
    } {
        lappend names [lindex [split [lindex [printed $script] 1] \n] 0]
    }
    namespace delete ::helptest
    set names
} -result {{usage: ::yards::characterize ?option value ...?} {usage: ::yards::char::measure_point ?option value ...?} {usage: ::yards::char::measure_point ?option value ...?}}

test options-help-7 {an unknown option fails and lists the known ones} -body {
    list [catch {yards::characterize -sample 10} message] $message [catch {yards::defect_screen -help x} message] $message
} -result {1 {yards: unknown option -sample (known: -cells, -mc, -seed, -points, -out, -jobs, -netlists, -style, -refine, -launcher, -corner, -records)} 1 {yards: unknown option -help (known: -cell, -open, -ohms, -vdd, -mc, -seed, -slew, -load, -arcs, -refine, -jobs, -launcher, -out, -netlists)}}

test options-help-8 {an option without a value still fails} -body {
    yards::characterize -cells
} -returnCodes error -result {yards: option without a value in '-cells'}

test options-findings-1 {report_findings needs its report path before its options} -body {
    list [catch {yards::report_findings} one] $one [catch {yards::report_findings -corner tt_025C_1v80} two] $two
} -result {1 {yards: report_findings needs the report's path first, then its options} 1 {yards: report_findings needs the report's path first, then its options}}

# help text of a made-up command
proc with_table {entries body} {
    set saved $::yards::help::table
    dict set ::yards::help::table ::helptest::command $entries
    try {
        return [uplevel 1 $body]
    } finally {
        set ::yards::help::table $saved
    }
}

test options-help-9 {an option without a line is named, and shows in the text} -body {
    with_table {-a {N {a count}}} {
        list [yards::help::missing ::helptest::command {-a 1 -b 2}] [yards::help::missing ::helptest::command {-a 1}] \
            [yards::help::text ::helptest::command {-a 1 -b ""}] [yards::help::missing ::helptest::other {-a 1}]
    }
} -result [list -b {} "usage: ::helptest::command ?option value ...?\n  -a N  a count (default: 1)\n  -b    (no help line) (default: none)" -a]

test options-help-10 {the column fits the longest name in either order} -body {
    with_table {-a {N {a count}} -longer {A|B {a choice} {neither}}} {
        list [yards::help::text ::helptest::command {-a 1 -longer ""}] [yards::help::text ::helptest::command {-longer "" -a 1}]
    }
} -result [list \
    "usage: ::helptest::command ?option value ...?\n  -a N         a count (default: 1)\n  -longer A|B  a choice (default: neither)" \
    "usage: ::helptest::command ?option value ...?\n  -longer A|B  a choice (default: neither)\n  -a N         a count (default: 1)"]

test options-help-11 {a garbled line or option list fails by name} -body {
    set messages {}
    foreach entry {{N} {N {a count} {none} extra} {N {}} "N \{a"} {
        with_table [list -a $entry] {
            catch {yards::help::text ::helptest::command {-a 1}} message
            lappend messages $message
        }
    }
    with_table {-a {N {a count} {none}}} {
        lappend messages [yards::help::text ::helptest::command {-a ""}]
        catch {yards::help::missing ::helptest::command {-a}} message
        lappend messages $message
        catch {yards::help::text ::helptest::command {-a 1 -b}} message
        lappend messages $message
    }
    set messages
} -result [list \
    {yards: help line of ::helptest::command -a is not {values meaning ?unset?}: 'N'} \
    {yards: help line of ::helptest::command -a is not {values meaning ?unset?}: 'N {a count} {none} extra'} \
    {yards: help line of ::helptest::command -a is not {values meaning ?unset?}: 'N {}'} \
    "yards: help line of ::helptest::command -a is not {values meaning ?unset?}: 'N \{a'" \
    "usage: ::helptest::command ?option value ...?\n  -a N  a count (default: none)" \
    {yards: option list of ::helptest::command is not option, default pairs: '-a'} \
    {yards: option list of ::helptest::command is not option, default pairs: '-a 1 -b'}]

# help texts in the output of a child tclsh
set helpScript "lappend auto_path [list [file join [yards::home] lib]]\npackage require yards\nset result \[yards::load_kit -help\]\nputs \"result <\$result>\"\nyards::load_kit -help\nexit\n"

proc usage_count {output} {
    regexp -all {usage: ::yards::load_kit } $output
}

test options-help-12 {with the text on stdin a child tclsh prints the help once a call} -body {
    set output [exec [info nameofexecutable] << $helpScript 2>@1]
    list [usage_count $output] [regexp -line {^result <>$} $output]
} -result {2 1}

test options-help-13 {as a script a child tclsh prints the help once a call} -body {
    set path [file join $work help_script.tcl]
    yards::write_file $path $helpScript
    set output [exec [info nameofexecutable] $path 2>@1]
    list [usage_count $output] [regexp -line {^result <>$} $output]
} -result {2 1}

# A pipe is no terminal, so tclsh echoes no result there. script(1) gives the child a terminal,
# where an interactive tclsh echoes every non-empty result.
testConstraint script [expr {[auto_execok script] ne ""}]

test options-help-14 {at a terminal an interactive tclsh prints the help once a call} -constraints script -body {
    set output [exec script -q -e -c [info nameofexecutable] /dev/null << $helpScript 2>@1]
    list [usage_count $output] [regexp -line {result <>\r*$} $output]
} -result {2 1}


test options-stub-3 {defect_screen without a cell fails before any deck, and -help lists its options} -body {
    catch {yards::defect_screen -open Y} message
    list $message [regexp {^usage: ::yards::defect_screen .*\n  -ohms LIST +[^\n]*\(default: 1k 3k 10k 30k\)\n} [lindex [printed {yards::defect_screen -help}] 1]]
} -result {{yards: defect_screen needs -cell} 1}

test options-stub-2 {the row that characterize names for sequential cells stands in signoff/pending} -body {
    set rows [lmap row [yards::lvf::pending [file join [yards::home] signoff pending]] {lindex $row 0}]
    lmap row {statement:flip_flop_arcs} {expr {$row in $rows}}
} -result {1}

file delete -force $work
cleanupTests
