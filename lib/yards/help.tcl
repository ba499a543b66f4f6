namespace eval yards::help {
    # command, option: allowed values, meaning, and what an empty default stands for
    variable table {
        ::yards::load_kit {
            -pdk {NAME {kit, a folder under the kit root that holds libs.ref}}
            -lib {NAME {standard-cell library, a folder of the kit's libs.ref}}
            -corner {CORNER {corner of the form tt_025C_1v80 (process tt, ss, ff, sf or fs, n before a negative temperature), shipped as LIB__CORNER.lib}}
            -pdk_root {FOLDER {kit root, the folder that holds the kit} {$PDK_ROOT, else /opt/pdk}}
        }
        ::yards::extract {
            -cells {CELLS {cells to extract, short or full kit names, at least one}}
            -with {magic {extraction tool, magic only}}
            -style {c|rc {style copied to CELL.spice (c coupling capacitance, rc resistance on top), kept as the session's style}}
            -tolerance {NUMBER {extresist tolerance of the rc netlist, a positive number}}
            -support {CELLS {cells added to the list because ABC needs an inverter and a two-input NAND, {} for none}}
            -out {FOLDER {output folder}}
            -cdl {PATH {CDL that every layout is compared with} {the kit's CDL}}
            -jobs {COUNT {Magic and Netgen processes at a time, a positive whole number or 0 for every core}}
        }
        ::yards::extract::check_netlist {
            -netlist {PATH {netlist to compare} {none, required}}
            -cdl {PATH {CDL that holds the reference subcircuit} {the kit's CDL}}
            -cell {CELL {cell, short or full name} {none, required}}
            -work {FOLDER {Netgen folder, emptied first} {none, required}}
        }
        ::yards::characterize {
            -cells {CELLS {cells, short or full names, none of them sequential} {every cell with a Netgen report in the build folder's extract, else the eight cells}}
            -mc {COUNT {Monte Carlo samples, a whole number, 0 for nominal tables only (the only count with -style plain), else at least 2 and three per regressor of every cell}}
            -seed {NUMBER {Monte Carlo seed, a whole number from 0}}
            -points {ci|full {sigma tables on the kit's whole index (full) or on its two-by-two corners (ci)}}
            -out {FOLDER {Liberty folder that write_lvf takes by default, which must not be a file}}
            -jobs {COUNT {ngspice processes at a time, a positive whole number or 0 for every core}}
            -netlists {FOLDER {folder of CELL.STYLE.spice, one for every cell} {the build folder's extract, or its plain with -style plain}}
            -style {c|rc|plain {netlist style simulated, kept as the session's style (plain is the kit's own subcircuit)}}
            -refine {0|1|2 {rounds of grid refinement}}
            -launcher {COMMAND {prefix of every ngspice process (srun -n1 -c1), whose first word must be on PATH} {none}}
            -corner {CORNER {corner of the form tt_025C_1v80, shipped by the kit, where another corner reloads the kit for the run} {the kit's corner}}
            -records {FOLDER {folder of the records RECORDS/CORNER/CELL.json, which must not be a file} {the build folder's char}}
        }
        ::yards::char::measure_point {
            -netlists {FOLDER {folder that holds CELL.STYLE.spice}}
            -style {STYLE {netlist style, which names the netlist CELL.STYLE.spice}}
            -jobs {COUNT {ngspice processes at a time, a positive whole number or 0 for every core}}
        }
        ::yards::write_lvf {
            -corner {CORNER {corner of the records, where another corner reloads the kit for the run} {the kit's corner}}
            -maker {TEXT {command named in the library's header comment, not blank and without */ or a control character}}
            -name {NAME {library name, a Liberty identifier (letters, digits, underscores, not a digit first)} {yards_LIB__CORNER, or yards_plain_LIB__CORNER for plain records}}
            -out {FOLDER {Liberty folder, written as OUT/CORNER} {characterize's last -out, else the build folder's lib}}
            -pending {PATH {pending list, whose rows leave cells and arcs out}}
            -records {FOLDER {folder of the characterisation records, read from RECORDS/CORNER/*.json} {the build folder's char}}
            -simulated {FOLDER {folder of the CELL.spice that the sign-off simulates, which every record's netlist must equal, {} for no comparison}}
        }
        ::yards::compare_shipped {
            -config {PATH {sign-off configuration, taken from -root when relative}}
            -plain {PATH {configuration of the plain library, judged at the same corner} {none}}
            -corner {CORNER {corner of the configuration that names a lib} {the configuration's only such corner}}
            -define {PAIRS {name=value pairs passed to the sign-off as -D} {none}}
            -report {PATH {text report, with its SVG picture beside it}}
            -root {FOLDER {root that the configuration is read from and the sign-off runs in}}
            -run {1|0 {1 runs the sign-off, 0 reads its last reference table (any Tcl boolean)}}
            -signoff {COMMAND {sign-off command, at least one word}}
        }
        ::yards::defect_screen {
            -cell {CELL {cell, short or full name, not sequential} {none, required}}
            -open {NET {one net of the open, named as in the kit's CDL} {none, required}}
            -ohms {LIST {resistances of the open with SPICE suffixes, at least one, each above the defect-free 1 mOhm and none twice}}
            -vdd {sweep|LIST {sweep (the kit's corner voltages and the 0.05 V grid between them) or a list of positive volts, none twice}}
            -mc {COUNT {instances, a whole number of at least 10 (one a fold)}}
            -seed {NUMBER {Monte Carlo seed, a whole number from 0}}
            -slew {NS {input slew in ns, a positive number} {the kit index's third of each arc}}
            -load {PF {load in pF, a positive number} {the kit index's fourth of each arc}}
            -arcs {LIST {timing groups to screen, each an arc of the cell named as in the log (A0-Y-negative)} {every arc}}
            -refine {0|1|2 {rounds of resistance refinement}}
            -jobs {COUNT {ngspice processes at a time, a positive whole number or 0 for every core}}
            -launcher {COMMAND {prefix of every ngspice process, whose first word must be on PATH} {none}}
            -out {FOLDER {output folder, which must not be a file}}
            -netlists {FOLDER {folder of the session style's CELL.STYLE.spice and CELL.names} {the build folder's extract}}
        }
        ::yards::plain::netlists {
            -cells {CELLS {cells, short or full names, at least one} {none, required}}
            -out {FOLDER {folder of the written CELL.plain.spice}}
            -spice {PATH {SPICE file that holds the subcircuits} {the kit's SPICE}}
        }
        ::yards::pins::capacitance_deck {
            -slew {NS {input slew in ns, a positive number} {the third slew of the kit's index for an arc of each pin}}
        }
        ::yards::pins::admittance_deck {
            -pins {PINS {inputs to probe, each an input of the cell}}
            -points {COUNT {bias points from 0 to the supply, a whole number of at least 3}}
        }
        ::yards::pins::tristate_admittance_deck {
            -pins {PINS {outputs to probe, each a three-state output of the cell}}
            -points {COUNT {bias points from 0 to the supply, a whole number of at least 3}}
            -driver {off|on {state of the output's driver}}
        }
        ::yards::release::check_digest {
            -library {PATH {release library, whose file name keys its stale row} {none, required}}
            -report {PATH {release report that holds the recorded digest} {none, required}}
            -pending {PATH {pending list, which may hold the library's stale row}}
            -cells {CELLS {cells whose netlists enter the digest, at least one}}
            -root {FOLDER {root whose templates and code enter the digest} {the project's root}}
        }
        ::yards::release::cut {
            -library {PATH {merged library to release} {none, required}}
            -to {FOLDER {folder that the library is copied to} {none, required}}
            -report {PATH {release report to write} {none, required}}
            -missing {PATH {write_lvf's missing.txt, checked against the pending list} {none, required}}
            -pending {PATH {pending list}}
            -command {TEXT {command named in the report} {none, required}}
            -commit {TEXT {commit named in the report} {none, required}}
            -started {SECONDS {start of the run in clock seconds, a whole number} {none, required}}
            -jobs {COUNT {worker count named in the report, a positive whole number or 0 for every core}}
            -montecarlo {TEXT {Monte Carlo settings named in the report} {none, required}}
            -cells {CELLS {cells whose netlists enter the digest, at least one}}
            -models {PATH {full listing of the model files, whose digest the report gives} {build/release/models_CORNER.txt}}
        }
        ::yards::release::fill_results {
            -report {PATH {release report that cut wrote} {none, required}}
            -signoff {PATH {report.json of the release sign-off} {none, required}}
            -records {FOLDER {characterisation records of the release} {none, required}}
            -root {FOLDER {project root that the report's paths are read from} {the project's}}
        }
        ::yards::release::sigma_check {
            -netlists {FOLDER {folder of the session style's CELL.STYLE.spice}}
            -jobs {COUNT {ngspice processes at a time, a positive whole number or 0 for every core}}
            -launcher {COMMAND {prefix of every ngspice process} {none}}
            -cells {CELLS {cells to check, each with a timing group in the library} {every cell of the library}}
        }
        ::yards::sigma::estimate {
            -start {COUNT {devices with quadratic terms before the F test adds more, a whole number from 0}}
            -level {P {p-value under which the F test adds a device, from 0 up to but not including 1}}
        }
        ::yards::runner::run {
            -jobs {COUNT {ngspice processes at a time, a positive whole number or 0 for every core}}
            -launcher {COMMAND {prefix of every ngspice process} {none}}
            -cache {1|0 {1 takes a deck's results from the cache when its key is there, 0 runs every deck (any Tcl boolean)}}
            -label {TEXT {name of the batch in the log}}
        }
        ::yards::report_findings {
            -corner {CORNER {corner of the records and of the library} {the kit's corner}}
            -pending {PATH {pending list whose rows are findings}}
            -missing {PATH {write_lvf's list of left-out groups} {build/lib/CORNER/missing.txt}}
            -records {FOLDER {characterisation records} {build/char/CORNER}}
            -shipped {PATH {report of compare_shipped}}
            -defect {LIST {reports or screen summaries of defect_screen} {every build/defect/CELL/NET/screen.txt}}
            -extract {FOLDER {extraction folder, which holds extract.json}}
            -style {PATH {extraction style study}}
        }
    }
}

# one entry as {values meaning unset}
proc yards::help::entry {command option} {
    variable table
    if {![dict exists $table $command $option]} {
        return ""
    }
    set entry [dict get $table $command $option]
    if {[catch {llength $entry} count] || $count < 2 || $count > 3 || [lindex $entry 1] eq ""} {
        yards::fail "help line of $command $option is not {values meaning ?unset?}: '$entry'"
    }
    return [lrange [concat $entry [list ""]] 0 2]
}

# options of SPEC that have no help line
proc yards::help::missing {command spec} {
    if {[catch {dict size $spec}]} {
        yards::fail "option list of $command is not option, default pairs: '$spec'"
    }
    set result {}
    foreach option [dict keys $spec] {
        if {[entry $command $option] eq ""} {
            lappend result $option
        }
    }
    return $result
}

proc yards::help::text {command spec} {
    if {[catch {dict size $spec}]} {
        yards::fail "option list of $command is not option, default pairs: '$spec'"
    }
    set rows {}
    set width 0
    dict for {option default} $spec {
        set entry [entry $command $option]
        if {$entry eq ""} {
            set entry [list "" "(no help line)" ""]
        }
        lassign $entry values meaning unset
        set name [string trim "$option $values"]
        set width [expr {max($width, [string length $name])}]
        if {$default eq ""} {
            set default [expr {$unset eq "" ? "none" : $unset}]
        }
        lappend rows $name "$meaning (default: $default)"
    }
    set lines [list "usage: $command ?option value ...?"]
    foreach {name meaning} $rows {
        lappend lines [format "  %-*s  %s" $width $name $meaning]
    }
    return [join $lines \n]
}
