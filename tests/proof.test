package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set here [file dirname [file normalize [info script]]]
set committed [file join $here cases proof_sigma_d8d6dde.txt]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-proof-[pid]]
file delete -force $tmp
file mkdir $tmp

proc variant {name text} {
    set path [file join $::tmp $name.txt]
    yards::write_file $path $text
    return $path
}

proc row_of {text name} {
    return [lsearch -inline -regexp [split $text \n] "^$name "]
}

test proof-notes-1 {the factor over the standard errors, by hand} -body {
    # sqrt(1514.4 / 392) = sqrt(3.8633) = 1.9655; sqrt(98 / 50) = sqrt(1.96) = 1.4
    list [regexp -inline {about \S+ times larger} [yards::mc::proof_note cell_rise 392 1514.4]] \
        [regexp -inline {about \S+ times larger} [yards::mc::proof_note cell_fall 50 98.0]]
} -result {{{about 1.97 times larger}} {{about 1.40 times larger}}}

test proof-notes-2 {a factor below one says overstated, one near 1.00 says the p-value holds, a chi-square of zero says nothing} -body {
    # sqrt(32 / 50) = 0.8, so the errors are 1 / 0.8 = 1.25 times too large
    list [regexp -inline {about 0.80 times the size.*overstated by a factor of 1.25} [yards::mc::proof_note cell_rise 50 32.0]] \
        [string match "*about as large as the two standard errors predict, so the p-value can be read*" [yards::mc::proof_note cell_rise 50 50.2]] \
        [yards::mc::proof_note cell_rise 50 0.0]
} -result {{{about 0.80 times the size that the two standard errors predict. The standard errors that the runs report are overstated by a factor of 1.25}} 1 {cell_rise: the two runs agree in all 50 entries, so the chi-square says nothing of the standard errors.}}

test proof-notes-3 {the committed table read back, and the report rewritten with every line kept and the rule and notes added} -body {
    set table [yards::mc::read_proof_table $committed]
    set text [yards::read_file $committed]
    set added [yards::mc::add_proof_notes $committed "tclsh flows/proof_sigma.tcl -notes reports/proof_sigma.txt" abc1234]
    set lines [split $added \n]
    list [dict map {name figures} [dict get $table classes] {list [dict get $figures entries] [dict get $figures chi]}] \
        [string equal -length [string length $text] $text $added] \
        [lindex $lines [llength [split $text \n]]] \
        [lsearch -inline $lines {Pass rule:*}] [llength [lsearch -all $lines {*the p-value is not a test of sampling error*}]]
} -result {{cell_rise {392 1514.4} cell_fall {392 600.6} rise_transition {392 1307.3} fall_transition {392 696.3}} 1 {The pass rule and the notes below were added by tclsh flows/proof_sigma.tcl -notes reports/proof_sigma.txt at commit abc1234, from the table above. Nothing was simulated again.} {Pass rule: a class passes when its worst difference between the two runs (worst_ps) is at most 1.5 ps.} 4}

test proof-notes-4 {a garbled row, a table cut short, a missing table, lines after the table and a class twice fail} -body {
    set text [yards::read_file $committed]
    set row [row_of $text cell_fall]
    set cases [list \
        garbled [string map [list $row [string map {0.690 0.6x0} $row]] $text] \
        short [string map [list "$row\n" ""] $text] \
        cut [string range $text 0 end-40] \
        field [string map [list $row [string range $row 0 end-14]] $text] \
        none [string map {worst_ps worst} $text] \
        after "${text}\nPass rule: at most 1.5 ps.\n" \
        twice [string map [list [row_of $text fall_transition] [string map {fall_transition cell_fall} [row_of $text fall_transition]]] $text]]
    set results {}
    foreach {name body} $cases {
        lappend results $name [catch {yards::mc::read_proof_table [variant $name $body]} message] [regsub {^yards: \S+ ?} $message {}]
    }
    set results
} -result {garbled 1 {table row 'cell_fall           0.6x0      392 buf_8 A to X (positive)                     5  0.0023208      pass   600.6  5.53e-11   0.999/0.998' is garbled} short 1 {its table is cut short, without cell_fall} cut 1 {is cut short: its last line has no end} field 1 {table row 'cell_fall           0.690      392 buf_8 A to X (positive)                     5  0.0023208      pass   600.6  5.53e-11' is garbled} none 1 {has no class table} after 1 {has lines after its table} twice 1 {table row 'cell_fall     0.054      392 nand2_1 A to Y (negative)                 1.5    0.16664      pass   696.3         0   0.997/1.008' is no class, or a class twice}}

test proof-notes-5 {a worst difference just inside 1.5 ps must pass and one just past must miss} -body {
    set text [yards::read_file $committed]
    set row [row_of $text cell_rise]
    set results {}
    foreach {worst verdict} {1.499 pass 1.501 miss 1.501 pass 1.499 miss} {
        set changed [string map [list "1.113" $worst "pass" $verdict] $row]
        lappend results [catch {yards::mc::read_proof_table [variant $worst$verdict [string map [list $row $changed] $text]]} message]
    }
    lappend results [regsub {^yards: \S+ } $message {}]
} -result {0 0 1 1 {cell_rise gives miss at 1.499 ps, against the 1.5 ps rule}}

proc fake_record {rise} {
    set tables [dict create index_1 {0.01 1.5} index_2 {0.0005 0.18} samples 100 seed 11 \
        ocv_sigma_cell_rise $rise ocv_sigma_cell_fall {{0.001 0.002} {0.003 0.004}} \
        ocv_sigma_rise_transition {{0.001 0.002} {0.003 0.004}} ocv_sigma_fall_transition {{0.001 0.002} {0.003 0.004}}]
    set errors {{0.0001 0.0001} {0.0001 0.0001}}
    dict set tables errors [dict create cell_rise $errors cell_fall $errors rise_transition $errors fall_transition $errors]
    return [dict create groups [list [dict create related_pin A pin Y sense negative sigma $tables]]]
}

test proof-notes-6 {a new report states the rule and a note for each class under its table} -body {
    # cell_rise: one of four entries moved by 0.0002 against errors of 0.0001 each, a chi-square of 2,
    # so sqrt(2 / 4) = 0.71 and the errors are 1.41 times too large
    yards::load_kit
    set base [dict create sky130_fd_sc_hd__inv_1 [fake_record {{0.001 0.002} {0.003 0.004}}]]
    set moved [dict create sky130_fd_sc_hd__inv_1 [fake_record {{0.0012 0.002} {0.003 0.004}}]]
    set text [yards::mc::proof_report [yards::mc::compare_runs $base $moved] {inv_1} ci abc1234 2 10 "-points ci"]
    set lines [split $text \n]
    list [lsearch -inline $lines {Pass rule:*}] [lindex [regexp -inline {about 0.71 times the size.*?overstated by a factor of 1.41} [join $lines " "]] 0] \
        [llength [lsearch -all $lines {cell_fall: the two runs agree*}]]
} -result {{Pass rule: a class passes when its worst difference between the two runs (worst_ps) is at most 1.5 ps.} {about 0.71 times the size that the two standard errors predict. The standard errors that the runs report are overstated by a factor of 1.41} 1}

test proof-notes-7 {the flow's -notes mode rewrites a copy and exits non-zero on a garbled one} -body {
    set good [variant flow [yards::read_file $committed]]
    set text [yards::read_file $committed]
    set bad [variant flowbad [string range $text 0 end-40]]
    set flow [file join [yards::home] flows proof_sigma.tcl]
    set status [catch {exec [info nameofexecutable] $flow -notes $good} output]
    set written [yards::read_file $good]
    set badStatus [catch {exec [info nameofexecutable] $flow -notes $bad 2>@1} badOutput]
    regsub {\s*child process exited abnormally$} $badOutput "" badOutput
    list $status [string match "$text\nThe pass rule and the notes below were added by tclsh flows/proof_sigma.tcl -notes $good at commit *" $written] \
        $badStatus [regsub {\S+flowbad.txt} $badOutput PATH] [expr {[yards::read_file $bad] eq [string range $text 0 end-40]}]
} -result {0 1 1 {proof_sigma: FAIL: PATH is cut short: its last line has no end} 1}

cleanupTests
file delete -force $tmp
