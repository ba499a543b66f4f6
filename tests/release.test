package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-release-[pid]]
file delete -force $tmp
file mkdir $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit

set nand sky130_fd_sc_hd__nand2_1
set corner tt_025C_1v80
set library yards_sky130_fd_sc_hd__$corner
set key statement:release_library/$library/stale
set modelListing [yards::build_dir release models_$corner.txt]
yards::write_file [yards::build_dir extract $nand.c.spice] [yards::read_file [file join $cases nand2_1.c.spice]]

# a copy of the project's templates and code under tmp
proc clone {name} {
    set root [file join $::tmp $name]
    file delete -force $root
    file mkdir [file join $root lib]
    file copy [file join [yards::home] templates] [file join $root templates]
    file copy [file join [yards::home] lib yards] [file join $root lib yards]
    return $root
}

proc digest_of {root} {
    yards::release::digest [yards::release::listing [yards::release::inputs {nand2_1} $root]]
}

# a report written by the release step for nand2_1, with its digest
proc report {name {text ""}} {
    set path [file join $::tmp reports $name.txt]
    if {$text eq ""} {
        set lines [yards::release::listing [yards::release::inputs {nand2_1}]]
        set text [yards::release::report_text [dict create library liberty/release/$::library.lib \
            source build/lib/$::library.lib command "make qa: tclsh flows/qa.tcl" commit abc1234 \
            montecarlo "100 samples of seed 11 on the full kit index" seconds 60 jobs 2 decks 10 cached 4 \
            results [yards::release::first_results {nand2_1} 4 {}] listing $lines models $::modelListing \
            digest [yards::release::digest $lines]]]
        yards::write_file $::modelListing "[join [yards::release::model_lines $lines] \n]\n"
    }
    yards::write_file $path $text
    return $path
}

proc pending {name rows} {
    set path [file join $::tmp pending $name]
    yards::write_file $path "# rows\n[join $rows \n]\n"
    return $path
}

proc check {reportPath pendingPath {root ""}} {
    yards::release::check_digest -library liberty/release/$::library.lib -report $reportPath \
        -pending $pendingPath -cells {nand2_1} -root $root
}

# the committed CI sample cut down to nand2_1
proc small_library {} {
    set text [yards::read_file [file join [yards::home] liberty $::library.lib]]
    set header [string range $text 0 [string first "\n    cell (" $text]]
    set cell [yards::liberty::cut_group $text "cell (\"$::nand\")"]
    return "$header    $cell\n\}\n"
}

# the first group that starts with HEADER at or after FROM, as start and end offsets
proc locate {text header {from 0}} {
    set start [string first $header $text $from]
    set block [yards::liberty::cut_group [string range $text $start end] $header]
    return [list $start [expr {$start + [string length $block] - 1}]]
}

# the last entry of the first table NAME of the group related to RELATED, times FACTOR
proc scale_last {text related name factor} {
    set from [string first "related_pin : \"$related\";" $text]
    lassign [locate $text "$name (" $from] start end
    set values [string first "values(" $text $start]
    set block [string range $text $values $end]
    regexp {([-+0-9.eE]+)"\);} $block -> last
    set block [regsub {[-+0-9.eE]+("\);)} $block "[format %.7g [expr {$last * $factor}]]\\1"]
    return [string replace $text $values $end $block]
}

proc drop_table {text related name} {
    set from [string first "related_pin : \"$related\";" $text]
    lassign [locate $text "$name (" $from] start end
    return [string replace $text $start $end ""]
}

proc write_library {name text} {
    set path [file join $::tmp lib $name $::library.lib]
    yards::write_file $path $text
    return $path
}

test release-digest-1 {an edited template changes the digest, and the listing names the template} -body {
    set root [clone edited]
    set before [yards::release::listing [yards::release::inputs {nand2_1} $root]]
    set channel [open [file join $root templates nominal.sp] a]
    puts $channel "* one more comment line"
    close $channel
    set after [yards::release::listing [yards::release::inputs {nand2_1} $root]]
    list [expr {[yards::release::digest $before] ne [yards::release::digest $after]}] [yards::release::changes $before $after]
} -result {1 {{templates/nominal.sp changed}}}

test release-digest-2 {a clone elsewhere gives the same digest, because names are relative} -body {
    set first [clone first]
    set second [clone elsewhere/second]
    set listing [yards::release::listing [yards::release::inputs {nand2_1} $first]]
    set models {}
    foreach section {tt tt_mm} {
        lappend models {*}[yards::runner::model_files [yards::kit::record models] $section]
    }
    list [expr {[digest_of $first] eq [digest_of $second]}] [expr {[digest_of $first] eq [digest_of ""]}] \
        [expr {[llength [lsearch -all -glob $listing "model \$PDK_ROOT/sky130A/*"]] == [llength [lsort -unique $models]]}] \
        [llength [lsearch -all -glob $listing "*/tmp/*"]] [llength [lsearch -all -glob $listing "*/opt/pdk*"]]
} -result {1 1 1 0 0}

test release-digest-3 {every role is in the listing: templates, the seven code files, the netlist, the models} -body {
    set listing [yards::release::listing [yards::release::inputs {nand2_1}]]
    list [expr {[llength [lsearch -all $listing "template *"]] == [llength [glob -directory [file join [yards::home] templates] *]]}] \
        [lsearch -all -inline -glob $listing "code *"] [lsearch -all -inline -glob $listing "netlist *"]
} -match glob -result {1 {{code lib/yards/arcs.tcl *} {code lib/yards/characterize.tcl *} {code lib/yards/decks.tcl *} {code lib/yards/grid.tcl *} {code lib/yards/montecarlo.tcl *} {code lib/yards/pins.tcl *} {code lib/yards/sigma.tcl *}} {{netlist build/extract/sky130_fd_sc_hd__nand2_1.c.spice *}}}

test release-digest-4 {a netlist that was not extracted fails by name} -body {
    yards::release::listing [yards::release::inputs {nand2_1 inv_1}]
} -returnCodes error -match glob -result {*digest input build/extract/sky130_fd_sc_hd__inv_1.c.spice is missing*}

test release-check-1 {the report's own digest passes without a row} -body {
    check [report current] [pending none {}]
} -match glob -result {digest * as in the report}

test release-check-2 {an edited template fails without the stale row, naming the template and the row to write} -body {
    set root [clone changed]
    set channel [open [file join $root templates sample.sp] a]
    puts $channel "* one more comment line"
    close $channel
    check [report current] [pending none {}] $root
} -returnCodes error -match glob -result {*inputs of the release library have changed since its report (templates/sample.sp changed)*statement:release_library/yards_sky130_fd_sc_hd__tt_025C_1v80/stale  report * inputs * REASON*}

test release-check-3 {the same passes with the stale row naming both digests} -body {
    set root [file join $tmp changed]
    set recorded [dict get [yards::release::read_report [report current]] digest]
    set current [digest_of $root]
    check [report current] [pending stale [list "$key  report $recorded inputs $current templates/sample.sp changed"]] $root
} -match glob -result {stale and listed by statement:release_library/*/stale*}

test release-check-4 {a stale row with the digests swapped, or one of them wrong, fails} -body {
    set root [file join $tmp changed]
    set recorded [dict get [yards::release::read_report [report current]] digest]
    set current [digest_of $root]
    set other [string repeat 0 64]
    set results {}
    foreach pair [list [list $current $recorded] [list $other $current] [list $recorded $other]] {
        lassign $pair first second
        lappend results [catch {check [report current] [pending wrong [list "$key  report $first inputs $second edited"]] $root} message]
        lappend results [string match "*names report $first and inputs $second, but the report holds $recorded and the inputs give $current*" $message]
    }
    set results
} -result {1 1 1 1 1 1}

test release-check-5 {a stale row on a library whose digest agrees fails, so that the row is removed} -body {
    set recorded [dict get [yards::release::read_report [report current]] digest]
    check [report current] [pending late [list "$key  report $recorded inputs $recorded left over"]]
} -returnCodes error -match glob -result {*pending row * stands, but the inputs give the report's digest*remove the row}

test release-check-6 {a stale row without both digests in its form fails} -body {
    set root [file join $tmp changed]
    check [report current] [pending form [list "$key  templates/sample.sp changed"]] $root
} -returnCodes error -match glob -result {*must give both digests as 'report DIGEST inputs DIGEST'*}

test release-check-7 {two stale rows fail} -body {
    set root [file join $tmp changed]
    set recorded [dict get [yards::release::read_report [report current]] digest]
    set current [digest_of $root]
    set row "$key  report $recorded inputs $current edited"
    check [report current] [pending twice [list $row $row]] $root
} -returnCodes error -match glob -result {*2 pending rows statement:release_library/*/stale: one at most}

test release-report-1 {a report with no digest line fails} -body {
    set text [yards::read_file [report current]]
    check [report nodigest [regsub -line {^Digest:.*$} $text ""]] [pending none {}]
} -returnCodes error -match glob -result {*release report * has no digest line}

test release-report-2 {two digest lines, a digest that is not 64 hex digits, and no report at all fail} -body {
    set text [yards::read_file [report current]]
    set digest [dict get [yards::release::read_report [report current]] digest]
    list [catch {check [report twice "${text}Digest: $digest\n"] [pending none {}]} one] $one \
        [catch {check [report short [string map [list $digest [string range $digest 1 end]] $text]] [pending none {}]} two] $two \
        [catch {check [file join $tmp reports none.txt] [pending none {}]} three] $three
} -match glob -result {1 {*has 2 digest lines} 1 {*is not 64 hexadecimal digits} 1 {*release report * not found}}

test release-report-3 {the release step copies the library, writes the model listing and a report whose digest the check accepts} -body {
    set small [write_library cut [small_library]]
    set missing [file join $tmp lib cut missing.txt]
    yards::write_file $missing "sky130_fd_sc_hd__nand2_1 B Y negative combinational\ttt_025C_1v80\tnone\tno tables: B to Y (negative): measure d1 failed\n"
    set ::yards::runner::tally [dict create decks 12 cached 5]
    set text [yards::release::cut -library $small -to [file join $tmp liberty release] \
        -report [file join $tmp reports cut.txt] -missing $missing -pending [pending none {}] \
        -command "make qa: tclsh flows/qa.tcl -jobs 2" -commit abc1234 -started [expr {[clock seconds] - 5}] -jobs 2 \
        -montecarlo "50 samples" -cells {nand2_1}]
    list [file exists [file join $tmp liberty release $library.lib]] \
        [regexp -line {^Run time: \d+ s with 2 workers, 5 of 12 decks from the cache$} $text] \
        [regexp -line {^    sky130_fd_sc_hd__nand2_1 B Y negative combinational: no tables: .* \(row none\)$} $text] \
        [regexp -line {^  cells                1: nand2_1$} $text] \
        [regexp -line {^  timing groups        2 written, 1 left out, with the reasons in write_lvf's missing.txt:$} $text] \
        [regexp -line "^model files \\d+, SHA-256 of their listing [lindex [exec sha256sum $modelListing] 0], listed in $modelListing\$" $text] \
        [check [file join $tmp reports cut.txt] [pending none {}]]
} -match glob -result {1 1 1 1 1 1 {digest * as in the report}}

test release-report-4 {the release step refuses a merged library whose parts changed, and its copy of a current one stands alone} -body {
    set text [small_library]
    set at [string first "\n    cell (" $text]
    set parts [file join $tmp lib merged $corner]
    yards::write_file [file join $parts header.lib] [string range $text 0 $at]
    yards::write_file [file join $parts cells $nand.lib] [string range $text [expr {$at + 1}] end-2]
    set merged [yards::merge::write $parts cells [file join $tmp lib merged $library.lib]]
    set missing [file join $tmp lib merged missing.txt]
    yards::write_file $missing ""
    set ::yards::runner::tally [dict create decks 12 cached 5]
    set options [list -library $merged -to [file join $tmp merged liberty release] -report [file join $tmp reports merged.txt] \
        -missing $missing -pending [pending none {}] -command "make qa: tclsh flows/qa.tcl" -commit abc1234 \
        -started [clock seconds] -jobs 2 -montecarlo "50 samples" -cells {nand2_1}]
    yards::release::cut {*}$options
    set copy [file join $tmp merged liberty release $library.lib]
    set result [list [expr {[yards::read_file $copy] eq [yards::read_file $merged]}] [yards::merge::check $copy] \
        [check [file join $tmp reports merged.txt] [pending none {}]]]
    yards::write_file [file join $parts cells $nand.lib] "[string range $text [expr {$at + 1}] end-2] "
    lappend result [catch {yards::release::cut {*}$options} message] $message
} -match glob -result [list 1 "its parts folder $corner is not beside it, taken as it stands" {digest * as in the report} \
    1 "yards: */lib/merged/$library.lib is not the merge of its parts: */lib/merged/$corner/cells/$nand.lib differs from the one merged. Run make lib"] \
    -output {*}

test release-sigma-verdict-1 {committed sigma over the root sum of squares just inside and just past both bounds} -body {
    lmap committed {1.2499 1.2501 0.8001 0.7999} {lindex [yards::release::sigma_verdict $committed 1.0] 1}
} -result {{} {ratio 1.250 above 1.25} {} {ratio 0.800 below 0.8}}

test release-sigma-verdict-2 {no spread in the root sum of squares fails} -body {
    yards::release::sigma_verdict 0.002 0.0
} -returnCodes error -match glob -result {*is not a positive number}

test release-sigma-entries-1 {one entry per arc class at the check point of a two-by-two table, the last corner} -body {
    set entries [yards::release::sigma_entries [write_library entries [small_library]]]
    set first [lindex $entries 0]
    list [llength $entries] [dict get $first arc] [dict get $first slew] [dict get $first load] [dict get $first sigma cell_fall]
} -result {2 {nand2_1 A to Y (negative_unate, combinational)} 1.5 0.166636 0.05679641}

# group A's four sigma tables replaced by five-by-five tables, the first of them on INDEX
proc five_by_five {text {index "0.001, 0.002, 0.004, 0.008, 0.016"}} {
    foreach name {ocv_sigma_cell_rise ocv_sigma_cell_fall ocv_sigma_rise_transition ocv_sigma_fall_transition} {
        set from [string first "related_pin : \"A\";" $text]
        lassign [locate $text "$name (" $from] start end
        set table [string map [list NAME $name INDEX $index] {NAME (yards_delay_5x5) {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.02, 0.05, 0.1, 0.2");
                    index_2("INDEX");
                    values("1, 2, 3, 4, 5", "6, 7, 8, 9, 10", "11, 12, 13, 14, 15", "16, 17, 18, 19, 20", "21, 22, 23, 24, 25");
                }}]
        set text [string replace $text $start $end $table]
        set index "0.001, 0.002, 0.004, 0.008, 0.016"
    }
    return $text
}

test release-sigma-entries-2 {the check point of a larger index is montecarlo's: third slew, fourth load} -body {
    set first [lindex [yards::release::sigma_entries [write_library full [five_by_five [small_library]]]] 0]
    list [dict get $first slew] [dict get $first load] [dict get $first sigma]
} -result {0.05 0.008 {cell_rise 14 cell_fall 14 rise_transition 14 fall_transition 14}}

test release-sigma-entries-5 {sigma tables of one group on different indexes fail} -body {
    yards::release::sigma_entries [write_library uneven [five_by_five [small_library] "0.001, 0.002, 0.004, 0.009, 0.016"]]
} -returnCodes error -result {yards: nand2_1 A to Y (negative_unate, combinational): the sigma tables of one group lie on different indexes}

test release-sigma-entries-3 {a missing sigma table fails by name} -body {
    yards::release::sigma_entries [write_library dropped [drop_table [small_library] B ocv_sigma_rise_transition]]
} -returnCodes error -result {yards: nand2_1 B to Y (negative_unate, combinational) has no ocv_sigma_rise_transition table}

test release-sigma-entries-4 {a garbled library, a garbled entry and a library without timing fail} -body {
    set text [small_library]
    set garbled [write_library garbled [string range $text 0 [expr {[string length $text] / 2}]]]
    set word [write_library word [string map {0.05679641 0.0567x641} $text]]
    set bare [write_library bare "library (x) \{\n\}\n"]
    list [catch {yards::release::sigma_entries $garbled} one] $one \
        [catch {yards::release::sigma_entries $word} two] $two \
        [catch {yards::release::sigma_entries $bare} three] $three
} -match glob -result {1 {*cannot be read as a library*} 1 {*ocv_sigma_cell_fall*'0.0567x641' is not a number*} 1 {*holds no timing group}}

# ngspice: nand2_1 at the check point, four devices each way
test release-sigma-run-1 {the committed sigma of nand2_1 passes the second method, and an entry made twice too large fails at its class only} -body {
    set text [small_library]
    set good [yards::release::sigma_check [write_library good $text] -jobs 2]
    set bad [yards::release::sigma_check [write_library doubled [scale_last $text A ocv_sigma_cell_fall 2.0]] -jobs 2]
    set goodMisses [lmap row [dict get $good rows] {expr {[dict get $row verdict] eq "" ? [continue] : [dict get $row arc]}}]
    set badMisses [lmap row [dict get $bad rows] {expr {[dict get $row verdict] eq "" ? [continue] : "[dict get $row arc] [dict get $row table] [dict get $row verdict]"}}]
    list [llength [dict get $good rows]] [dict get $good failures] $goodMisses $badMisses
} -match glob -result {8 {} {} {{nand2_1 A to Y (negative_unate, combinational) cell_fall ratio * above 1.25}}}

test release-sigma-run-2 {a netlist that was not extracted fails} -body {
    yards::release::sigma_check [write_library good [small_library]] -netlists [file join $tmp nowhere]
} -returnCodes error -match glob -result {*no c netlist for nand2_1 at *nowhere*}

# a release report of buf_8, inv_1 and nand2_1 under ROOT, with its library, the hand-made
# records and a report.json that judged that library
proc results_case {name {signoffMap {}}} {
    set root [file join $::tmp results $name]
    file delete -force $root
    set library liberty/release/$::library.lib
    yards::write_file [file join $root $library] [small_library]
    set lines [yards::release::listing [yards::release::inputs {nand2_1}]]
    set report [file join $root reports release_$::corner.txt]
    yards::write_file $report [yards::release::report_text [dict create library $library \
        source build/lib/$::library.lib command "make qa: tclsh flows/qa.tcl" commit abc1234 \
        montecarlo "100 samples of seed 11 on the full kit index" seconds 60 jobs 2 decks 10 cached 4 \
        results [yards::release::first_results {buf_8 inv_1 nand2_1} 5 {}] listing $lines models $::modelListing \
        digest [yards::release::digest $lines]]]
    set records [file join $root char $::corner]
    file mkdir $records
    foreach path [glob -directory [file join $::cases release_results] sky130_fd_sc_hd__*.json] {
        file copy $path $records
    }
    set hash [sha2::sha256 -hex -filename [file join $root $library]]
    set json [string map [list LIBRARY_SHA256 $hash {*}$signoffMap] [yards::read_file [file join $::cases release_results report.json]]]
    yards::write_file [file join $root signoff report.json] $json
    return [dict create root $root report $report records $records signoff [file join $root signoff report.json]]
}

proc fill {case} {
    dict with case {}
    yards::release::fill_results -report $report -signoff $signoff -records $records -root $root
}

proc results_of {report} {
    set lines [split [yards::read_file $report] \n]
    set start [lsearch -exact $lines Results]
    return [lrange $lines $start [expr {[lsearch -exact -start $start $lines ""] - 1}]]
}

test release-results-1 {the Results section from hand-made records and report.json, the rest of the report unchanged} -body {
    set case [results_case filled]
    set report [dict get $case report]
    set before [yards::read_file $report]
    set checked [check $report [pending none {}]]
    set read [yards::release::read_report $report]
    fill $case
    set after [yards::read_file $report]
    set outside [expr {[string range $before 0 [string first "\nResults\n" $before]] eq [string range $after 0 [string first "\nResults\n" $after]]
        && [string range $before [string first "\n\nCommand: " $before] end] eq [string range $after [string first "\n\nCommand: " $after] end]}]
    list $outside [expr {[check $report [pending none {}]] eq $checked}] [expr {[yards::release::read_report $report] eq $read}] \
        {*}[results_of $report]
} -result [list 1 1 1 Results \
    {  cells                3: buf_8, inv_1, nand2_1} \
    {  timing groups        5 written, none left out} \
    {  sign-off verdict     SIGNOFF PASS release_tt_025C_1v80: 4 passed; not applicable: lock, spec, rebuilt, goals, faults} \
    "  kit median           7.99 % against the shipped tables, the sign-off's kit_median_error_tt_025C_1v80_extracted_pct in $tmp/results/filled/signoff/report.json" \
    "  second method        committed sigma over the root sum of squares at each group's check point, from $tmp/results/filled/char/tt_025C_1v80, 0.8 to 1.25 allowed" \
    {    class               entries   median    least greatest  outside} \
    {    cell_rise                 3    1.050    0.900    1.200        0} \
    {    cell_fall                 3    1.000    0.850    1.100        0} \
    {    rise_transition           3    1.000    0.900    1.300        1} \
    {    fall_transition           3    0.950    0.750    1.100        1} \
    {    inv_1              not judged, 20 samples}]

test release-results-2 {least, greatest and median do not hang on the order of the ratios} -body {
    set case [results_case swapped]
    set path [file join [dict get $case records] $nand.json]
    set text [yards::read_file $path]
    set first {"ratio": {"cell_rise": 0.9, "cell_fall": 1.1, "rise_transition": 1.3, "fall_transition": 0.95}}
    set second {"ratio": {"cell_rise": 1.2, "cell_fall": 0.85, "rise_transition": 1.0, "fall_transition": 0.75}}
    yards::write_file $path [string map [list $first $second $second $first] $text]
    set swapped [lrange [fill $case] 5 end]
    set case [results_case unswapped]
    list [expr {$swapped eq [lrange [fill $case] 5 end]}] [expr {[yards::read_file $path] ne $text}]
} -result {1 1}

test release-results-3 {a filled report filled again gives the same text} -body {
    set case [results_case twice]
    fill $case
    set once [yards::read_file [dict get $case report]]
    fill $case
    expr {[yards::read_file [dict get $case report]] eq $once}
} -result 1

test release-results-4 {the verdict line in signoff's form for a failed check, an open one and a partial run} -body {
    set status "\"status\": "
    set failed [results_case failed [list {"PASS"} {"FAIL"} "\"reference\": \{${status}\"pass\"" "\"reference\": \{${status}\"fail\""]]
    set open [results_case open [list {"PASS"} {"OPEN"} "\"arcs\": \{${status}\"pass\"" "\"arcs\": \{${status}\"open\""]]
    set partial [results_case partial [list {"PASS"} {"PARTIAL"} {"not_run": []} {"not_run": ["lock", "logic"]}]]
    lmap case [list $failed $open $partial] {string trim [string range [lindex [fill $case] 2] 21 end]}
} -result {{SIGNOFF FAIL release_tt_025C_1v80 (not signed off): 3 passed; failed: reference; not applicable: lock, spec, rebuilt, goals, faults} {SIGNOFF OPEN release_tt_025C_1v80 (not signed off): 3 passed; open: arcs; not applicable: lock, spec, rebuilt, goals, faults} {SIGNOFF PARTIAL release_tt_025C_1v80 (not signed off): 4 passed; not applicable: lock, spec, rebuilt, goals, faults; not run: lock, logic}}

test release-results-5 {a missing report.json, a missing figure, a garbled one and a library changed since the sign-off fail} -body {
    set results {}
    set case [results_case nosignoff]
    file delete [dict get $case signoff]
    lappend results [catch {fill $case} message] $message
    set case [results_case nofigure {kit_median_error_tt_025C_1v80_extracted_pct kit_median_error_tt_025C_1v80_plain_pct}]
    lappend results [catch {fill $case} message] $message
    set case [results_case garbled]
    set text [yards::read_file [dict get $case signoff]]
    yards::write_file [dict get $case signoff] [string range $text 0 [expr {[string length $text] / 2}]]
    lappend results [catch {fill $case} message] [string match "*report.json cannot be read*" $message]
    set case [results_case word [list 7.987760002034975 {"seven"}]]
    lappend results [catch {fill $case} message] $message
    set case [results_case changed]
    set channel [open [file join [dict get $case root] liberty release $library.lib] a]
    puts $channel "/* edited */"
    close $channel
    lappend results [catch {fill $case} message] $message
    set results
} -match glob -result {1 {yards: sign-off report */nosignoff/signoff/report.json not found: run make release-signoff first} 1 {yards: */nofigure/signoff/report.json has no figure kit_median_error_tt_025C_1v80_extracted_pct (figures: kit_median_error_tt_025C_1v80_plain_pct)} 1 1 1 {yards: */word/signoff/report.json gives kit_median_error_tt_025C_1v80_extracted_pct as 'seven', not a number} 1 {yards: liberty/release/*.lib has changed since the sign-off judged it (*/changed/signoff/report.json)}}

test release-results-6 {a missing record, a garbled one, one whose summary counts other entries and a ratio that is no number fail} -body {
    set results {}
    set case [results_case norecord]
    file delete [file join [dict get $case records] sky130_fd_sc_hd__buf_8.json]
    lappend results [catch {fill $case} message] $message
    set case [results_case cut]
    set path [file join [dict get $case records] $nand.json]
    set text [yards::read_file $path]
    yards::write_file $path [string range $text 0 200]
    lappend results [catch {fill $case} message] [string match "*characterisation record * cannot be read*" $message]
    set case [results_case counts]
    set path [file join [dict get $case records] $nand.json]
    yards::write_file $path [string map {{"median": 0.975, "entries": 2} {"median": 0.975, "entries": 3}} $text]
    lappend results [catch {fill $case} message] $message
    set case [results_case ratio]
    set path [file join [dict get $case records] $nand.json]
    yards::write_file $path [string map {{"cell_rise": 0.9,} {"cell_rise": "x",}} $text]
    lappend results [catch {fill $case} message] $message
    set case [results_case nosummary]
    set path [file join [dict get $case records] $nand.json]
    yards::write_file $path [string map {"second_method" "other"} $text]
    lappend results [catch {fill $case} message] $message
    set results
} -match glob -result {1 {yards: no characterisation record of buf_8 at */norecord/char/tt_025C_1v80/sky130_fd_sc_hd__buf_8.json} 1 1 1 {yards: */counts/*/sky130_fd_sc_hd__nand2_1.json: checks.second_method counts 3 cell_fall entries, its groups hold 2} 1 {yards: */ratio/*/sky130_fd_sc_hd__nand2_1.json: A to Y (negative_unate, combinational) gives the cell_rise ratio 'x'} 1 {yards: */nosummary/*/sky130_fd_sc_hd__nand2_1.json has no checks.second_method.judged}}

test release-results-7 {a report without its Results section, its cells line or its digest fails} -body {
    set results {}
    foreach {name from to} [list noresults "\nResults\n" "\nOutcome\n" nocells "  cells   " "  cellz   " nodigest "\nDigest: " "\nDigest of: "] {
        set case [results_case $name]
        set report [dict get $case report]
        yards::write_file $report [string map [list $from $to] [yards::read_file $report]]
        lappend results [catch {fill $case} message] $message
    }
    set results
} -match glob -result {1 {yards: release report */noresults/reports/*.txt has no Results section} 1 {yards: release report */nocells/reports/*.txt has no 'cells' line in its Results section} 1 {yards: release report */nodigest/reports/*.txt has no Digest line after its Results section}}

test release-results-8 {the flow exits non-zero on a missing report.json and names it} -body {
    set case [results_case flow]
    file delete [dict get $case signoff]
    set status [catch {exec [info nameofexecutable] [file join [yards::home] flows release_results.tcl] \
        -report [dict get $case report] -signoff [dict get $case signoff] -records [dict get $case records] 2>@1} output]
    regsub {\s*child process exited abnormally$} $output "" output
    list $status [lindex [split [string trim $output] \n] end]
} -match glob -result {1 {release results: FAIL: sign-off report */flow/signoff/report.json not found: run make release-signoff first}}

test release-results-9 {ratios just inside and just past 0.8 and 1.25 are counted outside only past them} -body {
    set case [results_case bounds]
    set path [file join [dict get $case records] $nand.json]
    set text [yards::read_file $path]
    yards::write_file $path [string map {{"cell_rise": 0.9, "cell_fall": 1.1,} {"cell_rise": 1.2501, "cell_fall": 0.8001,}
        {"cell_rise": 1.2, "cell_fall": 0.85,} {"cell_rise": 1.2499, "cell_fall": 0.7999,}} $text]
    lrange [fill $case] 6 7
} -result {{    cell_rise                 3    1.250    1.050    1.250        1} {    cell_fall                 3    0.800    0.800    1.000        1}}

test release-results-10 {the left-out groups under the timing groups line stay as the release step wrote them} -body {
    set case [results_case leftout]
    set report [dict get $case report]
    set text [yards::read_file $report]
    set line [lsearch -inline [split $text \n] {  timing groups*}]
    set written "  timing groups        4 written, 1 left out, with the reasons in write_lvf's missing.txt:\n    $nand B Y negative combinational: no tables: measure d1 failed (row none)"
    yards::write_file $report [string map [list $line $written] $text]
    fill $case
    lrange [results_of $report] 2 4
} -result [list "  timing groups        4 written, 1 left out, with the reasons in write_lvf's missing.txt:" \
    "    $nand B Y negative combinational: no tables: measure d1 failed (row none)" \
    {  sign-off verdict     SIGNOFF PASS release_tt_025C_1v80: 4 passed; not applicable: lock, spec, rebuilt, goals, faults}]

# a report made from a listing whose model file NAME had other contents
proc altered_report {name lines model} {
    set altered [lmap line $lines {expr {[lindex $line 1] eq $model ? "[lrange $line 0 1] [string repeat 0 64]" : $line}}]
    set text [yards::release::report_text [dict create library liberty/release/$::library.lib \
        source build/lib/$::library.lib command "make qa: tclsh flows/qa.tcl" commit abc1234 \
        montecarlo "100 samples" seconds 60 jobs 2 decks 10 cached 4 \
        results [yards::release::first_results {nand2_1} 4 {}] listing $altered models $::modelListing \
        digest [yards::release::digest $altered]]]
    yards::write_file $::modelListing "[join [yards::release::model_lines $altered] \n]\n"
    return [report $name $text]
}

test release-models-1 {the report gives the model files on one line, whose digest is that of the listing it names} -body {
    set path [report models]
    set lines [yards::release::listing [yards::release::inputs {nand2_1}]]
    set models [yards::release::model_lines $lines]
    set text [yards::read_file $path]
    set line [lsearch -inline -regexp [split $text \n] {^model files }]
    lassign [exec sha256sum $modelListing] fileDigest
    list [llength [lsearch -all -regexp [split $text \n] {^model }]] \
        [expr {$line eq [yards::release::models_line [llength $models] $fileDigest $modelListing]}] \
        [expr {[llength $models] > 100}] [llength [lsearch -all -regexp [split $text \n] {^code }]]
} -result {1 1 1 7}

test release-models-2 {a changed model file changes the digest, and the changes name the model files and the file} -body {
    set lines [yards::release::listing [yards::release::inputs {nand2_1}]]
    set model [lindex [lindex [yards::release::model_lines $lines] 5] 1]
    set path [altered_report altered $lines $model]
    list [expr {[dict get [yards::release::read_report $path] digest] ne [yards::release::digest $lines]}] \
        [catch {check $path [pending none {}]} message] \
        [string match "*have changed since its report (model files changed ([llength [yards::release::model_lines $lines]] now, [llength [yards::release::model_lines $lines]] in the report), $model changed): digest*" $message]
} -result {1 1 1}

test release-models-3 {without the listing that the report hashed, the changes still say that the model files changed} -body {
    set lines [yards::release::listing [yards::release::inputs {nand2_1}]]
    set model [lindex [lindex [yards::release::model_lines $lines] 5] 1]
    set path [altered_report gone $lines $model]
    file delete $modelListing
    catch {check $path [pending none {}]} message
    regexp -inline {\(model files changed \([^)]*\)\)} $message
} -match glob -result {{(model files changed (* now, * in the report))}}

test release-models-4 {a report with a line for each model file, the form before, gives the same digest and verdict} -body {
    set lines [yards::release::listing [yards::release::inputs {nand2_1}]]
    set path [report folded]
    set text [yards::read_file $path]
    set line [lsearch -inline -regexp [split $text \n] {^model files }]
    set old [report unfolded [string map [list $line [join [yards::release::model_lines $lines] \n]] $text]]
    list [expr {[dict get [yards::release::read_report $old] digest] eq [dict get [yards::release::read_report $path] digest]}] \
        [expr {[check $old [pending none {}]] eq [check $path [pending none {}]]}] \
        [dict exists [yards::release::read_report $old] models] [dict exists [yards::release::read_report $path] models]
} -result {1 1 0 1}

test release-models-5 {two model file lines, or both forms in one report, fail} -body {
    set lines [yards::release::listing [yards::release::inputs {nand2_1}]]
    set text [yards::read_file [report models]]
    set line [lsearch -inline -regexp [split $text \n] {^model files }]
    list [catch {yards::release::read_report [report twomodels [string map [list $line "$line\n$line"] $text]]} one] $one \
        [catch {yards::release::read_report [report bothforms [string map [list $line "$line\n[lindex [yards::release::model_lines $lines] 0]"] $text]]} two] $two
} -match glob -result {1 {*has 2 model file lines} 1 {*lists its model files both one a line and on one line}}

cleanupTests
file delete -force $tmp
