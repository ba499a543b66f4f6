package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-merge-[pid]]
file delete -force $tmp
file mkdir $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit

set corner tt_025C_1v80
set inv sky130_fd_sc_hd__inv_1
set nand sky130_fd_sc_hd__nand2_1
set empty [file join $cases pending_empty.txt]

proc record_text {cell} {
    yards::read_file [file join $::cases records $::corner $cell.json]
}

# write_lvf of CELLS into OUT, from records of their own
proc parts {out cells} {
    set records [file join $::tmp records [file tail $out]]
    file delete -force $records
    foreach cell $cells {
        yards::write_file [file join $records $::corner $cell.json] [record_text $cell]
    }
    yards::write_lvf -pending $::empty -simulated "" -out $out -records $records
}

proc run_flow {name args} {
    set code [catch {exec [info nameofexecutable] [file join $::root flows $name.tcl] {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "$name.tcl did not run: $output"
        }
        set code [lindex $status 2]
    }
    list $code [regsub {\nchild process exited abnormally$} $output {}]
}

# a merged library whose list line NUMBER (1 is the marker) reads TEXT, or is dropped when TEXT is empty
proc relisted {library name number text} {
    set lines [split [yards::read_file $library] \n]
    if {$text eq ""} {
        set lines [lreplace $lines $number $number]
    } else {
        lset lines $number $text
    }
    set path [file join [file dirname $library] $name.lib]
    yards::write_file $path [join $lines \n]
    return $path
}

# the merge

test merge-write-1 {the library lists its parts folder and each part's SHA-256 above the header, the cells and a brace} -body {
    set folder [parts [file join $tmp write1 lib] [list $inv $nand]]
    set library [yards::merge::write $folder cells [file join $tmp write1 yards.lib]]
    set text [yards::read_file $library]
    set lines [split $text \n]
    set expected [yards::read_file [file join $folder header.lib]]
    set listed [list $yards::merge::marker "   folder lib/$corner" \
        "   header.lib [lindex [exec sha256sum [file join $folder header.lib]] 0]"]
    foreach cell [list $inv $nand] {
        append expected [yards::read_file [file join $folder cells $cell.lib]]
        lappend listed "   cells/$cell.lib [lindex [exec sha256sum [file join $folder cells $cell.lib]] 0]"
    }
    list [expr {[lrange $lines 0 5] eq [list {*}$listed */]}] \
        [expr {[string range $text [expr {[string first "*/\n" $text] + 3}] end] eq "$expected\}\n"}] \
        [llength [yards::liberty::groups [yards::liberty::read_library $library] cell]] \
        [yards::merge::check $library]
} -result [list 1 1 2 "the merge of header.lib and 2 cell files in lib/$corner, unchanged"]

test merge-write-2 {make lib writes both libraries, each with its own cell folder, and they pass the check} -body {
    set folder [parts [file join $tmp write2 lib] [list $inv $nand]]
    set library [file join $tmp write2 out yards.lib]
    set candidates [file join $tmp write2 out candidates yards.lib]
    exec make -s -C $root lib PARTS=$folder LIBRARY=$library CANDIDATES=$candidates
    list [lsearch -all -inline -regexp [split [yards::read_file $candidates] \n] {^   (folder|candidates/)}] \
        [yards::merge::check $library] [yards::merge::check $candidates] [lindex [run_flow parts $library $candidates] 0]
} -result [list [list "   folder ../../lib/$corner" "   candidates/$inv.lib *" "   candidates/$nand.lib *"] \
    "the merge of header.lib and 2 cell files in ../lib/$corner, unchanged" \
    "the merge of header.lib and 2 cell files in ../../lib/$corner, unchanged" 0] -output {*} -match glob

test merge-write-3 {no header, no cell file or a cell folder that is not one name fails, and no library is written} -body {
    set folder [parts [file join $tmp write3 lib] [list $inv]]
    set library [file join $tmp write3 yards.lib]
    file delete [file join $folder cells $inv.lib]
    set result [list [catch {yards::merge::write $folder cells $library} message] $message \
        [catch {yards::merge::write $folder ../cells $library} message] $message \
        [catch {yards::merge::write [file join $tmp write3 none] cells $library} message] $message \
        [run_flow merge $folder cells $library] [lindex [run_flow merge $folder cells] 0] [file exists $library]]
} -match glob -result [list 1 "yards: no cell file in */write3/lib/$corner/cells" \
    1 "yards: cell folder '../cells' must be one folder name under *" \
    1 "yards: no */write3/none/header.lib: run yards::write_lvf first" \
    [list 1 "merge: FAIL: no cell file in */write3/lib/$corner/cells"] 2 0] -output {*}

# stale and mixed libraries

test merge-stale-1 {two cells written after a merge of one: the check and every reader refuse it by name} -body {
    set out [file join $tmp stale1 lib]
    set folder [parts $out [list $inv]]
    set library [yards::merge::write $folder cells [file join $tmp stale1 yards.lib]]
    parts $out [list $inv $nand]
    set expected "[file join $tmp stale1 yards.lib] is not the merge of its parts: [file join $folder header.lib] differs from the one merged,\
        [file join $folder cells $nand.lib] is not in it. Run make lib"
    list [catch {yards::merge::check $library} message] [expr {$message eq "yards: $expected"}] \
        [expr {[run_flow readback $library] eq [list 1 "readback: FAIL: $expected"]}] \
        [expr {[run_flow map -lib $library -out [file join $tmp stale1 map]] eq [list 1 "map: FAIL: $expected"]}] \
        [expr {[run_flow paths -lib $library -netlists $tmp -out [file join $tmp stale1 paths]] eq [list 1 "paths: FAIL: $expected"]}] \
        [expr {[run_flow parts $library] eq [list 1 "parts: FAIL: $expected"]}] \
        [file exists [file join $tmp stale1 map map.log]]
} -result {1 1 1 1 1 1 0}

test merge-stale-2 {a changed cell file, a changed header and a removed cell file are named} -body {
    set folder [parts [file join $tmp stale2 lib] [list $inv $nand]]
    set library [yards::merge::write $folder cells [file join $tmp stale2 yards.lib]]
    set result {}
    foreach {part change} [list cells/$nand.lib " " header.lib "/* one more line */\n" cells/$inv.lib ""] {
        set path [file join $folder $part]
        set kept [yards::read_file $path]
        if {$change eq ""} {
            file delete $path
        } else {
            yards::write_file $path $kept$change
        }
        lappend result [catch {yards::merge::check $library} message] [regsub {^.*is not the merge of its parts: } $message {}]
        yards::write_file $path $kept
    }
    lappend result [yards::merge::check $library]
} -match glob -result [list 1 "*/cells/$nand.lib differs from the one merged. Run make lib" \
    1 "*/header.lib differs from the one merged. Run make lib" 1 "*/cells/$inv.lib is missing. Run make lib" \
    "the merge of header.lib and 2 cell files in lib/$corner, unchanged"] -output {*}

test merge-stale-3 {every difference at once, and a library edited below its list} -body {
    set folder [parts [file join $tmp stale3 lib] [list $inv $nand]]
    set library [yards::merge::write $folder cells [file join $tmp stale3 yards.lib]]
    set text [yards::read_file $library]
    yards::write_file [file join $tmp stale3 edited.lib] [string map {"cell_leakage_power : " "cell_leakage_power :  "} $text]
    set edited [list [catch {yards::merge::check [file join $tmp stale3 edited.lib]} message] $message]
    file delete [file join $folder cells $inv.lib]
    yards::write_file [file join $folder cells $nand.lib] "changed\n"
    yards::write_file [file join $folder cells extra.lib] "extra\n"
    list {*}$edited [catch {yards::merge::check $library} message] $message
} -match glob -result [list 1 "yards: */stale3/edited.lib was edited after make lib: its text is not the merge of its unchanged parts in lib/$corner" \
    1 "yards: */stale3/yards.lib is not the merge of its parts: */cells/$inv.lib is missing, */cells/$nand.lib differs from the one merged, */cells/extra.lib is not in it. Run make lib"] \
    -output {*}

# libraries that stand alone

test merge-alone-1 {a copy away from its parts and a library without a list are taken as they stand} -body {
    set folder [parts [file join $tmp alone1 lib] [list $inv]]
    set library [yards::merge::write $folder cells [file join $tmp alone1 yards.lib]]
    file mkdir [file join $tmp alone1 release]
    file copy $library [file join $tmp alone1 release yards.lib]
    set bare [file join $tmp alone1 bare.lib]
    yards::write_file $bare [string range [yards::read_file $library] [expr {[string first "*/\n" [yards::read_file $library]] + 3}] end]
    list [yards::merge::check [file join $tmp alone1 release yards.lib]] [yards::merge::check $bare] \
        [run_flow parts $bare]
} -result [list "its parts folder lib/$corner is not beside it, taken as it stands" "no list of parts, taken as it stands" \
    [list 0 "parts: [file join $tmp alone1 bare.lib]: no list of parts, taken as it stands"]]

test merge-alone-2 {a library beside another's parts folder is judged by the folder its list names} -body {
    set own [parts [file join $tmp alone2 plain lib] [list $inv]]
    parts [file join $tmp alone2 lib] [list $inv $nand]
    set library [yards::merge::write $own cells [file join $tmp alone2 lib yards_plain.lib]]
    set result [list [yards::merge::check $library]]
    yards::write_file [file join $own cells $nand.lib] "not merged\n"
    lappend result [catch {yards::merge::check $library} message] $message
} -match glob -result [list "the merge of header.lib and 1 cell file in ../plain/lib/$corner, unchanged" \
    1 "yards: */alone2/lib/yards_plain.lib is not the merge of its parts: */alone2/plain/lib/$corner/cells/$nand.lib is not in it. Run make lib"] \
    -output {*}

test merge-alone-3 {the committed release library stands alone, its parts folder not beside it} -body {
    yards::merge::check [file join $root liberty release yards_sky130_fd_sc_hd__$corner.lib]
} -result {its parts folder tt_025C_1v80 is not beside it, taken as it stands}

# garbled lists

test merge-garbled-1 {a garbled list fails by line, and so does a missing or misplaced one} -body {
    set folder [parts [file join $tmp garbled lib] [list $inv $nand]]
    set library [yards::merge::write $folder cells [file join $tmp garbled yards.lib]]
    set lines [split [yards::read_file $library] \n]
    set hash [lindex [lindex $lines 2] 1]
    set result {}
    foreach {name number text} [list \
            short 2 "   header.lib [string range $hash 1 end]" \
            upper 2 "   header.lib [string toupper $hash]" \
            nofolder 1 "" \
            twice 3 "   folder lib/$corner" \
            noheader 2 "" \
            twofolders 3 "   other/$inv.lib $hash" \
            repeated 4 [lindex $lines 3] \
            nested 3 "   cells/deep/$inv.lib $hash"] {
        catch {yards::merge::check [relisted $library $name $number $text]} message
        lappend result [string map [list $hash HASH [string range $hash 1 end] SHORT [string toupper $hash] UPPER] \
            [regsub {^yards: \S+/} $message {}]]
    }
    yards::write_file [file join $tmp garbled open.lib] [string map {*/ {}} [yards::read_file $library]]
    yards::write_file [file join $tmp garbled below.lib] "/* first */\n[yards::read_file $library]"
    yards::write_file [file join $tmp garbled first.lib] [string map [list "$yards::merge::marker\n" "$yards::merge::marker folder\n"] \
        [yards::read_file $library]]
    foreach name {open below first none} {
        catch {yards::merge::check [file join $tmp garbled $name.lib]} message
        lappend result [regsub {^yards: \S+/} $message {}]
    }
    set result
} -result [list "short.lib line 3 is not a part of the list (folder, then a name and its SHA-256 a line): '   header.lib SHORT'" \
    "upper.lib line 3 is not a part of the list (folder, then a name and its SHA-256 a line): '   header.lib UPPER'" \
    "nofolder.lib line 2 is not a part of the list (folder, then a name and its SHA-256 a line): '   header.lib HASH'" \
    "twice.lib line 4: the folder must be named once, first" \
    "noheader.lib lists no header.lib among its parts" \
    "twofolders.lib lists cell files from 2 folders, not one" \
    "repeated.lib line 5 is not a part of the list (folder, then a name and its SHA-256 a line): '   cells/$inv.lib *'" \
    "nested.lib line 4 is not a part of the list (folder, then a name and its SHA-256 a line): '   cells/deep/$inv.lib HASH'" \
    "open.lib: the list of parts is not closed" "below.lib holds its list of parts below the top" \
    "first.lib line 1 is not the first line of a list of parts: '$yards::merge::marker folder'" \
    "yards: cannot read [file join $tmp garbled none.lib]"] -match glob

test merge-garbled-2 {the parts flow fails on any library it cannot pass, and needs one at least} -body {
    list [run_flow parts [file join $tmp garbled none.lib]] [lindex [run_flow parts] 0]
} -result [list [list 1 "parts: FAIL: cannot read [file join $tmp garbled none.lib]"] 2]

file delete -force $tmp
cleanupTests
