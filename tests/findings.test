package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set cases [file normalize [file join [file dirname [info script]] cases findings]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-findings-[pid]]
file delete -force $tmp
file mkdir $tmp
yards::load_kit

proc subjects {findings} {
    lmap finding [yards::findings::worst_first $findings] {dict get $finding subject}
}

# a copy of a case with one string replaced
proc variant {name from to} {
    set text [yards::read_file [file join $::cases $name]]
    if {[string first $from $text] < 0} {
        error "'$from' is not in $name"
    }
    set path [file join $::tmp [incr ::variants]-[file tail $name]]
    yards::write_file $path [string map [list $from $to] $text]
    return $path
}

proc record_folder {name from to} {
    set folder [file join $::tmp records[incr ::variants]]
    file mkdir $folder
    foreach path [glob -directory [file join $::cases records] *.json] {
        file copy $path $folder
    }
    if {$name ne ""} {
        set text [yards::read_file [file join $folder $name]]
        yards::write_file [file join $folder $name] [string map [list $from $to] $text]
    }
    return $folder
}

# left out and pending

test findings-left-1 {every left-out group and every pending row is a finding, with its cause} -body {
    set found [yards::findings::left_out [file join $cases missing.txt] [file join $cases pending.txt]]
    lmap finding $found {list [dict get $finding subject] [dict get $finding cause]}
} -result {{{nand2_1 B Y negative combinational at tt_025C_1v80, left out of the library} {its measurement failed, so it has no tables}} {{pending row statement:flip_flop_arcs} {not built yet}} {{pending row statement:release_library/yards_sky130_fd_sc_hd__tt_025C_1v80/stale} {inputs of the release library changed after it was cut}} {{pending row arc:sky130_fd_sc_hd__nand2_1/B/Y/tt_025C_1v80} {its model misses, so the library leaves it out}} {{pending row yards:arcs:sky130_fd_sc_hd__inv_1/x} {the sign-off command cannot serve this item}}}

test findings-left-2 {a garbled or missing missing.txt fails} -body {
    list [catch {yards::findings::left_out [variant missing.txt "\ttt_025C_1v80" " tt_025C_1v80"] [file join $cases pending.txt]} one] $one \
        [catch {yards::findings::left_out [file join $tmp none.txt] [file join $cases pending.txt]} two] $two
} -match glob -result {1 {yards: * line 1 is not a group, corner, row and reason: *} 1 {yards: cannot read */none.txt}}

# shipped comparison

test findings-shipped-1 {cells past 10 % and tables grouped by side, cell and cause, each group with its worst table} -body {
    subjects [yards::findings::shipped [file join $cases shipped.txt]]
} -result {{extracted mux2i_2, 1 table of one cause, worst S-Y when A0&!A1 (kit: any state) fall_power} {extracted inv_1, 1 table of one cause, worst leakage when A} {extracted buf_8, 3 tables of one cause, worst A-X fall_transition} {plain nor4b_1, median over 700 entries} {plain inv_1, median over 720 entries} {plain inv_1, 1 table of one cause, worst A-Y cell_rise} {extracted buf_8, median over 728 entries}}

test findings-shipped-2 {the worst table of a group does not hang on the order of its lines} -body {
    set path [variant shipped.txt "worst -17.90 %" "worst -12.60 %"]
    set text [yards::read_file $path]
    set first [lindex [lmap finding [yards::findings::shipped $path] {
        expr {[string match "extracted buf_8, 3*" [dict get $finding subject]] ? [dict get $finding subject] : [continue]}}] 0]
    # the same lines, the last table first
    set lines [split $text \n]
    set start [lsearch -glob $lines "  extracted buf_8 A-X cell_fall:*"]
    set moved [concat [lrange $lines 0 [expr {$start - 1}]] [lrange $lines [expr {$start + 4}] [expr {$start + 5}]] \
        [lrange $lines $start [expr {$start + 3}]] [lrange $lines [expr {$start + 6}] end]]
    set other [file join $tmp moved.txt]
    yards::write_file $other [join $moved \n]
    set second [lindex [lmap finding [yards::findings::shipped $other] {
        expr {[string match "extracted buf_8, 3*" [dict get $finding subject]] ? [dict get $finding subject] : [continue]}}] 0]
    list $first $second
} -result {{extracted buf_8, 3 tables of one cause, worst A-X rise_transition} {extracted buf_8, 3 tables of one cause, worst A-X rise_transition}}

test findings-shipped-3 {a missing section, a finding without its cause and an unread line fail} -body {
    set noPins [variant shipped.txt "Findings on pin capacitance" "Pins"]
    set truncated [variant shipped.txt "\n      model set or characterisation conditions: plain and extracted agree within 2 %" ""]
    set garbled [variant shipped.txt "  plain inv_1 A-Y cell_rise:" "  plain-inv_1"]
    set median [variant shipped.txt "700           12.00" "700           twelve"]
    list [catch {yards::findings::shipped $noPins} one] $one [catch {yards::findings::shipped $truncated} two] $two \
        [catch {yards::findings::shipped $garbled} three] $three [catch {yards::findings::shipped $median} four] $four
} -match glob -result {1 {yards: * has no section 'Findings on pin capacitance, leakage and internal power, beyond 10 %'} 1 {yards: *: the section 'Findings on pin*' has a finding without its cause line} 1 {yards: *: cannot read the finding '  plain-inv_1*'} 1 {yards: *: cannot read the cell median line '  nor4b_1 *'}}

# Monte Carlo checks

test findings-mc-1 {second-method ratios just outside 0.9 to 1.11 are findings, just inside are not; a short run is not judged} -body {
    set records [yards::findings::read_records [file join $cases records]]
    subjects [yards::findings::montecarlo $records]
} -result {{draws check, sky130_fd_pr__nfet_01v8} {estimator against the plain deviation, cell_rise} {inv_1 A to Y (negative, combinational) cell_rise at slew 0.0531329 ns, load 0.0073499 pF} {inv_1 A to Y (negative, combinational) fall_transition at slew 0.0531329 ns, load 0.0073499 pF} {nand2_1: second method and estimator check not judged}}

test findings-mc-2 {estimator and draws: past half of the band is a finding, inside is not, in both directions} -body {
    set folder [record_folder sky130_fd_sc_hd__inv_1.json {"mean": 1.1070} {"mean": 0.8930}]
    set records [yards::findings::read_records $folder]
    set first [lsearch -all -inline -glob [subjects [yards::findings::montecarlo $records]] estimator*]
    set folder [record_folder sky130_fd_sc_hd__inv_1.json {"mean": 1.1060} {"mean": 1.1070}]
    set records [yards::findings::read_records $folder]
    set second [lsearch -all -inline -glob [subjects [yards::findings::montecarlo $records]] estimator*]
    set folder [record_folder sky130_fd_sc_hd__inv_1.json {"variance": 0.8950} {"variance": 0.8930}]
    set third [lsearch -all -inline -glob [subjects [yards::findings::montecarlo [yards::findings::read_records $folder]]] draws*]
    list $first $second $third
} -result {{{estimator against the plain deviation, cell_rise}} {{estimator against the plain deviation, cell_rise} {estimator against the plain deviation, cell_fall}} {{draws check, sky130_fd_pr__nfet_01v8} {draws check, sky130_fd_pr__pfet_01v8_hvt}}}

test findings-mc-3 {the largest departure from 1 comes first, whichever side it lies on} -body {
    set folder [record_folder sky130_fd_sc_hd__inv_1.json {"cell_rise": 0.8999} {"cell_rise": 0.85}]
    set one [lsearch -all -inline -glob [subjects [yards::findings::montecarlo [yards::findings::read_records $folder]]] inv_1*]
    set folder [record_folder sky130_fd_sc_hd__inv_1.json {"fall_transition": 1.1101} {"fall_transition": 1.20}]
    set two [lsearch -all -inline -glob [subjects [yards::findings::montecarlo [yards::findings::read_records $folder]]] inv_1*]
    list $one $two
} -result {{{inv_1 A to Y (negative, combinational) cell_rise at slew 0.0531329 ns, load 0.0073499 pF} {inv_1 A to Y (negative, combinational) fall_transition at slew 0.0531329 ns, load 0.0073499 pF}} {{inv_1 A to Y (negative, combinational) fall_transition at slew 0.0531329 ns, load 0.0073499 pF} {inv_1 A to Y (negative, combinational) cell_rise at slew 0.0531329 ns, load 0.0073499 pF}}}

test findings-mc-4 {a record without checks, without a step level, truncated, or a garbled ratio fails} -body {
    set noChecks [record_folder sky130_fd_sc_hd__inv_1.json {"checks"} {"unchecked"}]
    set noLevel [record_folder sky130_fd_sc_hd__nand2_1.json {"step_level": 3,} {}]
    set truncated [file join $tmp truncated]
    file mkdir $truncated
    yards::write_file [file join $truncated sky130_fd_sc_hd__inv_1.json] [string range [yards::read_file [file join $cases records sky130_fd_sc_hd__inv_1.json]] 0 400]
    set garbled [record_folder sky130_fd_sc_hd__inv_1.json {"cell_fall": 0.9001} {"cell_fall": "x"}]
    list [catch {yards::findings::read_records $noChecks} one] $one \
        [catch {yards::findings::read_records $noLevel} two] $two \
        [catch {yards::findings::read_records $truncated} three] [string match "*cannot be read*" $three] \
        [catch {yards::findings::montecarlo [yards::findings::read_records $garbled]} four] $four \
        [catch {yards::findings::read_records [file join $tmp nowhere]} five] [string match "*no characterisation records*" $five]
} -match glob -result {1 {yards: characterisation record * has no checks: *} 1 {yards: characterisation record *: a group has no step_level} 1 1 1 {yards: *cell_fall has the ratio 'x'} 1 1}

# step test and screening

test findings-step-1 {more than one halving and dropped side states are findings; one halving is not} -body {
    subjects [yards::findings::step [yards::findings::read_records [file join $cases records]]]
} -result {{nand2_1 B to Y (negative, combinational): step halved 3 times} {inv_1 A to Y (negative, combinational): step halved 2 times} {nand2_1 A to Y (negative, combinational): 1 side state dropped}}

test findings-step-2 {a step level out of range fails} -body {
    set folder [record_folder sky130_fd_sc_hd__nand2_1.json {"step_level": 3} {"step_level": 4}]
    yards::findings::step [yards::findings::read_records $folder]
} -returnCodes error -match glob -result {yards: *B to Y (negative, combinational) has the step level '4'}

# defect screen

test findings-defect-1 {smallest open per screen, screens more than one step apart, undecided verdicts} -body {
    set found [yards::findings::defect [file join $cases defect.txt]]
    lmap finding [yards::findings::worst_first $found] {list [dict get $finding subject] [dict get $finding figure]}
} -result {{{mux2i_2 Y A0-Y-negative.cell_rise: smallest open caught} {threshold 10 kOhm (0 overkills, 0 escapes), kNN 1 kOhm (0 overkills, 0 escapes)}} {{mux2i_2 Y A0-Y-negative.cell_fall: smallest open caught} {threshold 3 kOhm (0 overkills, 0 escapes), kNN 10 kOhm (0 overkills, 0 escapes)}} {{mux2i_2 Y A0-Y-negative.cell_rise: the screens differ by 2 resistance steps} {threshold 10 kOhm (0 overkills, 0 escapes), kNN 1 kOhm (0 overkills, 0 escapes)}} {{mux2i_2 Y A0-Y-negative.cell_rise 3 kOhm, threshold screen: undecided} {3 overkills and 2 escapes of 40 instances each way}} {{mux2i_2 Y A0-Y-negative.cell_fall 3 kOhm, kNN screen: undecided} {1 overkill and 2 escapes of 40 instances each way}}}

test findings-defect-2 {one step apart is no finding, in either order, and no open caught counts past the last} -body {
    set one [variant defect.txt "threshold 10 kOhm, kNN 1 kOhm" "threshold 3 kOhm, kNN 1 kOhm"]
    set two [variant defect.txt "threshold 3 kOhm, kNN 10 kOhm" "threshold 3 kOhm, kNN none"]
    list [lsearch -all -inline -glob [subjects [yards::findings::defect $one]] *differ*] \
        [lsearch -all -inline -glob [subjects [yards::findings::defect $two]] *differ*]
} -result {{} {{mux2i_2 Y A0-Y-negative.cell_fall: the screens differ by 3 resistance steps} {mux2i_2 Y A0-Y-negative.cell_rise: the screens differ by 2 resistance steps}}}

test findings-defect-3 {a truncated screen, an unread line and an open not in the table fail} -body {
    set truncated [file join $tmp defect_truncated.txt]
    set text [yards::read_file [file join $cases defect.txt]]
    yards::write_file $truncated [string range $text 0 [expr {[string last "  smallest open caught" $text] - 1}]]
    set garbled [variant defect.txt "  3 kOhm       0 + 0, caught" "  3 kOhm       0 - 0, caught"]
    set stranger [variant defect.txt "kNN 10 kOhm" "kNN 20 kOhm"]
    list [catch {yards::findings::defect $truncated} one] $one [catch {yards::findings::defect $garbled} two] $two \
        [catch {yards::findings::defect $stranger} three] $three
} -match glob -result {1 {yards: *: A0-Y-negative.cell_fall has no 'smallest open caught' line} 1 {yards: *: cannot read the line '  3 kOhm       0 - 0, caught*' of A0-Y-negative.cell_fall} 1 {yards: *: A0-Y-negative.cell_fall names 20 kOhm as the smallest open caught, which is not in its table}}

# extraction

proc extract_folder {name from to} {
    set folder [file join $::tmp extract[incr ::variants]]
    file mkdir $folder
    foreach path [glob -directory [file join $::cases extract] *.json] {
        file copy $path $folder
    }
    if {$name ne ""} {
        set path [file join $folder sky130_fd_sc_hd__$name.extract.json]
        yards::write_file $path [string map [list $from $to] [yards::read_file $path]]
    }
    return $folder
}

test findings-extraction-1 {support cells added and the style with the study's figures and commit} -body {
    set found [yards::findings::extraction [file join $cases extract] [file join $cases style.txt]]
    list [lmap finding $found {list [dict get $finding subject] [dict get $finding figure]}] [dict get [lindex $found 1] cause]
} -result {{{{support cells added: inv_1, nand2_1} {3 cells extracted: inv_1, nand2_1, o311a_1}} {{extraction style c, tolerance 10 %} {kit median error style c 8.00 %, style rc 13.52 %}}} {the style sets the parasitics that every table carries (the study was made at commit 0123abc)}}

test findings-extraction-2 {cells of another style are a finding; no cell added as support says so} -body {
    set mixed [extract_folder o311a_1 {"style": "c"} {"style": "rc"}]
    set one [lmap finding [yards::findings::extraction $mixed [file join $cases style.txt]] {dict get $finding subject}]
    set asked [extract_folder inv_1 {"role": "support"} {"role": "asked"}]
    set path [file join $asked sky130_fd_sc_hd__nand2_1.extract.json]
    yards::write_file $path [string map {{"role": "support"} {"role": "asked"}} [yards::read_file $path]]
    set two [lindex [yards::findings::extraction $asked [file join $cases style.txt]] 0]
    list $one [dict get $two subject] [dict get $two cause]
} -result {{{support cells added: inv_1, nand2_1} {the extracted netlists mix styles or tolerances} {extraction style c, tolerance 10 %}} {no support cells added} {the support cells were in the list already}}

test findings-extraction-3 {a style the study lacks, a study without its overall line, a garbled or missing record fail} -body {
    set plain [extract_folder inv_1 {"style": "c"} {"style": "plain"}]
    foreach name {nand2_1 o311a_1} {
        set path [file join $plain sky130_fd_sc_hd__$name.extract.json]
        yards::write_file $path [string map {{"style": "c"} {"style": "plain"}} [yards::read_file $path]]
    }
    set noOverall [variant style.txt "overall (sign-off)" "overall"]
    set garbled [extract_folder inv_1 {"tolerance": "10"} {"tolerance": }]
    set role [extract_folder inv_1 {"role": "support"} {"role": "spare"}]
    set empty [file join $tmp extract_empty]
    file mkdir $empty
    list [catch {yards::findings::extraction $plain [file join $cases style.txt]} one] $one \
        [catch {yards::findings::extraction [file join $cases extract] $noOverall} two] $two \
        [catch {yards::findings::extraction $garbled [file join $cases style.txt]} three] [string match "*cannot be read*" $three] \
        [catch {yards::findings::extraction $role [file join $cases style.txt]} four] $four \
        [catch {yards::findings::extraction $empty [file join $cases style.txt]} five] $five
} -match glob -result {1 {yards: * does not study style plain, which the extraction used} 1 {yards: * has no figure table with its overall line} 1 1 1 {yards: extraction record * has the role 'spare'} 1 {yards: no extraction records in *: run yards::extract first}}

# whole report

test findings-report-1 {the report counts findings per source and writes each with its five parts} -body {
    set path [file join $tmp findings.txt]
    yards::report_findings $path -pending [file join $cases pending.txt] -missing [file join $cases missing.txt] \
        -records [file join $cases records] -shipped [file join $cases shipped.txt] -defect [file join $cases defect.txt] \
        -extract [file join $cases extract] -style [file join $cases style.txt]
    set text [yards::read_file $path]
    list [regexp -all -inline -line {^  [A-Z][A-Za-z -]+ +\d+$} $text] [regexp -all {\n      measured: } $text] \
        [regexp -all {\n      made by: } $text] [string match "*Nothing was simulated*" $text]
} -output {*} -match glob -result {{{  Left-out groups and pending rows     5} {  Shipped comparison                   7} {  Monte Carlo checks                   5} {  Defect screen                        5} {  Step test and side-state screening   3} {  Extraction                           2}} 27 27 1}

test findings-report-2 {an input that cannot be read fails the report and writes nothing} -body {
    set path [file join $tmp none_written.txt]
    list [catch {yards::report_findings $path -pending [file join $cases pending.txt] -missing [file join $cases missing.txt] \
        -records [file join $cases records] -shipped [file join $tmp absent.txt] -defect [file join $cases defect.txt] \
        -extract [file join $cases extract] -style [file join $cases style.txt]} message] $message [file exists $path]
} -match glob -result {1 {yards: cannot read */absent.txt} 0}

file delete -force $tmp
cleanupTests
