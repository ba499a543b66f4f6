package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set flow [file join $here .. flows left_out.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-lvf-[pid]]
file delete -force $tmp
file mkdir $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit

set corner tt_025C_1v80
set inv sky130_fd_sc_hd__inv_1
set nand sky130_fd_sc_hd__nand2_1
set mux sky130_fd_sc_hd__mux2i_2
set empty [file join $cases pending_empty.txt]

proc record_text {cell} {
    set folder [expr {$cell eq $::mux ? "nonunate" : "records"}]
    yards::read_file [file join $::cases $folder $::corner $cell.json]
}

# records folder NAME under tmp, with the given record texts by cell
proc records {name texts {recordCorner tt_025C_1v80}} {
    set folder [file join $::tmp records $name]
    file delete -force $folder
    foreach {cell text} $texts {
        yards::write_file [file join $folder $recordCorner $cell.json] $text
    }
    return $folder
}

# a record text with one group's tables marked missing
proc mark_missing {text related sense reason} {
    set start [string first "\"related_pin\":\"$related\",\"pin\":\"Y\",\"sense\":\"$sense\"" $text]
    set at [string first {"missing":""} $text $start]
    if {$start < 0 || $at < 0} {
        error "no $related $sense group in the record"
    }
    string replace $text $at [expr {$at + 11}] "\"missing\":\"$reason\""
}

proc write {args} {
    yards::write_lvf -pending $::empty -simulated "" {*}$args
}

proc file_texts {folder} {
    set result {}
    foreach path [lsort [glob -nocomplain -types f -directory $folder *]] {
        lappend result [file tail $path] [yards::read_file $path]
    }
    return $result
}

proc merge {folder path} {
    set text [yards::read_file [file join $folder header.lib]]
    foreach part [lsort [glob -directory [file join $folder cells] *.lib]] {
        append text [yards::read_file $part]
    }
    append text "\}\n"
    yards::write_file $path $text
    return $path
}

proc pin_groups {library cell pin owner} {
    set cellGroup [lindex [yards::liberty::groups $library cell $cell] 0]
    set pinGroup [lindex [yards::liberty::groups $cellGroup pin $pin] 0]
    yards::liberty::groups $pinGroup $owner
}

proc record_group {cell related sense} {
    set record [yards::lvf::read_record [file join $::cases nonunate $::corner $cell.json]]
    foreach group [dict get $record groups] {
        if {[dict get $group related_pin] eq $related && [dict get $group sense] eq $sense} {
            return $group
        }
    }
    error "no $related $sense group in $cell"
}

proc run_flow {args} {
    set code [catch {exec [info nameofexecutable] $::flow {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "left_out.tcl did not run: $output"
        }
        set code [lindex $status 2]
    }
    list $code $output
}

proc first_line {path} {
    lindex [split [yards::read_file $path] \n] 0
}

set base [list $inv [record_text $inv] $nand [record_text $nand]]

# previous library kept

test lvf-keep-1 {a write refused at its first or last record keeps the previous cells/ and candidates/} -setup {
    set out [file join $tmp keep]
    set folder [write -out $out -records [records keep_good $base]]
    set before [list [file_texts [file join $folder cells]] [file_texts [file join $folder candidates]] \
        [file_texts $folder]]
} -body {
    set result {}
    foreach name {aa_garbled zz_garbled} {
        set refused [catch {write -out $out -records [records keep_bad [list {*}$base $name "\{not json"]]} message]
        lappend result $refused [string match "yards: characterisation record *$name.json cannot be read*" $message] \
            [expr {[list [file_texts [file join $folder cells]] [file_texts [file join $folder candidates]] \
                [file_texts $folder]] eq $before}] \
            [lsort [glob -nocomplain -tails -directory $out *]]
    }
    set result
} -result {1 1 1 tt_025C_1v80 1 1 1 tt_025C_1v80}

test lvf-keep-2 {a write refused by a netlist check keeps the previous library too} -setup {
    set out [file join $tmp keep2]
    set folder [write -out $out -records [records keep2 $base]]
    set before [file_texts [file join $folder cells]]
    file mkdir [file join $tmp simulated]
} -body {
    set refused [catch {yards::write_lvf -out $out -pending $empty -records [file join $tmp records keep2] \
        -simulated [file join $tmp simulated]}]
    list $refused [expr {[file_texts [file join $folder cells]] eq $before}] [lsort [glob -tails -directory $out *]]
} -result {1 1 tt_025C_1v80}

test lvf-keep-3 {a write that succeeds replaces the previous library whole} -setup {
    set out [file join $tmp keep3]
    write -out $out -records [records keep3_two $base]
} -body {
    set folder [write -out $out -records [records keep3_one [list $inv [record_text $inv]]]]
    list [lsort [glob -tails -directory [file join $folder cells] *]] \
        [lsort [glob -tails -directory [file join $folder candidates] *]] \
        [lsort [glob -tails -directory $out *]]
} -result {sky130_fd_sc_hd__inv_1.lib sky130_fd_sc_hd__inv_1.lib tt_025C_1v80}

test lvf-keep-4 {a leftover staging folder of an earlier run is replaced} -setup {
    set out [file join $tmp keep4]
    yards::write_file [file join $out $corner.new cells stale.lib] "stale\n"
} -body {
    set folder [write -out $out -records [records keep4 $base]]
    list [lsort [glob -tails -directory [file join $folder cells] *]] [lsort [glob -tails -directory $out *]]
} -result {{sky130_fd_sc_hd__inv_1.lib sky130_fd_sc_hd__nand2_1.lib} tt_025C_1v80}

# session corner

test lvf-corner-1 {no records at another corner fail before the kit moves} -body {
    set refused [catch {write -corner tt_100C_1v80 -out [file join $tmp corner1] -records [records corner1 $base]} message]
    list $refused $message [yards::kit::record corner]
} -match glob -result {1 {yards: no characterisation records in */corner1/tt_100C_1v80: run yards::characterize first} tt_025C_1v80}

test lvf-corner-2 {a failure after the switch reloads the previous corner} -body {
    set records [records corner2 [list zz_garbled "\{not json"] tt_100C_1v80]
    set refused [catch {write -corner tt_100C_1v80 -out [file join $tmp corner2] -records $records} message]
    list $refused [string match {*zz_garbled.json cannot be read*} $message] [yards::kit::record corner] \
        [file tail [yards::kit::record liberty]] [glob -nocomplain -directory [file join $tmp corner2] *]
} -result {1 1 tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80.lib {}}

test lvf-corner-3 {a corner that the kit does not ship fails and leaves the session's corner} -body {
    set records [records corner3 [list $inv [record_text $inv]] tt_033C_1v80]
    set refused [catch {write -corner tt_033C_1v80 -out [file join $tmp corner3] -records $records} message]
    list $refused $message [yards::kit::record corner]
} -match glob -result {1 {yards: corner tt_033C_1v80 of sky130_fd_sc_hd not shipped*} tt_025C_1v80}

test lvf-corner-4 {a record of another corner than the one asked for fails and leaves the session's corner} -body {
    set records [records corner4 [list $inv [record_text $inv]] tt_100C_1v80]
    set refused [catch {write -corner tt_100C_1v80 -out [file join $tmp corner4] -records $records} message]
    list $refused $message [yards::kit::record corner]
} -match glob -result {1 {yards: *sky130_fd_sc_hd__inv_1.json holds corner tt_025C_1v80, not tt_100C_1v80} tt_025C_1v80}

test lvf-corner-5 {a write at another corner that succeeds leaves the kit at that corner} -body {
    set text [string map {"\"corner\":\"tt_025C_1v80\"" "\"corner\":\"tt_100C_1v80\""} [record_text $inv]]
    set folder [write -corner tt_100C_1v80 -out [file join $tmp corner5] -records [records corner5 [list $inv $text] tt_100C_1v80]]
    list [file tail $folder] [yards::kit::record corner]
} -cleanup {
    yards::load_kit
} -result {tt_100C_1v80 tt_100C_1v80}

# pending list

test lvf-pending-1 {the default pending list is the project's, from any current folder} -setup {
    set previous [pwd]
    file mkdir [file join $tmp elsewhere]
    cd [file join $tmp elsewhere]
} -body {
    set folder [yards::write_lvf -simulated "" -out [file join $tmp pending1] -records [records pending1 $base]]
    yards::write_lvf -help
    file isdirectory [file join $folder cells]
} -cleanup {
    cd $previous
} -result {1} -output "*-pending*default: [file join [yards::home] signoff pending]*" -match glob

test lvf-pending-2 {from another folder the relative path of the old default is not found} -setup {
    set previous [pwd]
    cd [file join $tmp elsewhere]
} -body {
    yards::write_lvf -simulated "" -pending signoff/pending -out [file join $tmp pending2] \
        -records [records pending2 $base]
} -cleanup {
    cd $previous
} -returnCodes error -result {yards: pending list signoff/pending not found}

test lvf-pending-3 {a garbled pending list fails and keeps the previous library} -setup {
    set out [file join $tmp pending3]
    set folder [write -out $out -records [records pending3 $base]]
    set before [file_texts [file join $folder cells]]
} -body {
    set refused [catch {yards::write_lvf -simulated "" -pending [file join $cases pending_no_reason.txt] \
        -out $out -records [file join $tmp records pending3]} message]
    list $refused [string match {*a row needs a key and a reason*} $message] \
        [expr {[file_texts [file join $folder cells]] eq $before}]
} -result {1 1 1}

# groups left out

test lvf-missing-1 {a group without tables and without a row is left out and listed, and the library is written} -body {
    set text [mark_missing [record_text $nand] A negative "step test: made up"]
    set folder [write -out [file join $tmp missing1] -records [records missing1 [list $inv [record_text $inv] $nand $text]]]
    set top [yards::liberty::parse [yards::read_file [file join $folder cells $nand.lib]]]
    set pin [lindex [yards::liberty::groups [lindex [yards::liberty::groups $top cell] 0] pin Y] 0]
    list [lsort [glob -tails -directory [file join $folder cells] *]] \
        [lmap group [yards::liberty::groups $pin timing] {yards::liberty::attr $group related_pin}] \
        [lmap group [yards::liberty::groups $pin internal_power] {yards::liberty::attr $group related_pin}] \
        [yards::read_file [file join $folder missing.txt]]
} -result [list {sky130_fd_sc_hd__inv_1.lib sky130_fd_sc_hd__nand2_1.lib} B B \
    "sky130_fd_sc_hd__nand2_1 A Y negative combinational\ttt_025C_1v80\tnone\tno tables: step test: made up\n"] \
    -output "*sky130_fd_sc_hd__nand2_1 A Y negative combinational left out of the library: no tables (step test: made up) and no row in *pending_empty.txt\n*" \
    -match glob

test lvf-missing-2 {an arc row names the left-out group in missing.txt} -body {
    set pending [file join $tmp missing2.pending]
    yards::write_file $pending "arc:$nand/A/Y/$corner delay target not reached\n"
    set text [mark_missing [record_text $nand] A negative "step test: made up"]
    set folder [yards::write_lvf -simulated "" -pending $pending -out [file join $tmp missing2] \
        -records [records missing2 [list $nand $text]]]
    yards::read_file [file join $folder missing.txt]
} -result "sky130_fd_sc_hd__nand2_1 A Y negative combinational\ttt_025C_1v80\tarc:sky130_fd_sc_hd__nand2_1/A/Y/tt_025C_1v80\tno tables: step test: made up\n"

test lvf-missing-3 {a cell row lists every group of the cell, with tables or without} -body {
    set pending [file join $tmp missing3.pending]
    yards::write_file $pending "yards:liberty:$nand/$corner/present nand2_1 kept out\n"
    set text [mark_missing [record_text $nand] A negative "step test: made up"]
    set folder [yards::write_lvf -simulated "" -pending $pending -out [file join $tmp missing3] \
        -records [records missing3 [list $inv [record_text $inv] $nand $text]]]
    list [lsort [glob -tails -directory [file join $folder cells] *]] \
        [lsort [glob -tails -directory [file join $folder candidates] *]] \
        [split [string trimright [yards::read_file [file join $folder missing.txt]] \n] \n]
} -result [list sky130_fd_sc_hd__inv_1.lib {sky130_fd_sc_hd__inv_1.lib sky130_fd_sc_hd__nand2_1.lib} \
    [list "sky130_fd_sc_hd__nand2_1 A Y negative combinational\ttt_025C_1v80\tyards:liberty:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/present\tno tables: step test: made up" \
        "sky130_fd_sc_hd__nand2_1 B Y negative combinational\ttt_025C_1v80\tyards:liberty:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/present\tkept out by its pending row"]]

test lvf-missing-4 {with no group left out missing.txt exists and is empty} -body {
    set folder [write -out [file join $tmp missing4] -records [records missing4 $base]]
    list [file isfile [file join $folder missing.txt]] [file size [file join $folder missing.txt]]
} -result {1 0}

test lvf-missing-5 {a row of another corner does not name the group} -body {
    set pending [file join $tmp missing5.pending]
    yards::write_file $pending "arc:$nand/A/Y/ff_n40C_1v95 A to Y at ff only\n"
    set text [mark_missing [record_text $nand] A negative "step test: made up"]
    set folder [yards::write_lvf -simulated "" -pending $pending -out [file join $tmp missing5] \
        -records [records missing5 [list $nand $text]]]
    lindex [split [yards::read_file [file join $folder missing.txt]] \t] 2
} -result none -output {*no row in*} -match glob

# left-out check

proc missing_file {name lines} {
    set path [file join $::tmp check $name]
    yards::write_file $path [join [lmap line $lines {string cat $line \n}] ""]
    return $path
}

set lineA "$nand A Y negative combinational\t$corner\tnone\tno tables: step test: made up"
set lineB "$nand B Y negative combinational\t$corner\tnone\tno tables: step test: made up"
set rowA [missing_file rowA.pending [list "arc:$nand/A/Y/$corner delay target not reached"]]
set rowCell [missing_file rowCell.pending [list "yards:liberty:$nand/$corner/present nand2_1 kept out"]]

test lvf-check-1 {an unlisted group fails the check} -body {
    set missing [missing_file one.txt [list $lineA]]
    list [lmap entry [yards::lvf::check_left_out $missing $empty] {dict get $entry row}] [run_flow $missing $empty]
} -match glob -result [list {{}} [list 1 "left out without a row: $nand A Y negative combinational at $corner (no tables: step test: made up)\nleft_out: 1 left out of the library, 1 of them without a row in *"]]

test lvf-check-2 {the check passes when an arc row names the group} -body {
    set missing [missing_file one.txt [list $lineA]]
    list [lmap entry [yards::lvf::check_left_out $missing $rowA] {dict get $entry row}] [lindex [run_flow $missing $rowA] 0]
} -result [list arc:$nand/A/Y/$corner 0]

test lvf-check-3 {one unlisted group among listed ones fails} -body {
    set missing [missing_file two.txt [list $lineA $lineB]]
    list [lmap entry [yards::lvf::check_left_out $missing $rowA] {expr {[dict get $entry row] eq ""}}] \
        [lindex [run_flow $missing $rowA] 0]
} -result {{0 1} 1}

test lvf-check-4 {a cell row names every group of the cell} -body {
    set missing [missing_file two.txt [list $lineA $lineB]]
    list [lindex [run_flow $missing $rowCell] 0] [run_flow $missing $rowCell]
} -match glob -result {0 {0 {left out by yards:liberty:*B Y negative combinational at tt_025C_1v80*left_out: 2 left out of the library, 0 of them without a row in *}}}

test lvf-check-5 {a row of another corner does not count} -body {
    set other [missing_file other.pending [list "arc:$nand/A/Y/ff_n40C_1v95 A to Y at ff only"]]
    lindex [run_flow [missing_file one.txt [list $lineA]] $other] 0
} -result 1

test lvf-check-6 {an empty missing.txt passes} -body {
    set missing [missing_file empty.txt {}]
    list [file exists $missing] [yards::lvf::check_left_out $missing $empty] [run_flow $missing $empty]
} -match glob -result {1 {} {0 {left_out: 0 left out of the library, 0 of them without a row in *}}}

test lvf-check-7 {a missing missing.txt fails} -body {
    list [catch {yards::lvf::check_left_out [file join $tmp check no_such.txt] $empty} message] $message \
        [lindex [run_flow [file join $tmp check no_such.txt] $empty] 0]
} -match glob -result {1 {yards: left-out list */no_such.txt not found: run yards::write_lvf first} 1}

test lvf-check-8 {a missing pending list fails} -body {
    set missing [missing_file empty.txt {}]
    list [catch {yards::lvf::check_left_out $missing [file join $tmp check no_such.pending]} message] $message \
        [lindex [run_flow $missing [file join $tmp check no_such.pending]] 0]
} -match glob -result {1 {yards: pending list */no_such.pending not found} 1}

test lvf-check-9 {a garbled pending list fails} -body {
    set missing [missing_file one.txt [list $lineA]]
    list [catch {yards::lvf::check_left_out $missing [file join $cases pending_no_reason.txt]} message] \
        [string match {*a row needs a key and a reason*} $message] \
        [lindex [run_flow $missing [file join $cases pending_no_reason.txt]] 0]
} -result {1 1 1}

test lvf-check-10 {garbled lines of missing.txt fail} -body {
    set results {}
    foreach line [list \
            "$nand A Y negative combinational\t$corner\tnone" \
            "$nand A Y negative combinational $corner none reason" \
            "$nand A Y sideways combinational\t$corner\tnone\treason" \
            "$nand A Y negative combinational\ttt_25C\tnone\treason" \
            "$nand A Y negative combinational\t$corner\tsomething\treason" \
            "$nand A Y negative combinational\t$corner\tnone\t "] {
        set missing [missing_file garbled.txt [list $lineA $line]]
        lappend results [catch {yards::lvf::check_left_out $missing $rowA} message] \
            [string match "*garbled.txt line 2 is not a left-out group*" $message] [lindex [run_flow $missing $rowA] 0]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test lvf-check-11 {the flow needs two arguments} -body {
    lindex [run_flow [missing_file empty.txt {}]] 0
} -result 2

test lvf-check-12 {the missing.txt that write_lvf writes is read by the check} -body {
    set text [mark_missing [record_text $nand] A negative "step test: made up"]
    set folder [write -out [file join $tmp check12] -records [records check12 [list $nand $text]]]
    list [lindex [run_flow [file join $folder missing.txt] $empty] 0] [lindex [run_flow [file join $folder missing.txt] $rowA] 0]
} -result {1 0} -output {*} -match glob

# paths in the way

test lvf-way-1 {-out naming a file fails with its name} -body {
    yards::write_file [file join $tmp way1 lib] "not a folder\n"
    write -out [file join $tmp way1 lib] -records [records way1_records $base]
} -returnCodes error -match glob -result "yards: [file join $tmp way1 lib] is in the way: write_lvf needs a folder there for *"

test lvf-way-2 {build/lib as a file, from characterize's -out, fails with its name} -setup {
    set saved $::yards::char::out
    yards::write_file [file join $tmp way2 build lib] "not a folder\n"
    set ::yards::char::out [file join $tmp way2 build lib]
} -body {
    write -records [records way2_records $base]
} -cleanup {
    set ::yards::char::out $saved
} -returnCodes error -match glob -result "yards: [file join $tmp way2 build lib] is in the way*"

test lvf-way-3 {a file above -out fails with its name} -body {
    yards::write_file [file join $tmp way3 build] "not a folder\n"
    write -out [file join $tmp way3 build lib] -records [records way3_records $base]
} -returnCodes error -match glob -result "yards: [file join $tmp way3 build] is in the way*"

test lvf-way-4 {OUT/CORNER as a file fails with its name} -body {
    yards::write_file [file join $tmp way4 $corner] "not a folder\n"
    write -out [file join $tmp way4] -records [records way4_records $base]
} -returnCodes error -match glob -result "yards: [file join $tmp way4 $corner] is in the way*"

test lvf-way-5 {-records naming a file fails with its name} -body {
    yards::write_file [file join $tmp way5 records] "not a folder\n"
    write -out [file join $tmp way5 lib] -records [file join $tmp way5 records]
} -returnCodes error -match glob -result "yards: [file join $tmp way5 records] is in the way*"

test lvf-way-6 {an -out folder that does not exist yet is made} -body {
    file isdirectory [file join [write -out [file join $tmp way6 new lib] -records [records way6_records $base]] cells]
} -result 1

# internal power of non-unate pins

set powerFolder [write -out [file join $tmp power] -records [records power [list {*}$base $mux [record_text $mux]]]]
set merged [merge $powerFolder [file join $tmp power.lib]]

test lvf-power-1 {S to Y has one internal_power group per sense, each with the when of its side state} -body {
    set library [yards::liberty::read_library $merged]
    set result {}
    foreach group [pin_groups $library $mux Y internal_power] {
        if {[yards::liberty::attr $group related_pin] ne "S"} {
            continue
        }
        set when [yards::liberty::attr $group when ""]
        set values [dict get [yards::liberty::table [lindex [yards::liberty::groups $group rise_power] 0]] values]
        set sense [expr {$when eq "A0&!A1" ? "positive" : "negative"}]
        set recorded [lmap row [dict get [record_group $mux S $sense] rise_power] {lmap value $row {format %.7g $value}}]
        lappend result $when [expr {$values == $recorded}]
    }
    set result
} -result {A0&!A1 1 !A0&A1 1}

test lvf-power-2 {the whens are the side states that yards::arcs gives for S} -body {
    set expected {}
    foreach group [yards::arcs::groups $mux] {
        if {[dict get $group related_pin] eq "S"} {
            lappend expected [join [lmap state [dict get $group states] {yards::arcs::when $state}] |]
        }
    }
    set library [yards::liberty::read_library $merged]
    set written [lmap group [pin_groups $library $mux Y internal_power] {
        expr {[yards::liberty::attr $group related_pin] eq "S" ? [yards::liberty::attr $group when] : [continue]}
    }]
    list [lsort $written] [expr {[lsort $written] eq [lsort $expected]}]
} -result {{!A0&A1 A0&!A1} 1}

test lvf-power-3 {unate pin pairs keep one internal_power group without when} -body {
    set library [yards::liberty::read_library $merged]
    set result {}
    foreach {cell related} [list $mux A0 $mux A1 $nand A $nand B $inv A] {
        set count 0
        set whens 0
        foreach group [pin_groups $library $cell Y internal_power] {
            if {[yards::liberty::attr $group related_pin] eq $related} {
                incr count
                incr whens [llength [yards::liberty::attrs $group when]]
            }
        }
        lappend result $related $count $whens
    }
    set result
} -result {A0 1 0 A1 1 0 A 1 0 B 1 0 A 1 0}

test lvf-power-4 {the timing groups of S to Y stay one per sense} -body {
    set library [yards::liberty::read_library $merged]
    lmap group [pin_groups $library $mux Y timing] {
        list [yards::liberty::attr $group related_pin] [yards::liberty::attr $group timing_sense]
    }
} -result {{A0 negative_unate} {S positive_unate} {S negative_unate} {A1 negative_unate}}

test lvf-power-5 {OpenSTA reads the merged library with mux2i_2 without a warning} -body {
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set script [file join $tmp read_liberty.tcl]
    yards::write_file $script "read_liberty $merged\nputs \"yards lvf read done\"\n"
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp {yards lvf read done} $output] [regexp -nocase -line {^\s*(warning|error)} $output]
} -result {1 0}

test lvf-power-6 {OpenSTA warns when a when names a pin the cell lacks, so the read above can fail} -body {
    set bad [file join $tmp power_bad.lib]
    yards::write_file $bad [string map {{when : "A0&!A1";} {when : "A0&!Q1";}} [yards::read_file $merged]]
    set script [file join $tmp read_bad.tcl]
    yards::write_file $script "read_liberty $bad\nputs \"yards lvf read done\"\n"
    regexp -nocase -line {^\s*warning.*Q1} [exec sta -no_init -no_splash -exit $script 2>@1]
} -result 1

test lvf-power-7 {a non-unate pair with one sense left keeps its when} -body {
    set text [mark_missing [record_text $mux] S negative "step test: made up"]
    set folder [write -out [file join $tmp power7] -records [records power7 [list $mux $text]]]
    set library [yards::liberty::parse [yards::read_file [file join $folder cells $mux.lib]]]
    list [lmap group [pin_groups $library $mux Y internal_power] {
            list [yards::liberty::attr $group related_pin] [yards::liberty::attr $group when ""]
        }] [string trimright [yards::read_file [file join $folder missing.txt]]]
} -result [list {{A0 {}} {S A0&!A1} {A1 {}}} "$mux S Y negative combinational\t$corner\tnone\tno tables: step test: made up"] \
    -output {*} -match glob

test lvf-sibling-1 {a missing group of one sense leaves its sibling of the other sense in the library} -body {
    set text [mark_missing [record_text $mux] S negative "step test: made up"]
    set folder [write -out [file join $tmp sibling] -records [records sibling [list $mux $text]]]
    set library [yards::liberty::parse [yards::read_file [file join $folder cells $mux.lib]]]
    lmap group [pin_groups $library $mux Y timing] {
        list [yards::liberty::attr $group related_pin] [yards::liberty::attr $group timing_sense]
    }
} -output {*} -match glob -result {{A0 negative_unate} {S positive_unate} {A1 negative_unate}}

test lvf-power-8 {the candidate library writes the same whens} -body {
    set library [yards::liberty::parse [yards::read_file [file join $powerFolder candidates $mux.lib]]]
    lmap group [pin_groups $library $mux Y internal_power] {yards::liberty::attr $group when ""}
} -result {{} A0&!A1 !A0&A1 {}}

test lvf-when-1 {one side state is written as it is} -body {
    yards::lvf::when {A0&!A1} {A0 A1}
} -result {A0&!A1}

test lvf-when-2 {several side states are joined as a disjunction} -body {
    list [yards::lvf::when {A0&!A1 !A0&A1} {A0 A1}] [yards::lvf::when {!A0&A1 A0&!A1} {A0 A1}]
} -result {(A0&!A1)|(!A0&A1) (!A0&A1)|(A0&!A1)}

test lvf-when-3 {no side state fails} -body {
    yards::lvf::when {} {A0 A1}
} -returnCodes error -result {yards: a power group of a non-unate pin pair has no side states}

test lvf-when-4 {an empty side state fails} -body {
    yards::lvf::when {{}} {A0 A1}
} -returnCodes error -match glob -result {yards: side state '' is not a product*}

test lvf-when-5 {a side state naming the related pin or an unknown pin fails} -body {
    list [catch {yards::lvf::when {A0&!S} {A0 A1}} first] [catch {yards::lvf::when {A0&!Q} {A0 A1}}] \
        [catch {yards::lvf::when {A0|A1} {A0 A1}}] $first
} -result {1 1 1 {yards: side state 'A0&!S' is not a product of the side inputs A0, A1}}

test lvf-when-6 {a garbled side state in a record fails the write} -body {
    set text [string map {{"A0&!A1"} {"A0&!A1&&"}} [record_text $mux]]
    write -out [file join $tmp when6] -records [records when6 [list $mux $text]]
} -returnCodes error -match glob -result {yards: side state 'A0&!A1&&' is not a product*}

# sigma tables

# sigma JSON of 50 samples of seed 11 over INDEX1 and INDEX2, whose every entry differs from those
# of another BASE
proc sigma_json {base index1 index2 {names {cell_rise cell_fall rise_transition fall_transition}}} {
    set fields [list "\"index_1\":\[[join $index1 ,]\]" "\"index_2\":\[[join $index2 ,]\]" \"samples\":50 \"seed\":11]
    set k 0
    foreach name $names {
        incr k
        set rows {}
        for {set i 0} {$i < [llength $index1]} {incr i} {
            set row {}
            for {set j 0} {$j < [llength $index2]} {incr j} {
                lappend row [format %.7g [expr {0.001 * $base + 0.0001 * $k + 0.00001 * $i + 0.000001 * $j}]]
            }
            lappend rows "\[[join $row ,]\]"
        }
        lappend fields "\"ocv_sigma_$name\":\[[join $rows ,]\]"
    }
    return "\{[join $fields ,]\}"
}

# a record text with SIGMA on the group from RELATED
proc with_sigma {text related sigma} {
    set start [string first "\"related_pin\":\"$related\",\"pin\":\"Y\"" $text]
    set at [string first {"missing":""} $text $start]
    if {$start < 0 || $at < 0} {
        error "no $related group in the record"
    }
    string replace $text $at [expr {$at + 11}] "\"missing\":\"\",\"sigma\":$sigma"
}

set sigmaA [sigma_json 1 {0.01 1.5} {0.0005 0.2}]
set sigmaB [sigma_json 2 {0.02 0.4} {0.001 0.03 0.15}]
set sigmaInv [sigma_json 3 {0.01 0.1 1.5} {0.005 0.05}]
set invSigma [with_sigma [record_text $inv] A $sigmaInv]
set nandSigma [with_sigma [with_sigma [record_text $nand] A $sigmaA] B $sigmaB]

# ocv_sigma tables of every timing group of CELL, by related pin, numbers as %.7g
proc written_sigma {folder cell} {
    set top [yards::liberty::parse [yards::read_file [file join $folder cells $cell.lib]]]
    set result {}
    foreach group [pin_groups $top $cell Y timing] {
        set tables {}
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            set table [yards::liberty::table [lindex [yards::liberty::groups $group ocv_sigma_$name] 0]]
            dict set tables $name [lmap key {index_1 index_2 values} {
                lmap value [dict get $table $key] {lmap number $value {format %.7g $number}}
            }]
        }
        dict set result [yards::liberty::attr $group related_pin] $tables
    }
    return $result
}

proc record_sigma {sigma} {
    set sigma [json::json2dict $sigma]
    set tables {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        dict set tables $name [list [dict get $sigma index_1] [dict get $sigma index_2] [dict get $sigma ocv_sigma_$name]]
    }
    return $tables
}

test lvf-sigma-1 {each arc of a two-arc cell is written with its own sigma tables} -body {
    set folder [write -out [file join $tmp sigma1] -records [records sigma1 [list $inv $invSigma $nand $nandSigma]]]
    set written [written_sigma $folder $nand]
    list [lsort [dict keys $written]] \
        [expr {[dict get $written A] eq [record_sigma $sigmaA]}] [expr {[dict get $written B] eq [record_sigma $sigmaB]}] \
        [expr {[dict get $written A] ne [dict get $written B]}] \
        [expr {[dict get [written_sigma $folder $inv] A] eq [record_sigma $sigmaInv]}]
} -result {{A B} 1 1 1 1}

test lvf-sigma-2 {records with sigma and without fail in either order, naming the cells without} -body {
    set invNominal [record_text $inv]
    set nandNominal [record_text $nand]
    list [catch {write -out [file join $tmp sigma2] -records [records sigma2a [list $inv $invSigma $nand $nandNominal]]} first] \
        $first \
        [catch {write -out [file join $tmp sigma2] -records [records sigma2b [list $inv $invNominal $nand $nandSigma]]} second] \
        $second [file exists [file join $tmp sigma2]]
} -result [list 1 "yards: records mix cells with sigma tables and cells without: $nand has timing groups without sigma. Characterise every cell with one -mc" \
    1 "yards: records mix cells with sigma tables and cells without: $inv has timing groups without sigma. Characterise every cell with one -mc" 0]

test lvf-sigma-3 {one arc without sigma fails, the same arc left out passes, and all or none with sigma pass} -body {
    set oneArc [with_sigma [record_text $nand] A $sigmaA]
    set leftOut [mark_missing $oneArc B negative "step test: made up"]
    list [catch {write -out [file join $tmp sigma3] -records [records sigma3a [list $inv $invSigma $nand $oneArc]]} message] \
        $message \
        [file tail [write -out [file join $tmp sigma3] -records [records sigma3b [list $inv $invSigma $nand $leftOut]]]] \
        [file tail [write -out [file join $tmp sigma3] -records [records sigma3c $base]]] \
        [yards::lvf::sigma_kind [list [yards::lvf::read_record [file join $tmp records sigma1 $corner $nand.json]]]] \
        [yards::lvf::sigma_kind {}]
} -result [list 1 "yards: records mix cells with sigma tables and cells without: $nand has timing groups without sigma. Characterise every cell with one -mc" \
    tt_025C_1v80 tt_025C_1v80 sigma nominal] -output {*} -match glob

test lvf-sigma-4 {garbled sigma fails by arc} -body {
    set result {}
    foreach sigma [list {"not a table"} {{"index_1":[0.01,1.5]}} {{"index_1":[],"index_2":[0.001]}} \
            {{"index_1":[0.01,"x"],"index_2":[0.001]}} \
            [sigma_json 1 {0.01 1.5} {0.0005 0.2} {cell_rise cell_fall rise_transition}] \
            [string map {{[0.0011,0.001101]} {[0.0011]}} $sigmaA] \
            [string map {0.001101 {"0.0011o1"}} $sigmaA]] {
        set text [with_sigma [record_text $inv] A $sigma]
        catch {write -out [file join $tmp sigma4] -records [records sigma4 [list $inv $text]]} message
        lappend result [regsub {^yards: sky130_fd_sc_hd__inv_1 A to Y \(negative, combinational\):? } $message {}]
    }
    lappend result [file exists [file join $tmp sigma4]]
} -result [list "its sigma has no index_1 and index_2" "its sigma has no index_1 and index_2" \
    "sigma index '' is not a list of numbers" "sigma index '0.01 x' is not a list of numbers" \
    "has no ocv_sigma_fall_transition table" "ocv_sigma_cell_rise is not a table of 2 by 2 numbers" \
    "ocv_sigma_cell_rise is not a table of 2 by 2 numbers" 0]

test lvf-sigma-5 {a sigma without a whole sample count of two or more, or a whole seed, fails by arc} -body {
    set result {}
    foreach {from to} {{"samples":50,} {} {"seed":11} {"seed":""} {"samples":50} {"samples":1} {"samples":50} {"samples":"5o"}
            {"seed":11} {"seed":-1} {"seed":11} {"seed":1.5}} {
        set text [with_sigma [record_text $inv] A [string map [list $from $to] $sigmaInv]]
        catch {write -out [file join $tmp sigma5] -records [records sigma5 [list $inv $text]]} message
        lappend result [regsub {^yards: sky130_fd_sc_hd__inv_1 A to Y \(negative, combinational\):? } $message {}]
    }
    lappend result [file exists [file join $tmp sigma5]]
} -result [list "its sigma has no samples" "sigma seed '' is not a whole number of 0 or more" \
    "sigma samples '1' is not a whole number of 2 or more" "sigma samples '5o' is not a whole number of 2 or more" \
    "sigma seed '-1' is not a whole number of 0 or more" "sigma seed '1.5' is not a whole number of 0 or more" 0]

test lvf-sigma-6 {two samples and seed 0 are taken} -body {
    set text [with_sigma [record_text $inv] A [string map {{"samples":50} {"samples":2} {"seed":11} {"seed":0}} $sigmaInv]]
    set folder [write -out [file join $tmp sigma6] -records [records sigma6 [list $inv $text]]]
    lindex [split [yards::read_file [file join $folder header.lib]] \n] 2
} -result "    /* commit [yards::study::commit], Monte Carlo with 2 samples of seed 0 */"

# maker in the header

test lvf-maker-1 {the header names the -maker text} -body {
    set folder [write -out [file join $tmp maker1] -records [records maker1 $base] -maker "make ci: tclsh flows/ci.tcl -jobs 2"]
    first_line [file join $folder header.lib]
} -result {/* generated by yards::write_lvf from ngspice runs of the extracted netlists (run by make ci: tclsh flows/ci.tcl -jobs 2, merged by make lib) */}

test lvf-maker-2 {by default the header names the running script} -body {
    set folder [write -out [file join $tmp maker2] -records [records maker2 $base]]
    string match "*(run by [string trim "$::argv0 $::argv"], merged by make lib) \*/" [first_line [file join $folder header.lib]]
} -result 1

test lvf-maker-3 {the default follows argv0 and argv} -setup {
    set savedName $::argv0
    set savedArguments $::argv
} -body {
    set result {}
    foreach {name arguments} [list flows/qa.tcl {-jobs 2} flows/qa.tcl {} tclsh {} /usr/bin/tclsh8.6 {-x} \
            [info nameofexecutable] {} "" {}] {
        set ::argv0 $name
        set ::argv $arguments
        lappend result [yards::lvf::default_maker]
    }
    set result
} -cleanup {
    set ::argv0 $savedName
    set ::argv $savedArguments
} -result {{flows/qa.tcl -jobs 2} flows/qa.tcl {an interactive tclsh} {an interactive tclsh} {an interactive tclsh} {an interactive tclsh}}

test lvf-maker-4 {an empty -maker fails} -body {
    write -out [file join $tmp maker4] -records [records maker4 $base] -maker " "
} -returnCodes error -result {yards: -maker needs the command that made the library}

test lvf-maker-5 {a -maker that would end the comment or break the line fails} -body {
    list [catch {write -out [file join $tmp maker5] -records [records maker5 $base] -maker "make ci */"} first] \
        [catch {write -out [file join $tmp maker5] -records [records maker5 $base] -maker "make\nci"}] \
        [file exists [file join $tmp maker5 $corner]] $first
} -result {1 1 0 {yards: -maker 'make ci */' cannot stand in a Liberty comment: it holds */ or a control character}}

# commit and Monte Carlo in the header

proc run_line {folder} {
    lindex [split [yards::read_file [file join $folder header.lib]] \n] 2
}

test lvf-run-1 {the header names the commit and the sample count and seed that every record shares} -body {
    set folder [write -out [file join $tmp run1] -records [records run1 [list $inv $invSigma $nand $nandSigma]]]
    run_line $folder
} -result "    /* commit [yards::study::commit], Monte Carlo with 50 samples of seed 11 */"

test lvf-run-2 {records without sigma are named nominal} -body {
    run_line [write -out [file join $tmp run2] -records [records run2 $base]]
} -result "    /* commit [yards::study::commit], nominal only, no Monte Carlo */"

test lvf-run-3 {records that differ in seed are listed with their cells, in either order} -body {
    set result {}
    foreach {invSeed nandSeed} {12 11 11 12} {
        set invText [string map [list {"seed":11} "\"seed\":$invSeed"] $invSigma]
        set nandText [string map [list {"seed":11} "\"seed\":$nandSeed"] $nandSigma]
        lappend result [run_line [write -out [file join $tmp run3] -records [records run3 [list $inv $invText $nand $nandText]]]]
    }
    set result
} -result [list "    /* commit [yards::study::commit], Monte Carlo records differ: 50 samples of seed 12 (inv_1), 50 samples of seed 11 (nand2_1) */" \
    "    /* commit [yards::study::commit], Monte Carlo records differ: 50 samples of seed 11 (inv_1), 50 samples of seed 12 (nand2_1) */"]

test lvf-run-4 {groups of one cell that differ in sample count are listed as they are} -body {
    set nandText [with_sigma [with_sigma [record_text $nand] A $sigmaA] B [string map {{"samples":50} {"samples":100}} $sigmaB]]
    run_line [write -out [file join $tmp run4] -records [records run4 [list $inv $invSigma $nand $nandText]]]
} -result "    /* commit [yards::study::commit], Monte Carlo records differ: 50 samples of seed 11 (inv_1, nand2_1), 100 samples of seed 11 (nand2_1) */"

test lvf-run-5 {a left-out group does not count} -body {
    set nandText [with_sigma [with_sigma [record_text $nand] A $sigmaA] B [string map {{"seed":11} {"seed":99}} $sigmaB]]
    set nandText [mark_missing $nandText B negative "step test: made up"]
    run_line [write -out [file join $tmp run5] -records [records run5 [list $inv $invSigma $nand $nandText]]]
} -result "    /* commit [yards::study::commit], Monte Carlo with 50 samples of seed 11 */" -output {*} -match glob

test lvf-run-6 {the comment closes on its own line and the header still parses} -body {
    set folder [write -out [file join $tmp run6] -records [records run6 [list $inv $invSigma $nand $nandSigma]]]
    set text [yards::read_file [file join $folder header.lib]]
    set line [run_line $folder]
    list [regexp {^    /\* [^*]*\*/$} $line] [llength [regexp -all -inline {\*/} $text]] \
        [lindex [dict get [lindex [yards::liberty::groups [yards::liberty::parse "$text\}\n"] library] 0] args] 0]
} -result {1 2 yards_sky130_fd_sc_hd__tt_025C_1v80}

# library name

test lvf-name-1 {-name sets the library name and the default stays the kind's} -body {
    set named [write -out [file join $tmp name1a] -records [records name1 $base] -name yards_ci_sky130_fd_sc_hd__tt_025C_1v80]
    set plain [write -out [file join $tmp name1b] -records [records name1 $base]]
    list [lindex [split [yards::read_file [file join $named header.lib]] \n] 1] \
        [lindex [split [yards::read_file [file join $plain header.lib]] \n] 1] \
        [string match "*-name NAME *default: yards_LIB__CORNER*" [yards::help::text ::yards::write_lvf [dict create -name ""]]]
} -result [list "library (\"yards_ci_sky130_fd_sc_hd__tt_025C_1v80\") \{" "library (\"yards_sky130_fd_sc_hd__tt_025C_1v80\") \{" 1]

test lvf-name-2 {a -name that is not a Liberty identifier fails before anything is written} -body {
    set result {}
    foreach name [list "yards ci" "yards\"ci" 1yards yards-ci "yards*/" yards.ci "yards\nci"] {
        lappend result [catch {write -out [file join $tmp name2] -records [records name2 $base] -name $name} message]
    }
    list $result $message [file exists [file join $tmp name2]] [catch {yards::lvf::header $corner {} maker extracted "a b"}]
} -result [list {1 1 1 1 1 1 1} "yards: -name 'yards\nci' is not a Liberty library name: it takes letters, digits and underscores, and begins with a letter or an underscore" 0 1]

test lvf-name-3 {OpenSTA reads two libraries of different names without a warning, and warns on one name twice} -body {
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set paths {}
    foreach {label name} {release "" ci yards_ci_sky130_fd_sc_hd__tt_025C_1v80 again ""} {
        set folder [write -out [file join $tmp name3 $label] -records [records name3 $base] -name $name]
        lappend paths [merge $folder [file join $tmp name3 $label.lib]]
    }
    set result {}
    foreach pair [list [lrange $paths 0 1] [list [lindex $paths 0] [lindex $paths 2]]] {
        set script [file join $tmp name3 read.tcl]
        yards::write_file $script "[join [lmap path $pair {string cat "read_liberty " $path}] \n]\nputs \"yards lvf read done\"\n"
        set output [exec sta -no_init -no_splash -exit $script 2>@1]
        lappend result [regexp {yards lvf read done} $output] [regexp -nocase -line {^\s*(warning|error)} $output] \
            [regexp {already exists} $output]
    }
    set result
} -result {1 0 0 1 1 1} -output {*} -match glob

test lvf-name-4 {the CI flow names its library from the kit record, apart from the release} -body {
    set text [yards::read_file [file join $here .. flows ci.tcl]]
    list [regexp -- {-name yards_ci_\[yards::kit::record lib\]__\[yards::kit::record corner\]} $text] \
        [regexp -- {-name} [yards::read_file [file join $here .. flows qa.tcl]]]
} -result {1 0}

file delete -force $tmp
cleanupTests
