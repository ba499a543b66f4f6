package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set cases [file join [file dirname [file normalize [info script]]] cases kitcompare]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-kitcompare-[pid]]
file mkdir $scratch

proc library {name {label extracted}} {
    return [yards::compare::read_library [file join $::cases $name] $label]
}

proc written {name text {label extracted}} {
    set path [file join $::scratch $name]
    yards::write_file $path $text
    return [yards::compare::read_library $path $label]
}

proc compared {} {
    set own [library own.lib]
    set kit [library kit.lib kit]
    return [yards::compare::against $own $kit [yards::compare::convention $own] [yards::compare::convention $kit]]
}

proc found {cell subject {point ""}} {
    foreach entry [dict get [compared] entries] {
        if {[dict get $entry cell] eq "sky130_fd_sc_hd__$cell" && [dict get $entry subject] eq $subject
                && ($point eq "" || [dict get $entry own_point] eq $point)} {
            return [list [format %.4g [dict get $entry own]] [format %.4g [dict get $entry kit]] [format %+.2f [dict get $entry error]]]
        }
    }
    return "no entry $cell $subject $point"
}

proc masks {pins args} {
    return [lmap text $args {yards::compare::logic $text $pins test}]
}

# made-up entries against a kit value of 100, or of the kit value given
proc item {cell class subject error} {
    return [dict create cell sky130_fd_sc_hd__$cell class $class subject $subject item [list $cell $class $subject] \
        own [expr {100.0 + $error}] kit 100.0 error $error]
}

proc point {cell subject slew load error {kit 100.0}} {
    return [dict create cell sky130_fd_sc_hd__$cell class internal_power subject $subject \
        item [list $cell power $subject [list $slew $load]] table [list $cell power $subject] \
        own_point [list $slew $load] kit_point [list $slew $load] \
        own [expr {$kit * (1 + $error / 100.0)}] kit $kit error $error]
}

proc sides {extracted {plain ""}} {
    set result [list [dict create label extracted kit [dict create entries $extracted]]]
    if {$plain ne ""} {
        lappend result [dict create label plain kit [dict create entries $plain]]
    }
    return $result
}

# cell, subject, error and rule of each finding of a side, with every list given in file order and reversed
proc rules {label extracted {plain ""}} {
    set result {}
    foreach order {0 1} {
        set rows {}
        set first [expr {$order ? [lreverse $extracted] : $extracted}]
        set second [expr {$order ? [lreverse $plain] : $plain}]
        foreach finding [yards::compare::findings [sides $first $second] $label] {
            set entry [dict get $finding entry]
            lappend rows [list [yards::shipped::short [dict get $entry cell]] [dict get $entry subject] \
                [format %+.2f [dict get $entry error]] [dict get $finding rule]]
        }
        lappend result $rows
    }
    if {[lindex $result 0] ne [lindex $result 1]} {
        return "the order of the entries changes the findings: $result"
    }
    return [lindex $result 0]
}

# a library whose buf_8 rise_power grows by the given share of C V^2 with load, at 1.8 V
proc sloped {name fraction} {
    set rows {}
    foreach base {0.01 0.02 0.03} {
        lappend rows "\"[join [lmap load {0.001 0.01 0.1} {format %.6g [expr {$base + $fraction * 3.24 * $load}]}] {, }]\""
    }
    set table "index_1 (\"0.01, 0.1, 1\");\n index_2 (\"0.001, 0.01, 0.1\");\n values ([join $rows {, }]);"
    return [written $name "library (s) {\n capacitive_load_unit (1, pf);\n leakage_power_unit : \"1nW\";\n voltage_unit : \"1V\";\n\
        nom_voltage : 1.8;\n cell (sky130_fd_sc_hd__buf_8) {\n pin (X) {\n direction : output;\n internal_power () {\n\
        related_pin : \"A\";\n rise_power (p) {\n $table\n }\n fall_power (p) {\n $table\n }\n }\n }\n }\n}\n"]
}

proc panels {svg} {
    set result {}
    foreach {- left} [regexp -all -inline {<text x="(\d+)" y="\d+">\S+ \S+, \d+ entries</text>} $svg] {
        lappend result $left
    }
    return $result
}

test kitcompare-1 {when states spelled differently have one logic} -body {
    set pins {A B}
    list [llength [lsort -unique [masks $pins !A&!B !(A|B) "A'B'" !A*!B (A+B)']]] \
        [llength [lsort -unique [masks $pins A&B "B A" A*B (A)(B) "!(!A|!B)"]]] \
        [llength [lsort -unique [masks $pins A^B (A&!B)|(!A&B)]]] \
        [llength [lsort -unique [masks $pins "" 1 A|!A "B + B'"]]]
} -result {1 1 1 1}

test kitcompare-2 {different states stay apart, and a narrower one lies within a wider one} -body {
    lassign [masks {A B C} A&B A|B A&B&!C A] and or narrow wide
    list [expr {$and == $or}] [expr {($narrow & $wide) == $narrow}] [expr {($wide & $narrow) == $wide}] \
        [expr {$narrow != 0}] [masks {A B} 0 A&!A]
} -result {0 1 0 1 {0 0}}

test kitcompare-3 {a garbled when fails, naming what it cannot read} -body {
    set result {}
    foreach text {A&&B (A|B A|C A| A) A$B} {
        catch {yards::compare::logic $text {A B} "inv_1 leakage_power"} message
        lappend result $message
    }
    set result
} -result {{yards: inv_1 leakage_power: when 'A&&B' cannot be read at '&'}\
    {yards: inv_1 leakage_power: when '(A|B' has an unclosed '('}\
    {yards: inv_1 leakage_power: when 'A|C' names C, which is not a pin of the cell}\
    {yards: inv_1 leakage_power: when 'A|' cannot be read at 'its end'}\
    {yards: inv_1 leakage_power: when 'A)' cannot be read at ')'}\
    {yards: inv_1 leakage_power: when 'A$B' cannot be read at '$'}}

test kitcompare-4 {pin capacitance against a hand calculation} -body {
    # A capacitance: own 0.0023 pF = 2.3 fF, kit 0.0020 pF = 2.0 fF, (2.3 - 2.0) / 2.0 = +15.00 %;
    # rise_capacitance 2.4 against 2.4; fall_capacitance is on the own side only, so it is counted, not compared
    list [found buf_8 {A capacitance}] [found buf_8 {A rise_capacitance}] [found buf_8 {A fall_capacitance}] \
        [dict get [compared] counts one_sided]
} -result {{2.3 2 +15.00} {2.4 2.4 +0.00} {no entry buf_8 A fall_capacitance } 1}

test kitcompare-5 {leakage by state against a hand calculation, matched by logic} -body {
    # when A: own 0.0027 nW = 2.7 pW, kit 0.0108 nW = 10.8 pW, (2.7 - 10.8) / 10.8 = -75.00 %;
    # own !A meets the kit's A' (4.0 against 3.8 pW, +5.26 %); cell_leakage_power 3.35 against 7.3 pW, -54.11 %
    list [found buf_8 {leakage when A}] [found buf_8 {leakage when A'}] [found buf_8 cell_leakage_power]
} -result {{2.7 10.8 -75.00} {4 3.8 +5.26} {3.35 7.3 -54.11}}

test kitcompare-6 {leakage states spelled differently meet, and a state without a partner is listed on both sides} -body {
    set result [compared]
    list [found nand2_1 {leakage when !(A|B)}] [found nand2_1 {leakage when A'B}] [found nand2_1 {leakage when B A}] \
        [lsearch -all -inline [dict get $result unmatched] {nand2_1 leakage*}] [dict get $result counts states]
} -result {{0.2 0.2 +0.00} {0.3 0.3 +0.00} {5.4 5.4 +0.00}\
    {{nand2_1 leakage when A&!B: no kit state allows the same inputs} {nand2_1 leakage when A: a kit state that no state on this side allows}} 5}

test kitcompare-7 {internal power entry by entry at common index points, the kit's load term taken off} -body {
    # rise_power at slew 0.01, load 0.1 (own index 0 2): own 0.012 pJ = 12 fJ; the kit's 0.172 pJ less its load term
    # 0.5 x 0.1 pF x 1.8^2 V^2 = 0.162 pJ is 0.010 pJ = 10 fJ; (12 - 10) / 10 = +20.00 %.
    # Own 3 x 3 and kit 2 x 3 tables share 2 slews and 2 loads: 5 own and 2 kit entries alone a table, two tables.
    set counts [dict get [compared] counts]
    list [found buf_8 {A-X rise_power} {0 2}] [found buf_8 {A-X fall_power} {2 2}] \
        [dict get $counts own_alone] [dict get $counts kit_alone] [dict get $counts groups] [dict get $counts wider]
} -result {{12 10 +20.00} {6.3 6 +5.00} 10 4 2 1}

test kitcompare-8 {internal power groups match by pin, related pin and when, or within a kit group of wider when} -body {
    set result [compared]
    list [found nand2_1 {A-Y when B (kit: any state) rise_power} {1 1}] \
        [lsearch -all -inline [dict get $result unmatched] {nand2_1 internal_power*}] \
        [lsearch -all -inline [dict get $result unmatched] {made_up_1*}] [lsearch -all -inline [dict get $result unmatched] {*pin C*}]
} -result {{3 3 +0.00} {{nand2_1 internal_power B-Y: no kit group} {nand2_1 internal_power B-Y when A: a kit group with no group on this side}}\
    {{made_up_1: not in the kit}} {{nand2_1 pin C: not in the kit's cell}}}

test kitcompare-9 {the internal power convention: half C V^2 in the kit, none in the own library} -body {
    set result {}
    foreach {name label} {kit.lib kit own.lib extracted} {
        set convention [yards::compare::convention [library $name $label]]
        lappend result [format %+.3f [dict get $convention measure rise_power fraction]] [dict get $convention term rise_power] \
            [format %+.3f [dict get $convention measure fall_power fraction]] [dict get $convention term fall_power] \
            [dict get $convention measure rise_power slew]
    }
    set result
} -result {+0.500 {half C V^2} -0.500 {minus half C V^2} 0.01 +0.000 none +0.000 none 0.1}

test kitcompare-10 {a slope 0.09 from half C V^2 is named, 0.11 from it is not and takes nothing off} -body {
    set result {}
    foreach fraction {0.59 0.61 0.41 0.39} {
        set convention [yards::compare::convention [sloped s$fraction.lib $fraction]]
        lappend result [dict get $convention term rise_power] [dict get $convention rise_power] [dict get $convention fits]
    }
    set result
} -result {{half C V^2} 0.5 1 {no load term fits} 0.0 0 {half C V^2} 0.5 1 {no load term fits} 0.0 0}

test kitcompare-11 {without buf_8 the first unconditional table is the point, and without any there is none} -body {
    set nand [written nand.lib [string map {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__other_8} [yards::read_file [file join $cases own.lib]]]]
    set point [dict get [yards::compare::convention $nand] point]
    set bare [written bare.lib "library (b) {\n capacitive_load_unit (1, pf);\n leakage_power_unit : \"1nW\";\n\
        voltage_unit : \"1V\";\n nom_voltage : 1.8;\n cell (c) {\n pin (A) {\n direction : input;\n }\n }\n}\n"]
    list [dict get $point cell] [dict get $point related] [dict get $point pin] [dict get [yards::compare::convention $bare] text]
} -result {sky130_fd_sc_hd__nand2_1 B Y {no internal_power table of two loads or more to measure}}

test kitcompare-12 {a missing or garbled library fails by name} -body {
    set result {}
    foreach name {none.lib unclosed.lib} {
        catch {library $name} message
        lappend result $message
    }
    set text [yards::read_file [file join $cases own.lib]]
    foreach {name from to} {units "(1.0, pf)" "(1.0, furlong)" value "0.0027;" "lots;" nounit {leakage_power_unit : "1nW";} ""} {
        catch {yards::compare::against [written $name.lib [string map [list $from $to] $text]] [library kit.lib kit] \
            {rise_power 0 fall_power 0} {rise_power 0 fall_power 0}} message
        lappend result $message
    }
    set result
} -match glob -result {{yards: cannot read the library */none.lib} {yards: */unclosed.lib cannot be read as Liberty: liberty: group not closed*}\
    {yards: */units.lib: unit '1.0 furlong' is not one of ff, pf, nf} {yards: buf_8 leakage_power when A is 'lots', not a number}\
    {yards: */nounit.lib has no leakage_power_unit}}

test kitcompare-13 {both libraries agree within 2.9 % but differ from the kit: model set or conditions; 3.1 % apart does not} -body {
    # own values 25.89 and 26.66 lie (26.66 - 25.89) / 26.66 = 2.89 % apart, 25.89 and 26.72 lie 3.11 % apart;
    # the state !A is within 10 % on both sides, so at 3.11 % the lone state rule names when A
    set near [list [item inv_1 leakage {leakage when A} -74.11] [item inv_1 leakage {leakage when !A} 4.7]]
    set plainNear [list [item inv_1 leakage {leakage when A} -73.34] [item inv_1 leakage {leakage when !A} 4.0]]
    set plainFar [list [item inv_1 leakage {leakage when A} -73.28] [item inv_1 leakage {leakage when !A} 4.0]]
    list [rules extracted $near $plainNear] [rules plain $near $plainNear] [rules extracted $near $plainFar]
} -result {{{inv_1 {leakage when A} -74.11 sides}} {{inv_1 {leakage when A} -73.34 sides}} {{inv_1 {leakage when A} -74.11 state}}}

test kitcompare-14 {only the extracted library differs: the extraction; only the plain one: its netlist} -body {
    set extracted [list [item buf_8 pin_capacitance {A capacitance} -20.0] [item buf_8 pin_capacitance {A rise_capacitance} -9.9]]
    set plain [list [item buf_8 pin_capacitance {A capacitance} -9.9] [item buf_8 pin_capacitance {A rise_capacitance} -20.0]]
    list [rules extracted $extracted $plain] [rules plain $extracted $plain]
} -result {{{buf_8 {A capacitance} -20.00 extraction}} {{buf_8 {A rise_capacitance} -20.00 netlist}}}

test kitcompare-15 {every state of the cell within 4.9 points: one factor; 5.1 points is not} -body {
    # the cell's cell_leakage_power is no state, so it stays out of the spread
    set steady [list [item nor4b_1 leakage {leakage when A} 20.0] [item nor4b_1 leakage {leakage when B} 22.0] \
        [item nor4b_1 leakage {leakage when C} 24.9] [item nor4b_1 leakage cell_leakage_power 60.0]]
    set wide [list [item nor4b_1 leakage {leakage when A} 20.0] [item nor4b_1 leakage {leakage when B} 25.1]]
    list [rules extracted $steady] [rules extracted $wide]
} -result {{{nor4b_1 cell_leakage_power +60.00 steady} {nor4b_1 {leakage when C} +24.90 steady} {nor4b_1 {leakage when B} +22.00 steady}\
    {nor4b_1 {leakage when A} +20.00 steady}} {{nor4b_1 {leakage when B} +25.10 none} {nor4b_1 {leakage when A} +20.00 none}}}

test kitcompare-16 {one state alone, and the cell's total that it leads} -body {
    set entries [list [item inv_1 leakage {leakage when A} -74.11] [item inv_1 leakage {leakage when !A} 4.7] \
        [item inv_1 leakage cell_leakage_power -72.66]]
    rules extracted $entries
} -result {{inv_1 {leakage when A} -74.11 state} {inv_1 cell_leakage_power -72.66 state}}

test kitcompare-17 {a power table whose worst kit entry is 4.9 % of its largest: near zero; 5.1 % is not} -body {
    # growth: along load +30 and +0, median +15, so the second table is load-led
    set near [list [point inv_1 {A-Y fall_power} 0 0 10.0] [point inv_1 {A-Y fall_power} 0 1 40.0 4.9] \
        [point inv_1 {A-Y fall_power} 1 0 10.0] [point inv_1 {A-Y fall_power} 1 1 10.0]]
    set far [lreplace $near 1 1 [point inv_1 {A-Y fall_power} 0 1 40.0 5.1]]
    list [rules extracted $near] [rules extracted $far]
} -result {{{inv_1 {A-Y fall_power} +40.00 zero}} {{inv_1 {A-Y fall_power} +40.00 load}}}

test kitcompare-18 {a power table growing with slew: short-circuit energy; growing with neither: no rule} -body {
    set slew [list [point nand2_1 {A-Y rise_power} 0 0 11.0] [point nand2_1 {A-Y rise_power} 0 1 12.0] \
        [point nand2_1 {A-Y rise_power} 1 0 18.0] [point nand2_1 {A-Y rise_power} 1 1 19.0]]
    set flat [list [point nand2_1 {A-Y rise_power} 0 0 11.0] [point nand2_1 {A-Y rise_power} 0 1 22.0] \
        [point nand2_1 {A-Y rise_power} 1 0 14.0] [point nand2_1 {A-Y rise_power} 1 1 12.0]]
    list [rules extracted $slew] [rules extracted $flat]
} -result {{{nand2_1 {A-Y rise_power} +19.00 slew}} {{nand2_1 {A-Y rise_power} +22.00 none}}}

test kitcompare-19 {worst first, a tie in the order of cell and subject; a tied power entry: the smaller own index} -body {
    set entries [list [item o311a_1 pin_capacitance {A1 capacitance} 12.0] [item buf_8 pin_capacitance {A capacitance} -12.0] \
        [item fa_1 pin_capacitance {A capacitance} 30.0] [item fa_1 pin_capacitance {B capacitance} -3.0] \
        [item buf_8 pin_capacitance {A rise_capacitance} 3.0] [item o311a_1 pin_capacitance {A2 capacitance} -2.0] \
        [point inv_1 {A-Y rise_power} 1 0 12.0] [point inv_1 {A-Y rise_power} 0 1 -12.0] [point inv_1 {A-Y rise_power} 1 1 0.0]]
    set result [lmap row [rules extracted $entries] {lrange $row 0 2}]
    set found [lindex [yards::compare::findings [sides $entries] extracted] 2]
    set reversed [lindex [yards::compare::findings [sides [lreverse $entries]] extracted] 2]
    list $result [dict get $found entry own_point] [dict get $reversed entry own_point] [dict get $found beyond]
} -result {{{fa_1 {A capacitance} +30.00} {buf_8 {A capacitance} -12.00} {inv_1 {A-Y rise_power} -12.00}\
    {o311a_1 {A1 capacitance} +12.00}} {0 1} {0 1} 2}

test kitcompare-20 {no rule fits a capacitance whose pins disagree, nor a cell's total without its states} -body {
    list [rules extracted [list [item o311a_1 pin_capacitance {C1 capacitance} -15.0] [item o311a_1 pin_capacitance {A1 capacitance} 3.0]]] \
        [rules extracted [list [item buf_8 leakage cell_leakage_power 40.0]]]
} -result {{{o311a_1 {C1 capacitance} -15.00 none}} {{buf_8 cell_leakage_power +40.00 none}}}

test kitcompare-21 {the report's part: heading, one finding in two lines, and none when empty} -body {
    set own [library own.lib]
    set kit [library kit.lib kit]
    set ownConvention [yards::compare::convention $own]
    set kitConvention [yards::compare::convention $kit]
    set side [dict create label extracted kit [dict merge [yards::compare::against $own $kit $ownConvention $kitConvention] \
        [dict create convention $ownConvention kit_convention $kitConvention kit_where "kit.lib"]]]
    set lines [yards::compare::report_lines [list $side]]
    set heading [lsearch -exact $lines "Findings on pin capacitance, leakage and internal power, beyond 10 %, each with the likely cause"]
    set power [lsearch -glob $lines "  extracted buf_8 A-X rise_power:*"]
    dict set side kit entries {}
    set empty [yards::compare::report_lines [list $side]]
    set emptyHeading [lsearch -glob $empty "Findings on pin*"]
    list [expr {$heading > 0}] [lindex $lines $heading+1] [lindex $lines $heading+2] [lindex $lines $power] [lindex $lines $power+1] \
        [lsearch -inline -glob $lines "  kit *"] [lsearch -inline -glob $lines "  extracted  *"] \
        [lrange $empty $emptyHeading+1 $emptyHeading+2]
} -result {1 {  extracted buf_8 leakage when A: own 2.7 pW, kit 10.8 pW, error -75.00 %}\
    {      this state alone, the devices that leak only in it: when A is the only state beyond 10 % (-75.00 %), with 1 other within}\
    {  extracted buf_8 A-X rise_power: own 12 fJ, kit 10 fJ, error +20.00 % at index 0 2 (slew, load), 2 of 4 entries beyond}\
    {      energy that grows with load, the load term or the output stage: growth +12.50 points with load at fixed slew, -2.50 with slew}\
    {  kit        buf_8 A to X, slew 0.01 (index 0 of 0 to 1), loads 0.001 to 0.1: rise_power +0.500 (half C V^2), fall_power -0.500 (minus half C V^2)}\
    {  extracted  buf_8 A to X, slew 0.1 (index 1 of 0 to 2), loads 0.001 to 0.1: rise_power +0.000 (none), fall_power +0.000 (none)}\
    {{  none} {}}}

test kitcompare-22 {the picture: one x range for every panel, zero and both 10 % lines in each, the same bytes twice} -body {
    set timing [yards::shipped::read_reference [file join [file dirname $cases] shipped histogram.csv]]
    set small [list [item inv_1 pin_capacitance {A capacitance} 1.0] [item inv_1 leakage {leakage when A} -2.0]]
    set sides [list [dict create label extracted corner tt_025C_1v80 entries $timing kit [dict create entries $small]] \
        [dict create label plain corner tt_025C_1v80 entries [lrange $timing 0 3] kit [dict create entries [lrange $small 0 0]]]]
    set svg [yards::shipped::picture $sides]
    set again [yards::shipped::picture [lmap side $sides {dict set side entries [lreverse [dict get $side entries]]}]]
    set lefts [panels $svg]
    set zeros [lmap {- x} [regexp -all -inline {<line x1="([\d.]+)" y1="\d+" x2="\1" y2="\d+" stroke="black"/>} $svg] {set x}]
    set dashed [regexp -all -inline {<line x1="([\d.]+)"[^>]*stroke-dasharray} $svg]
    set offsets [lsort -unique [lmap left $lefts zero $zeros {format %.1f [expr {$zero - $left}]}]]
    set ends [lsort -unique [regexp -all -inline {below -25.0|25.0 and above} $svg]]
    list [llength $lefts] [llength $offsets] [expr {[llength $dashed] / 2}] [string equal $svg $again] $ends \
        [regexp {signed error, %} $svg] [regexp {>-10<} $svg] [regexp {>\+10<} $svg]
} -result {16 1 32 1 {{25.0 and above} {below -25.0}} 1 1 1}

test kitcompare-23 {a picture whose errors all lie within 5 % still reaches both 10 % lines} -body {
    set small [list [item inv_1 pin_capacitance {A capacitance} 1.0] [item inv_1 pin_capacitance {A rise_capacitance} -4.0]]
    set svg [yards::shipped::picture [list [dict create label extracted corner tt_025C_1v80 entries {} kit [dict create entries $small]]]]
    # bins -4 to 3 hold -10 % to +10 %: 8 bins over 380 pixels from x 30, so -10 % lies at 30 and +10 % at 410
    lmap {- x} [regexp -all -inline {<line x1="([\d.]+)"[^>]*stroke-dasharray} $svg] {set x}
} -result {30.0 410.0}

file delete -force $scratch
cleanupTests
