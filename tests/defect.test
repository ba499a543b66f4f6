package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set cases [file normalize [file join [file dirname [info script]] cases]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-defect-[pid]]
file delete -force $tmp
set ::yards::state(build) [file join $tmp build]
set jobs [expr {[info exists env(JOBS)] && [string is integer -strict $env(JOBS)] && $env(JOBS) > 0 ? min(2, $env(JOBS)) : 2}]
yards::load_kit
yards::extract -cells mux2i_2 -support {} -jobs $jobs
set mux sky130_fd_sc_hd__mux2i_2

proc group_of {full name} {
    foreach group [yards::arcs::groups $full] {
        if {[dict get $group name] eq $name} {
            return $group
        }
    }
    error "no group $name"
}

# a dataset as the run builds it, at the operating point of the summary's A0 to Y fall
proc dataset {edge side} {
    dict create group [group_of $::mux A0-Y-negative] name A0-Y-negative edge $edge side $side \
        slew 0.0531329 load 0.0073499 tmax 0.004 stretch 1 index 0
}

# options

test defect-options-1 {-mc of 9 is one instance short of ten folds, 10 is taken} -body {
    set code [catch {yards::defect::check_options [dict create -cell mux2i_2 -open Y -ohms 30k -vdd 1.8 \
        -mc 9 -seed 11 -slew "" -load "" -arcs "" -refine 0 -jobs 1 -launcher "" -out [file join $tmp out] -netlists ""]} message]
    set plan [yards::defect::check_options [dict create -cell mux2i_2 -open Y -ohms 30k -vdd 1.8 \
        -mc 10 -seed 11 -slew "" -load "" -arcs "" -refine 0 -jobs 1 -launcher "" -out [file join $tmp out] -netlists ""]]
    list $code $message [dict get $plan samples] [dict get $plan net] [dict get $plan ohms]
} -result {1 {yards: -mc takes at least 10 instances, one a fold of the cross-validation, not '9'} 10 Y 30000.0}

test defect-options-2 {resistances: the defect-free 1 mOhm is no open, a word is no resistance, a repeat fails} -body {
    lmap list {{1m 1k} {1k ohms} {1k 1000}} {
        catch {yards::defect::ohms_list $list} message
        set message
    }
} -result {{yards: -ohms: '1m' is not a resistance above the defect-free 0.001 ohms} {yards: -ohms: 'ohms' is not a resistance above the defect-free 0.001 ohms} {yards: -ohms: 1000 is given twice}}

test defect-options-3 {resistances come back in ohms, ascending, whatever the order given} -body {
    list [yards::defect::ohms_list {30k 1k 10k 3k}] [yards::defect::ohms_list {1k 30k 3k 10k}] [yards::defect::ohms_list 1.5m]
} -result {{1000.0 3000.0 10000.0 30000.0} {1000.0 3000.0 10000.0 30000.0} 0.0015}

test defect-options-4 {a supply of 0 V fails, a small one is taken} -body {
    list [catch {yards::defect::volts_list {1.8 0}} message] $message [yards::defect::volts_list {1.8 0.01}]
} -result {1 {yards: -vdd: '0' is not a supply in volts} {0.01 1.8}}

test defect-options-5 {a CDL net that the names do not map fails and lists the nets} -body {
    yards::defect_screen -cell mux2i_2 -open Q -mc 10 -vdd 1.8 -ohms 30k -out [file join $tmp out]
} -returnCodes error -match glob -result {yards: net Q is not a net of the kit's CDL as *sky130_fd_sc_hd__mux2i_2.names maps it (nets: A0, A1, S, Sb, smdNA0, sndNA1, sndPS, sndPSb, VGND, VNB, VPB, VPWR, Y)}

test defect-options-6 {an unknown arc, a sequential cell and a missing names file fail before any deck} -body {
    set messages {}
    catch {yards::defect_screen -cell mux2i_2 -open Y -arcs A0-Y-positive -mc 10 -vdd 1.8} message
    lappend messages $message
    catch {yards::defect_screen -cell dfxtp_1 -open Q -mc 10 -vdd 1.8} message
    lappend messages $message
    file mkdir [file join $tmp bare]
    file copy -force [yards::build_dir extract $::mux.c.spice] [file join $tmp bare]
    catch {yards::defect_screen -cell mux2i_2 -open Y -mc 10 -vdd 1.8 -netlists [file join $tmp bare]} message
    lappend messages $message
    join $messages \n
} -match glob -result {yards: -arcs: mux2i_2 has no arc A0-Y-positive (arcs: A0-Y-negative, S-Y-positive, S-Y-negative, A1-Y-negative)
yards: dfxtp_1 is a sequential cell, and its arcs are not built yet (signoff/pending row statement:flip_flop_arcs)
yards: no net names for mux2i_2 at */bare/sky130_fd_sc_hd__mux2i_2.names: run yards::extract first}

test defect-options-7 {a garbled names file fails naming its line} -body {
    set path [file join $tmp garbled.names]
    yards::write_file $path "Y Y\nSb a_27_47# extra\n"
    yards::defect::layout_net $path Y
} -returnCodes error -match glob -result {yards: unparsed line 'Sb a_27_47# extra' in */garbled.names}

# sweep

test defect-sweep-1 {the kit's corner voltages with the 0.05 V grid between them: 18 voltages} -body {
    set volts [yards::defect::sweep [file dirname [yards::kit::record liberty]] [yards::kit::record lib]]
    list [llength $volts] $volts
} -result {18 {1.28 1.30 1.35 1.40 1.44 1.45 1.50 1.55 1.56 1.60 1.65 1.70 1.75 1.76 1.80 1.85 1.90 1.95}}

test defect-sweep-2 {a kit folder with no corner file fails, one corner alone fails, other files are passed over} -body {
    set folder [file join $tmp nokit]
    file mkdir $folder
    yards::write_file [file join $folder nokit__tt.lib] ""
    catch {yards::defect::sweep $folder nokit} first
    yards::write_file [file join $folder nokit__tt_025C_1v80.lib] ""
    catch {yards::defect::sweep $folder nokit} second
    yards::write_file [file join $folder nokit__ss_n40C_1v60.lib] ""
    yards::write_file [file join $folder nokit__ss_n40C_1v60_ccsnoise.lib] ""
    list $first $second [yards::defect::sweep $folder nokit]
} -match glob -result {{yards: the sweep needs two corner voltages at least, and */nokit holds 0 corner file(s) of nokit} {yards: the sweep needs two corner voltages at least, and */nokit holds 1 corner file(s) of nokit} {1.60 1.65 1.70 1.75 1.80}}

# folds

test defect-folds-1 {ten folds of four instances, fixed by the seed, and another seed deals them otherwise} -body {
    set folds [yards::defect::folds 40 11]
    set sizes {}
    foreach fold $folds {
        dict incr sizes $fold
    }
    list [lsort -integer [dict keys $sizes]] [lsort -unique [dict values $sizes]] \
        [expr {$folds eq [yards::defect::folds 40 11]}] [expr {$folds ne [yards::defect::folds 40 12]}]
} -result {{1 2 3 4 5 6 7 8 9 10} 4 1 1}

# deck

test defect-level-1 {at 1.28 V the supply, the input's high level and the measure levels follow the supply} -body {
    set block [yards::defect::edge_block $mux [dataset fall {S 0 A1 0}] [dict create resistor Ropen] 1.28 30000.0 x]
    set lines [split $block \n]
    set ramp [lsearch -inline $lines {alter @vn_a0*}]
    list [lsearch -inline $lines {alter vpwr*}] [lsearch -inline $lines {alter @r.*}] \
        [lindex $ramp 4] [lindex $ramp end-1] [regexp -inline {val=\S+ rise=1 targ v\(n_y\) val=\S+ fall=1} $block] \
        [lsearch -inline $lines {alter @vn_a1*}]
} -result {{alter vpwr dc = 1.28} {alter @r.xdut.ropen[resistance] = 30000} 0 1.28 {{val=0.64 rise=1 targ v(n_y) val=0.64 fall=1}} {alter @vn_a1[pwl] = [ 0 0 1 0 ]}}

test defect-level-2 {the side pin at its high level sits at the swept supply, not at 1.8 V} -body {
    set block [yards::defect::edge_block $mux [dataset fall {S 0 A1 1}] [dict create resistor Ropen] 1.28 30000.0 x]
    lsearch -inline [split $block \n] {alter @vn_a1*}
} -result {alter @vn_a1[pwl] = [ 0 1.28 1 1.28 ]}

# results

test defect-result-1 {an edge without a delay, with a garbled one, or with the output short of its threshold fails} -body {
    set dataset [dataset rise {S 0 A1 0}]
    set results [yards::runner::parse_output "yards-point a\nd = 1.5e-10\nv = 1.7\nyards-point-end\nyards-point b\nd = garbled\nv = 1.7\nyards-point-end\nyards-point c\nd = 1.5e-10\nv = 1.43\nyards-point-end\nyards-point e\nd = 1.5e-10\nv = 1.45\nyards-point-end\n"]
    lmap id {a b c e f} {yards::defect::edge_result $results $id $dataset 1.8}
} -result {{} {measure d failed} {the output ends at 1.430 V, short of the 1.440 V slew threshold} {} {no d printed}}

test defect-result-2 {a falling edge is judged against the lower threshold, so a swapped edge fails} -body {
    set results [yards::runner::parse_output "yards-point a\nd = 1.5e-10\nv = 0.35\nyards-point-end\nyards-point b\nd = 1.5e-10\nv = 0.37\nyards-point-end\n"]
    lmap id {a b} {yards::defect::edge_result $results $id [dataset fall {S 0 A1 0}] 1.8}
} -result {{} {the output ends at 0.370 V, short of the 0.360 V slew threshold}}

test defect-collect-1 {a garbled deck output: a missing draw, a draw that moved, a garbled delay} -body {
    set device [list [dict create name X0 model sky130_fd_pr__nfet_01v8]]
    set dataset [dataset rise {S 0 A1 0}]
    set good "yards-point 1.0.0.0\nd = 1.5e-10\nv = 1.7\nyards-point-end\nyards-point 1.0.0.1\nd = garbled\nv = 1.7\nyards-point-end\n"
    set name "@m.xdut.x0.msky130_fd_pr__nfet_01v8\[delvto\]"
    set messages {}
    foreach draws [list "" "yards-point d1\n$name = 0.01\nyards-point-end\nyards-point e1\n$name = 0.02\nyards-point-end\n" \
            "yards-point d1\n$name = 0.01\nyards-point-end\nyards-point e1\n$name = 0.01\nyards-point-end\n"] {
        if {[catch {yards::defect::collect mux2i_2 [yards::runner::parse_output "$draws$good"] 1 $device [list $dataset] 1.8 30000.0} outcome]} {
            lappend messages $outcome
        } else {
            lappend messages [dict get $outcome delays] [dict get $outcome failures]
        }
    }
    join $messages \n
} -result {yards: mux2i_2 instance 1: no draw printed for @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]
yards: mux2i_2 instance 1: @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto] changed within the instance's deck
1.0.0.0 150.0
{1.0.0.1 {instance 1 A0-Y-negative.cell_rise at 1.8 V and 30 kOhm: measure d failed}}}

test defect-collect-2 {a rerun judges only the edges it ran again} -body {
    set device [list [dict create name X0 model sky130_fd_pr__nfet_01v8]]
    set name "@m.xdut.x0.msky130_fd_pr__nfet_01v8\[delvto\]"
    set text "yards-point d1\n$name = 0.01\nyards-point-end\nyards-point e1\n$name = 0.01\nyards-point-end\nyards-point 1.0.0.1\nd = 2.5e-10\nv = 1.7\nyards-point-end\n"
    set outcome [yards::defect::collect mux2i_2 [yards::runner::parse_output $text] 1 $device [list [dataset rise {S 0 A1 0}]] 1.8 30000.0 {1.0.0.1 1}]
    list [dict keys [dict get $outcome delays]] [format %.6f [dict get $outcome delays 1.0.0.1]] [dict get $outcome failures]
} -result {1.0.0.1 250.000000 {}}

test defect-section-1 {a rerun's section draws the instance afresh and holds only the edges named} -body {
    set section [yards::defect::instance_section $mux {} [dict create resistor Ropen] [list [dataset rise {S 0 A1 0}]] \
        {1.28 1.8} {1000.0 30000.0} 7 11 {} {7.0.1.2 1}]
    list [lindex [split $section \n] 0] [lindex [split $section \n] 1] [regexp -all -inline {yards-point [0-9.]+} $section]
} -result [list "setseed [expr {11007 + [yards::mc::cell_stream sky130_fd_sc_hd__mux2i_2]}]" mc_source {{yards-point 7.0.1.2}}]

# data files

proc small_csv {} {
    set delays {}
    foreach instance {1 2} {
        foreach voltIndex {0 1} {
            foreach ohmIndex {0 1} {
                dict set delays $instance.0.$voltIndex.$ohmIndex [expr {100.0 + 10 * $instance + $voltIndex + 50 * $ohmIndex}]
            }
        }
    }
    yards::defect::csv_text [dict create index 0] $delays {1.28 1.80} 30000.0 2 {3 7}
}

test defect-csv-1 {a dataset written and read back} -body {
    set path [file join $tmp small.csv]
    yards::write_file $path [small_csv]
    set data [yards::defect::read_csv $path]
    list [yards::read_file $path] [dict get $data volts] [dict get $data resistances] [llength [dict get $data rows]] [lindex [dict get $data rows] 3]
} -result {{instance,fold,resistance,label,delay_1.28,delay_1.80
1,3,0.001,0,110.0000,111.0000
1,3,30000,1,160.0000,161.0000
2,7,0.001,0,120.0000,121.0000
2,7,30000,1,170.0000,171.0000
} {1.28 1.80} {0.001 30000} 4 {instance 2 fold 7 resistance 30000 label 1 delays {170.0000 171.0000}}}

test defect-csv-2 {a truncated, a garbled and an incomplete dataset fail} -body {
    set text [small_csv]
    set messages {}
    foreach {name body} [list cut [string range $text 0 end-5] garbled [string map {110.0000 abc} $text] \
            short [join [lrange [split $text \n] 0 end-2] \n]\n folds [string map {2,7,30000 2,6,30000} $text] empty "" \
            header "instance,fold,label\n"] {
        set path [file join $tmp $name.csv]
        yards::write_file $path $body
        catch {yards::defect::read_csv $path} message
        lappend messages [regsub {^yards: \S+/} $message {}]
    }
    join $messages \n
} -result {cut.csv is truncated: its last line has no end
garbled.csv line 2: delay 'abc' is not a positive number
short.csv: instance 2 has rows at {0.001} ohms, not at {0.001 30000} as the first
folds.csv: the twins of instance 2 lie in different folds
empty.csv is truncated: its last line has no end
header.csv: header 'instance,fold,label' is not instance, fold, resistance, label and delays}

# draws

test defect-draws-1 {an instance of the screen carries the draws of the characterisation's sample of its number} -body {
    set netlist [yards::build_dir extract $mux.c.spice]
    set opened [yards::netlist::open_net [yards::netlist::read $netlist $mux] Y {VGND VNB VPB VPWR}]
    set openPath [yards::netlist::write [dict get $opened netlist] [file join $tmp open.c.spice]]
    set devices [yards::mc::devices $openPath]
    set defect [yards::defect::deck draws.defect $mux $openPath "draws" [yards::kit::record mm_section] \
        [list [yards::defect::instance_section $mux $devices $opened [list [dataset fall {S 0 A1 0}]] 1.8 30000.0 3 11 {}]]]
    set work [dict create $mux [yards::char::prepare $mux $netlist]]
    set sample [yards::mc::sample_deck $work [dict create $mux {}] 3 11]
    # a sample deck without points runs no analysis, and ngspice in batch mode then exits with an error
    dict set sample text [string map [list "echo \"yards-deck-end\"" "op\necho \"yards-deck-end\""] [dict get $sample text]]
    set results [yards::runner::run [list $defect $sample] -jobs $jobs -cache 0]
    set defectDraws [dict get $results draws.defect d3]
    set sampleDraws [dict get $results [dict get $sample name] d3]
    set names [lmap device $devices {yards::mc::draw_vector xdut $device}]
    set same 0
    set moved 0
    foreach name $names {
        set other [string map {@m.xdut. @m.xc1_.} $name]
        if {[dict get $defectDraws $name] == [dict get $sampleDraws $other]} {
            incr same
        }
        if {[dict get $defectDraws $name] != [dict get $results draws.defect e3 $name]} {
            incr moved
        }
    }
    list [llength $names] $same $moved [expr {[llength [lsort -unique [dict values $defectDraws]]] > 1}]
} -result {18 18 0 1}

# runs

test defect-refine-1 {with 30 kOhm caught and 1 kOhm not, two rounds add the geometric midpoints below the smallest open caught} -body {
    set result [yards::defect_screen -cell mux2i_2 -open Y -arcs A0-Y-negative -mc 40 -vdd 1.8 -ohms {1k 30k} \
        -jobs $jobs -out [file join $tmp refine]]
    set found {}
    dict for {name kinds} [dict get $result screens] {
        dict for {kind entries} $kinds {
            lappend found "$name $kind" [lmap entry $entries {list [dict get $entry ohms] [dict get $entry verdict verdict]}]
        }
    }
    set data [yards::defect::read_csv [file join $tmp refine mux2i_2 Y A0-Y-negative.cell_fall.csv]]
    list $found [dict get $data resistances] [llength [dict get $data rows]]
} -result {{{A0-Y-negative.cell_rise threshold} {{control {not caught}} {1000 undecided} {2340 undecided} {5480 caught} {30000 caught}} {A0-Y-negative.cell_rise knn} {{control {not caught}} {1000 {not caught}} {2340 undecided} {5480 caught} {30000 caught}} {A0-Y-negative.cell_fall threshold} {{control {not caught}} {1000 undecided} {2340 caught} {5480 caught} {30000 caught}} {A0-Y-negative.cell_fall knn} {{control {not caught}} {1000 {not caught}} {2340 caught} {5480 caught} {30000 caught}}} {0.001 1000 2340 5480 30000} 200}

test defect-refine-2 {-refine takes 0, 1 or 2 rounds} -body {
    catch {yards::defect_screen -cell mux2i_2 -open Y -refine 3} message
    set message
} -result {yards: -refine takes 0, 1 or 2 rounds, not '3'}

test defect-path-1 {Sb lies on S to Y, through the inverter, and not on A0 or A1 to Y, which are refused by name} -body {
    set result [yards::defect_screen -cell mux2i_2 -open Sb -mc 10 -vdd 1.8 -ohms 30k -jobs $jobs -out [file join $tmp out]]
    list [lmap path [dict get $result datasets] {file tail $path}] [dict get $result refused]
} -result {{S-Y-positive.cell_rise.csv S-Y-positive.cell_fall.csv S-Y-negative.cell_rise.csv S-Y-negative.cell_fall.csv} {{A0-Y-negative {Sb lies on no chain of stages from A0 to Y}} {A1-Y-negative {Sb lies on no chain of stages from A1 to Y}}}}

test defect-path-2 {a net on no arc's chain fails the command before any Monte Carlo deck} -body {
    set ::yards::state(style) c
    yards::defect_screen -cell inv_1 -open spare -mc 10 -vdd 1.8 -ohms 30k -jobs $jobs \
        -netlists [file join $cases spare] -out [file join $tmp out]
} -returnCodes error -result {yards: inv_1: spare lies on no arc that the screen times: A-Y-negative: spare lies on no chain of stages from A to Y}

test defect-path-3 {a stack node has no cut and is refused by name} -body {
    yards::defect_screen -cell mux2i_2 -open sndPS -mc 10 -vdd 1.8 -ohms 30k -jobs $jobs -out [file join $tmp out]
} -returnCodes error -match glob -result {*a_193_297#*no gate*}

cleanupTests
file delete -force $tmp
