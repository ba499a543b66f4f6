package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set cases [file join [file dirname [file normalize [info script]]] cases shipped]
set corner tt_025C_1v80
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-shipped-[pid]]
file mkdir $scratch

proc entries {name} {
    return [yards::shipped::read_reference [file join $::cases $name]]
}

proc round2 {values} {
    return [lmap value $values {format %.2f $value}]
}

# table, entries beyond, worst error, its index and the rule, in file order and reversed
proc found {name} {
    set result {}
    foreach list [list [entries $name] [lreverse [entries $name]]] {
        set rows {}
        foreach finding [yards::shipped::findings $list] {
            set worst [dict get $finding worst]
            lappend rows [list [yards::shipped::table_name [dict get $finding group]] [dict get $finding beyond] \
                [format %+.2f [dict get $worst error]] "[dict get $worst slew] [dict get $worst load]" [dict get $finding rule]]
        }
        lappend result [lsort $rows]
    }
    if {[lindex $result 0] ne [lindex $result 1]} {
        return "the order of the entries changes the findings: $result"
    }
    return [lindex $result 0]
}

# made-up project: a configuration with an include, its library, the sign-off's table and report
proc project {name {table histogram.csv} {label extracted} {config t}} {
    set root [file join $::scratch $name]
    if {$config eq "t"} {
        file delete -force $root
    }
    file mkdir [file join $root signoff] [file join $root build lib] [file join $root build signoff $config models]
    set limits "kind = \"models\"\nkit = \"sky130hd\"\n\n\[\[corner\]\]\nname = \"$::corner\"\nvdd = 1.8\n"
    set text "include = \"signoff/$config.limits.toml\"  # corners\n\n\[vars\]\nlibrary = \"build/lib/$config.lib\"\n\n"
    append text "\[\[corner\]\]\nname = \"$::corner\"\nlib = \[\n    \"\$library\",\n\]\n\n\[library\]\ncells = \[\"sky130_fd_sc_hd__inv_1\"\]\n"
    yards::write_file [file join $root signoff $config.limits.toml] $limits
    yards::write_file [file join $root signoff $config.toml] $text
    foreach library [list $config other] {
        yards::write_file [file join $root build lib $library.lib] "library ($library) {\n}\n"
    }
    file copy -force [file join $::cases $table] [file join $root build signoff $config models reference.$::corner.csv]
    write_report $root $config $label [list build/lib/$config.lib build/lib/other.lib]
    set now [clock seconds]
    foreach library [list $config other] {
        file mtime [file join $root build lib $library.lib] [expr {$now - 100}]
    }
    file mtime [file join $root build signoff $config models reference.$::corner.csv] [expr {$now - 50}]
    return $root
}

proc write_report {root config label libraries {figure 4.5}} {
    set inputs {}
    foreach library $libraries {
        lappend inputs $library [json::write string [sha2::sha256 -hex -filename [file join $root $library]]]
    }
    set figures {}
    if {$figure ne ""} {
        set figures [list kit_median_error_${::corner}_${label}_pct $figure]
    }
    set item [json::write object name [json::write string $::corner/$label] status [json::write string pass] \
        text [json::write string "$figure % (at most 10)"]]
    set report [json::write object name [json::write string $config] figures [json::write object {*}$figures] \
        checks [json::write object reference [json::write object status [json::write string pass] \
            items [json::write array $item] notes [json::write array]]] \
        inputs [json::write object {*}$inputs]]
    yards::write_file [file join $root build signoff $config report.json] $report
}

set units "    capacitive_load_unit (1, pf);\n    leakage_power_unit : \"1nW\";\n    voltage_unit : \"1V\";\n    nom_voltage : 1.8;\n"

# the library of a made-up project holds this text, written after the sign-off's report, which hashes it again
proc library {root text} {
    set library [file join $root build lib t.lib]
    yards::write_file $library $text
    file mtime $library [expr {[clock seconds] - 100}]
    write_report $root t extracted {build/lib/t.lib build/lib/other.lib}
}

proc compare {root args} {
    return [yards::compare_shipped -root $root -config signoff/t.toml -run 0 \
        -report [file join $root build qa shipped.txt] {*}$args]
}

test shipped-1 {histogram by class against a hand count, with the open outer bins} -body {
    # cell_rise +1 +2.5 -2.5 +40, cell_fall -4 -30 -1, enable +5 +6 -7, disable +3 (206/200) -5 (190/200),
    # rise_transition +12, fall_transition -12; a bin holds its lower edge
    set histogram [yards::shipped::histogram [entries histogram.csv]]
    lmap class [dict keys $histogram] {
        list $class [dict get $histogram $class count] [lsort -integer -stride 2 [dict get $histogram $class bins]]
    }
} -result {{cell_rise 4 {-1 1 0 1 1 1 10 1}} {cell_fall 3 {-11 1 -2 1 -1 1}} {rise_transition 1 {4 1}}\
    {fall_transition 1 {-5 1}} {three_state_enable 3 {-3 1 2 2}} {three_state_disable 2 {-2 1 1 1}}}

test shipped-2 {bin labels at both open ends and around zero} -body {
    lmap bin {-11 -1 0 9 10} {yards::shipped::bin_label $bin}
} -result {{below -25.0} {-2.5 to 0.0} {0.0 to 2.5} {22.5 to 25.0} {25.0 and above}}

test shipped-3 {medians by class: |error| and signed} -body {
    # cell_rise |e| 1 2.5 2.5 40 -> 2.5, signed -2.5 1 2.5 40 -> 1.75; cell_fall 1 4 30 -> 4, -30 -4 -1 -> -4
    # enable 5 6 7 -> 6, -7 5 6 -> 5; disable 3 5 -> 4, -5 3 -> -1
    set medians [yards::shipped::medians [entries histogram.csv] class]
    dict map {class row} $medians {round2 $row}
} -result {cell_rise {4.00 2.50 1.75} cell_fall {3.00 4.00 -4.00} rise_transition {1.00 12.00 12.00}\
    fall_transition {1.00 12.00 -12.00} three_state_enable {3.00 6.00 5.00} three_state_disable {2.00 4.00 -1.00}}

test shipped-4 {medians by cell} -body {
    # inv_1 |e| 1 1 2.5 2.5 4 30 40 -> 2.5, signed -30 -4 -2.5 -1 1 2.5 40 -> -1
    # ebufn_4 |e| 3 5 5 6 7 12 12 -> 6, signed -12 -7 -5 3 5 6 12 -> 3
    set medians [yards::shipped::medians [entries histogram.csv] cell]
    dict map {cell row} $medians {round2 $row}
} -result {ebufn_4 {7.00 6.00 3.00} inv_1 {7.00 2.50 -1.00}}

test shipped-5 {worst entry per class, in file order and reversed} -body {
    set result {}
    foreach list [list [entries histogram.csv] [lreverse [entries histogram.csv]]] {
        set histogram [yards::shipped::histogram $list]
        lappend result [lsort [lmap class [dict keys $histogram] {
            set worst [dict get $histogram $class worst]
            list $class [format %+.2f [dict get $worst error]] [dict get $worst arc] [dict get $worst slew] [dict get $worst load]
        }]]
    }
    set result
} -result [lrepeat 2 {{cell_fall -30.00 A-Y 0 1} {cell_rise +40.00 A-Y 1 0} {fall_transition -12.00 A-Z 0 0}\
    {rise_transition +12.00 A-Z 0 0} {three_state_disable -5.00 TE_B-Z 0 1} {three_state_enable -7.00 TE_B-Z 0 0}}]

test shipped-6 {a key met again with an index it already holds starts a second table} -body {
    lmap entry [entries two_tables.csv] {list [lindex [dict get $entry group] end] [dict get $entry table]}
} -result {{1 cell_fall} {1 cell_fall} {1 cell_rise} {2 cell_fall} {2 cell_fall}}

test shipped-7 {a garbled line fails by line} -body {
    entries garbled.csv
} -returnCodes error -match glob -result {*garbled.csv line 3 cannot be read*}

test shipped-8 {a missing reference table fails} -body {
    entries no_such_reference.csv
} -returnCodes error -match glob -result {yards: cannot read *no_such_reference.csv}

test shipped-9 {a missing column fails by name} -body {
    entries no_index.csv
} -returnCodes error -match glob -result {*no_index.csv has no column index}

test shipped-10 {a kit value of zero fails} -body {
    entries kit_zero.csv
} -returnCodes error -match glob -result {*kit_zero.csv line 3 has a kit value of 0*}

test shipped-11 {finding line: 9.99 and -9.99 stay in, 10.01 and -10.01 are findings} -body {
    # each finding stands alone among neighbours at 1 or -1, over 9 points away
    found limit.csv
} -result {{{inv_1 A-Y cell_fall} 1 +10.01 {0 1} single} {{inv_1 A-Y rise_transition} 1 -10.01 {1 0} single}}

test shipped-12 {error growing with load: output drive} -body {
    # rows 2 7 12, 2.5 7.5 12.5, 3 8 13: load growth median 10, slew growth 1; worst 13 at 2 2;
    # the cell's cell_fall is -1, so no single sign
    found load.csv
} -result {{{nand2_1 A-Y cell_rise} 3 +13.00 {2 2} load}}

test shipped-13 {load growth just short of and just past 5 points} -body {
    # rows rise 4.9 (6.0 to 10.9) and 5.1 (6.0 to 11.1) with load, 0.2 with slew
    list [found load_weak.csv] [found load_edge.csv]
} -result {{{{nand2_1 A-Y cell_rise} 3 +11.10 {2 2} none}} {{{nand2_1 A-Y cell_rise} 3 +11.30 {2 2} load}}}

test shipped-14 {negative error growing with slew: input threshold} -body {
    # rows -2 -2.5 -3, -7 -7.5 -8, -12 -12.5 -13: toward the worst (-13) slew growth 10, load growth 1
    found slew.csv
} -result {{{nor4b_1 D_N-Y rise_transition} 3 -13.00 {2 2} slew}}

test shipped-15 {error largest at the smallest slew and load: intrinsic} -body {
    # 14 at 0 0 is the only entry beyond; its neighbours 9.5 and 9.0 agree, but 14 is 4.75 from their median,
    # short of 5, so not a lone entry; 14 - 4 (far corner) = 10 >= 5
    found intrinsic.csv
} -result {{{inv_1 A-Y cell_rise} 1 +14.00 {0 0} intrinsic}}

test shipped-16 {a lone entry among agreeing neighbours: suspect kit entry} -body {
    # 15 at 1 1, neighbours 3.5 4.0 3.5 4.0 agree within 0.5, median 3.75, 11.25 away
    found single.csv
} -result {{{buf_8 A-X fall_transition} 1 +15.00 {1 1} single}}

test shipped-17 {neighbours agreeing within 2.4 and disagreeing by 2.6 points} -body {
    # neighbours 3.0 5.4 3.5 4.0 (spread 2.4) and 3.0 5.6 3.5 4.0 (spread 2.6);
    # without the lone entry rule: load growth 0 and slew growth 0.5, so no rule
    list [found single_agree.csv] [found single_spread.csv]
} -result {{{{buf_8 A-X fall_transition} 1 +15.00 {1 1} single}} {{{buf_8 A-X fall_transition} 1 +15.00 {1 1} none}}}

test shipped-18 {one sign over the cell within 4.9 points: extraction or models; 5.1 points is not} -body {
    # steady: every entry 10.5 to 15.4; wide: 10.5 to 15.6, then cell_rise load growth median 1.0, slew 0.2,
    # cell_fall load growth 1.0, slew 0.2, so no rule
    list [found steady.csv] [found steady_wide.csv]
} -result {{{{buf_8 A-X cell_fall} 9 +11.70 {2 2} steady} {{buf_8 A-X cell_rise} 9 +15.40 {2 2} steady}}\
    {{{buf_8 A-X cell_fall} 9 +11.70 {2 2} none} {{buf_8 A-X cell_rise} 9 +15.60 {2 2} none}}}

test shipped-19 {a table that fits no rule says so} -body {
    # beyond: 12 11 11.5 12.5, worst 12.5 at 2 1; load growth median of 1 0.5 -1 is 0.5, slew likewise
    found none.csv
} -result {{{mux2i_2 S-Y cell_fall} 4 +12.50 {2 1} none}}

test shipped-20 {the report: the sign-off's figure and library, medians, histograms, findings, and a picture} -body {
    set root [project report]
    compare $root
    set text [yards::read_file [file join $root build qa shipped.txt]]
    list [regexp {library judged\s+build/lib/t.lib} $text] [regexp {sign-off median\s+4.50 %} $text] \
        [regexp {\n\s+ebufn_4\s+7\s+6.00\s+\+3.00\n} $text] [regexp {below -25.0\s+1 #} $text] \
        [regexp {extracted inv_1 A-Y cell_rise: 1 of 4 entries beyond, worst \+40.00 %} $text] \
        [string match <svg* [yards::read_file [file join $root build qa shipped.svg]]]
} -result {1 1 1 1 1 1}

test shipped-root-1 {from another folder the default report lies under the project's build folder, with the project's commit} -setup {
    set saved $::yards::state(build)
    set ::yards::state(build) [file join build shipped-[pid]]
    set folder [file join $scratch elsewhere]
    file mkdir $folder
    set here [pwd]
} -body {
    set root [project root]
    cd $folder
    set report [yards::compare_shipped -root $root -config signoff/t.toml -run 0]
    set text [yards::read_file $report]
    list [expr {$report eq [file join [yards::home] build shipped-[pid] qa shipped.txt]}] \
        [regexp {at commit [0-9a-f]+} $text] [string match "*unknown (no git)*" $text] [glob -nocomplain -directory $folder *]
} -cleanup {
    cd $here
    file delete -force [file join [yards::home] build shipped-[pid]]
    set ::yards::state(build) $saved
} -output * -match glob -result {1 1 0 {}}

test shipped-21 {a plain library goes beside, labelled plain} -body {
    set root [project plain]
    project plain limit.csv plain t_plain
    compare $root -plain signoff/t_plain.toml
    set text [yards::read_file [file join $root build qa shipped.txt]]
    list [regexp {Plain library\n\s+library judged\s+build/lib/t_plain.lib} $text] \
        [regexp {kit_median_error_tt_025C_1v80_plain_pct} $text] [regexp {plain entries\s+plain \|error\|} $text] \
        [regexp {\n\s+inv_1\s+7\s+2.50\s+-1.00\s+16\s+1.00\s+\+0.00\n} $text] \
        [regexp {plain inv_1 A-Y cell_fall: 1 of 4 entries beyond} $text]
} -result {1 1 1 1 1}

test shipped-parts-1 {a merged library is judged while its parts are the ones merged, and a cell file written since is refused} -body {
    set root [project parts]
    set parts [file join $root build lib $::corner]
    yards::write_file [file join $parts header.lib] "library (t) \{\n$::units"
    yards::write_file [file join $parts cells a.lib] "    cell (a) \{\n    \}\n"
    set library [yards::merge::write $parts cells [file join $root build lib t.lib]]
    file mtime $library [expr {[clock seconds] - 100}]
    write_report $root t extracted {build/lib/t.lib build/lib/other.lib}
    compare $root
    set text [yards::read_file [file join $root build qa shipped.txt]]
    set result [regexp "library judged\\s+build/lib/t.lib\\n\\s+parts\\s+the merge of header.lib and 1 cell file in $::corner, unchanged\\n" $text]
    yards::write_file [file join $parts cells b.lib] "    cell (b) \{\n    \}\n"
    lappend result [catch {compare $root} message] $message
} -match glob -result {1 1 {yards: */build/lib/t.lib is not the merge of its parts: */build/lib/tt_025C_1v80/cells/b.lib is not in it. Run make lib}}

test shipped-parts-2 {a library without a list of parts is taken as it stands, and the report says so} -body {
    set root [project bare]
    compare $root
    regexp {library judged\s+build/lib/t.lib\n\s+parts\s+no list of parts, taken as it stands\n} [yards::read_file [file join $root build qa shipped.txt]]
} -result 1

test shipped-22 {a reference table older than its library is refused} -body {
    set root [project older]
    set library [file join $root build lib t.lib]
    file mtime $library [expr {[file mtime $library] + 200}]
    compare $root
} -returnCodes error -match regexp -result {reference table build/signoff/t/models/reference.tt_025C_1v80.csv \(\d{4}-\d\d-\d\d \d\d:\d\d:\d\d\) is older than the library it describes, build/lib/t.lib \(\d{4}-\d\d-\d\d \d\d:\d\d:\d\d\)}

test shipped-23 {a report without the figure fails by its key} -body {
    set root [project figure]
    write_report $root t extracted {build/lib/t.lib} ""
    compare $root
} -returnCodes error -match glob -result {*report.json has no figure kit_median_error_tt_025C_1v80_extracted_pct (figures: none)}

test shipped-24 {a plain figure is not taken for an extracted one} -body {
    set root [project label]
    write_report $root t plain {build/lib/t.lib}
    compare $root
} -returnCodes error -match glob -result {*no figure kit_median_error_tt_025C_1v80_extracted_pct (figures: kit_median_error_tt_025C_1v80_plain_pct)}

test shipped-25 {a sign-off command that does not exist fails} -body {
    set root [project command]
    compare $root -run 1 -signoff [file join $root no_such_signoff]
} -returnCodes error -match glob -result {yards: cannot run '*no_such_signoff run signoff/t.toml --only reference'*}

test shipped-26 {no signoff on PATH fails} -setup {
    set savedPath $env(PATH)
    set env(PATH) [file join $scratch empty]
    file mkdir $env(PATH)
} -body {
    compare [project path] -run 1
} -cleanup {
    set env(PATH) $savedPath
} -returnCodes error -match glob -result {yards: cannot run 'signoff run*}

test shipped-27 {the library comes from the configuration's vars, and -define moves it} -body {
    set root [project define]
    compare $root -define library=build/lib/other.lib
    regexp {library judged\s+build/lib/other.lib} [yards::read_file [file join $root build qa shipped.txt]]
} -result 1

test shipped-28 {a library the sign-off did not hash, or has changed since, is refused} -body {
    set result {}
    set root [project hash]
    write_report $root t extracted {build/lib/other.lib}
    lappend result [catch {compare $root} message] $message
    write_report $root t extracted {build/lib/t.lib}
    set library [file join $root build lib t.lib]
    set when [file mtime $library]
    yards::write_file $library "library (changed) {\n}\n"
    file mtime $library $when
    lappend result [catch {compare $root} message] $message
} -match glob -result {1 {*does not list build/lib/t.lib among its inputs*} 1 {*build/lib/t.lib has changed since the sign-off judged it*}}

test shipped-29 {a corner the configuration lacks, an unknown variable and a missing library fail} -body {
    set result {}
    set root [project corner]
    lappend result [catch {compare $root -corner ss_100C_1v60} message] $message
    set path [file join $root signoff t.toml]
    yards::write_file $path [string map {$library $missing} [yards::read_file $path]]
    lappend result [catch {compare $root} message] $message
    lappend result [catch {compare $root -define missing=build/lib/none.lib} message] $message
} -match glob -result {1 {*has no \[\[corner\]\] ss_100C_1v60 with a lib*} 1 {*uses $missing, which neither*} 1 {*the library build/lib/none.lib of corner tt_025C_1v80 does not exist*}}

test shipped-30 {a sign-off run: exit 1 still reads the report, exit 2 fails} -setup {
    set root [project run]
    set stub [file join $root stub.sh]
    file copy [file join $root build signoff t] [file join $root kept]
    yards::write_file $stub "#!/bin/sh\nrm -rf build/signoff/t\ncp -r kept build/signoff/t\necho 'SIGNOFF FAIL t'\nexit \$STUB_EXIT\n"
    file attributes $stub -permissions 0755
} -body {
    set result {}
    set env(STUB_EXIT) 1
    compare $root -run 1 -signoff $stub
    lappend result [regexp {sign-off verdict\s+SIGNOFF FAIL t} [yards::read_file [file join $root build qa shipped.txt]]]
    set env(STUB_EXIT) 2
    lappend result [catch {compare $root -run 1 -signoff $stub} message] $message
} -cleanup {
    unset env(STUB_EXIT)
} -match glob -result {1 1 {*stub.sh run signoff/t.toml --only reference' stopped with exit 2*}}

test shipped-32 {a missing reference table or an unreadable report fails by name} -body {
    set result {}
    set root [project missing]
    file delete [file join $root build signoff t models reference.$corner.csv]
    lappend result [catch {compare $root} message] $message
    yards::write_file [file join $root build signoff t report.json] "not json"
    lappend result [catch {compare $root} message] $message
} -match glob -result {1 {yards: cannot read build/signoff/t/models/reference.tt_025C_1v80.csv, the sign-off's reference table for signoff/t.toml} 1 {yards: */build/signoff/t/report.json cannot be read: *}}

test shipped-33 {pin capacitance, leakage and internal power of the judged library against the kit, in the report and picture} -body {
    # kit inv_1: A capacitance 0.002302 pF, leakage when A 0.0104575 nW; own 0.0023 pF, (2.3 - 2.302) / 2.302 = -0.09 %,
    # and 0.0027 nW,
    # (2.7 - 10.4575) / 10.4575 = -74.18 %, the only state beyond 10 % (own !A 0.0001958 against the kit's 0.0001958)
    set root [project kit]
    library $root [yards::read_file [file join $cases inv_1.lib]]
    compare $root
    set text [yards::read_file [file join $root build qa shipped.txt]]
    set svg [yards::read_file [file join $root build qa shipped.svg]]
    set heading "Findings on pin capacitance, leakage and internal power, beyond 10 %, each with the likely cause"
    set lines [split $text \n]
    set at [lsearch -exact $lines $heading]
    list [expr {$at > [lsearch -glob $lines "Findings: tables*"]}] [lindex $lines $at+1] [lindex $lines $at+2] \
        [regexp {\n  kit        buf_8 A to X, [^\n]*rise_power \+0.49\d \(half C V\^2\), fall_power -0.49\d \(minus half C V\^2\)\n} $text] \
        [regexp {Median error by cell, pin capacitance, percent\n[^\n]+\n  inv_1\s+1\s+0.09\s+-0.09\n} $text] \
        [regexp {extracted leakage, 3 entries} $svg]
} -result {1 {  extracted inv_1 leakage when A: own 2.7 pW, kit 10.46 pW, error -74.18 %}\
    {      this state alone, the devices that leak only in it: when A is the only state beyond 10 % (-74.18 %), with 1 other within} 1 1 1}

test shipped-34 {a garbled judged library fails by name} -body {
    set root [project garbled]
    library $root "library (t) \{\n$units    cell (sky130_fd_sc_hd__inv_1) \{\n"
    compare $root
} -returnCodes error -match glob -result {yards: */build/lib/t.lib cannot be read as Liberty: liberty: group not closed*}

test shipped-35 {the picture is the same bytes from the same inputs} -body {
    set root [project bytes]
    library $root [yards::read_file [file join $cases inv_1.lib]]
    compare $root
    set first [yards::read_file [file join $root build qa shipped.svg]]
    compare $root
    string equal $first [yards::read_file [file join $root build qa shipped.svg]]
} -result 1

test shipped-31 {every option is listed by -help} -body {
    yards::compare_shipped -help
} -match glob -output {usage: ::yards::compare_shipped*-config*-plain*-corner*-define*-report*-root*-run*-signoff*} -result {}

file delete -force $scratch
cleanupTests
