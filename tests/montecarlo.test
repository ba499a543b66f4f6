package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-montecarlo-[pid]]
file delete -force $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit

test montecarlo-sigma-1 {sample standard deviation with n - 1, against a hand calculation} -body {
    # mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5, over 3
    format %.6f [yards::mc::sigma {1 2 3 4}]
} -result [format %.6f [expr {sqrt(5.0 / 3.0)}]]

test montecarlo-sigma-2 {one sample has no spread and fails} -body {
    yards::mc::sigma {0.1}
} -returnCodes error -result {yards: a standard deviation needs two samples, not 1}

test montecarlo-sigma-3 {a garbled sample value fails the table, it is never skipped} -body {
    yards::mc::sigma {0.1 0.2 {} 0.3}
} -returnCodes error -result {yards: sample value '' is not a number}

test montecarlo-population-1 {two samples equal in every entry are caught} -body {
    yards::mc::population {{0.10 0.20} {0.11 0.21} {0.10 0.20}} {0.105 0.205} A
} -result {A: samples 1 and 3 are equal in every entry, so two samples are equal}

test montecarlo-population-2 {a sample equal to the nominal in every entry is caught} -body {
    yards::mc::population {{0.10 0.20} {0.11 0.21} {0.12 0.22}} {0.11 0.21} A
} -result {A: sample 2 equals the nominal values}

test montecarlo-population-3 {samples that tie in one entry only pass, since measures keep seven digits} -body {
    yards::mc::population {{0.10 0.20} {0.10 0.21} {0.12 0.20}} {0.105 0.205} A
} -result {}

test montecarlo-population-4 {a sample of the wrong length fails} -body {
    yards::mc::population {{0.10 0.20} {0.10}} {0.105 0.205} A
} -returnCodes error -match glob -result {*a sample holds 1 entries, the nominal 2}

test montecarlo-ratio-1 {the second-method ratio just inside and just past its bounds} -body {
    list [yards::mc::judge_ratio 0.8001] [yards::mc::judge_ratio 0.7999] \
        [yards::mc::judge_ratio 1.2499] [yards::mc::judge_ratio 1.2501] [yards::mc::judge_ratio 1.0]
} -result {{} {ratio 0.800 below 0.8} {} {ratio 1.250 above 1.25} {}}

test montecarlo-ratio-2 {a ratio against no spread fails} -body {
    yards::mc::ratio 0.002 0.0
} -returnCodes error -match glob -result {*is not a positive number}

test montecarlo-extremes-1 {largest and smallest sigma, values in both orders} -body {
    set one [yards::mc::extremes {ocv_sigma_cell_rise {{0.001 0.004} {0.002 0.003}}}]
    set two [yards::mc::extremes {ocv_sigma_cell_rise {{0.004 0.001} {0.003 0.002}}}]
    list $one $two
} -result {{{0.001 ocv_sigma_cell_rise 0 0} {0.004 ocv_sigma_cell_rise 0 1}} {{0.001 ocv_sigma_cell_rise 0 1} {0.004 ocv_sigma_cell_rise 0 0}}}

test montecarlo-extremes-2 {across tables} -body {
    yards::mc::extremes {ocv_sigma_cell_rise {{0.002 0.003}} ocv_sigma_cell_fall {{0.001 0.005}}}
} -result {{0.001 ocv_sigma_cell_fall 0 0} {0.005 ocv_sigma_cell_fall 0 1}}

test montecarlo-device-1 {threshold sigma from the kit's mismatch expression, against the expression written out} -body {
    set nfet [yards::mc::device_sigma sky130_fd_pr__nfet_01v8 0.65 0.15]
    set pfet [yards::mc::device_sigma sky130_fd_pr__pfet_01v8_hvt 1 0.15]
    # nfet_01v8: sw_mm_vth0 3.356e-3 over sqrt(w l), times the geometry factors of its delvto;
    # pfet_01v8_hvt: sw_mm_vth0 5.5e-3 over sqrt(w l), with no geometry factor
    set handNfet [expr {3.356e-3 / sqrt(0.65 * 0.15) * (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.65 + 0.965) * (0.001 * 56 / (0.65 * 0.15) + 0.999)}]
    set handPfet [expr {5.5e-3 / sqrt(1 * 0.15)}]
    list [format %.6f $nfet] [format %.6f $pfet] [expr {abs($nfet - $handNfet) < 1e-9}] [expr {abs($pfet - $handPfet) < 1e-9}]
} -result {0.032193 0.014201 1 1}

test montecarlo-device-2 {an unknown device model fails} -body {
    yards::mc::device_sigma sky130_fd_pr__nokit_01v8 1 0.15
} -returnCodes error -match glob -result {*no subcircuit sky130_fd_pr__nokit_01v8*}

test montecarlo-seed-1 {sample seeds of two runs share nothing, and a run's samples all differ} -body {
    set seeds {}
    foreach {seed count} {11 100 23 200} {
        for {set sample 1} {$sample <= $count} {incr sample} {
            lappend seeds [expr {$seed * 1000 + $sample}]
        }
    }
    list [llength $seeds] [llength [lsort -unique $seeds]]
} -result {300 300}


proc fake_record {rise} {
    set tables [dict create index_1 {0.01 1.5} index_2 {0.0005 0.18} samples 100 seed 11 \
        ocv_sigma_cell_rise $rise ocv_sigma_cell_fall {{0.001 0.002} {0.003 0.004}} \
        ocv_sigma_rise_transition {{0.001 0.002} {0.003 0.004}} ocv_sigma_fall_transition {{0.001 0.002} {0.003 0.004}}]
    set errors {{0.0001 0.0001} {0.0001 0.0001}}
    dict set tables errors [dict create cell_rise $errors cell_fall $errors rise_transition $errors fall_transition $errors]
    return [dict create groups [list [dict create related_pin A pin Y sense negative sigma $tables]]]
}

test montecarlo-proof-1 {the worst entry of a class, with the larger difference in either place} -body {
    set base [dict create sky130_fd_sc_hd__inv_1 [fake_record {{0.001 0.002} {0.003 0.004}}]]
    set one [dict create sky130_fd_sc_hd__inv_1 [fake_record {{0.001 0.0045} {0.0031 0.004}}]]
    set two [dict create sky130_fd_sc_hd__inv_1 [fake_record {{0.001 0.0021} {0.0055 0.004}}]]
    set first [dict get [yards::mc::compare_runs $base $one] cell_rise worst]
    set second [dict get [yards::mc::compare_runs $base $two] cell_rise worst]
    list [dict get $first slew] [dict get $first load] [dict get $second slew] [dict get $second load]
} -result {0.01 0.18 1.5 0.0005}

test montecarlo-proof-2 {1.5 ps just inside and just past} -body {
    list [yards::mc::proof_verdict 0.00149] [yards::mc::proof_verdict -0.00151] [yards::mc::proof_verdict 0.0015]
} -result {{within 1.5 ps} {over 1.5 ps} {within 1.5 ps}}

test montecarlo-proof-3 {an arc missing from the second run fails, it is not skipped} -body {
    yards::mc::compare_runs [dict create sky130_fd_sc_hd__inv_1 [fake_record {{0.001 0.002} {0.003 0.004}}]] {}
} -returnCodes error -match glob -result {*in the first run only}

test montecarlo-proof-4 {equal runs give a chi-square of zero} -body {
    set base [dict create sky130_fd_sc_hd__inv_1 [fake_record {{0.001 0.002} {0.003 0.004}}]]
    dict get [yards::mc::compare_runs $base $base] cell_fall chi
} -result 0.0

test montecarlo-proof-5 {the chi-square sums differences over the runs' own errors, by hand} -body {
    # one entry moved by 0.0002 against errors of 0.0001 in each run: (0.0002 / sqrt(2e-8))^2 = 2
    set base [dict create sky130_fd_sc_hd__inv_1 [fake_record {{0.001 0.002} {0.003 0.004}}]]
    set moved [dict create sky130_fd_sc_hd__inv_1 [fake_record {{0.0012 0.002} {0.003 0.004}}]]
    format %.4f [dict get [yards::mc::compare_runs $base $moved] cell_rise chi]
} -result 2.0000

test montecarlo-proof-6 {a record without sampling errors fails} -body {
    set base [dict create sky130_fd_sc_hd__inv_1 [fake_record {{0.001 0.002} {0.003 0.004}}]]
    set bare $base
    dict set bare sky130_fd_sc_hd__inv_1 groups [list [dict remove [lindex [dict get $base sky130_fd_sc_hd__inv_1 groups] 0] sigma]]
    set group [lindex [dict get $base sky130_fd_sc_hd__inv_1 groups] 0]
    dict set group sigma [dict remove [dict get $group sigma] errors]
    dict set bare sky130_fd_sc_hd__inv_1 groups [list $group]
    yards::mc::compare_runs $base $bare
} -returnCodes error -match glob -result {*holds no sampling errors*}

# parallel transistors as one regressor
proc device {name model drain gate source w {mult 1} {sigma 0.01}} {
    dict create name $name model $model drain $drain gate $gate source $source bulk B w $w l 0.15 mult $mult sigma $sigma
}

test montecarlo-parallel-1 {fingers that share gate, bulk and the pair of ends form one group, drain and source in either order} -body {
    set devices [list [device X0 n Y A G 0.65] [device X1 n G A Y 0.65] [device X2 n Y B G 0.65] [device X3 p Y A P 1.0]]
    lmap group [yards::mc::parallel_groups $devices] {lmap member $group {lindex $member 0}}
} -result {{0 1} 2 3}

test montecarlo-parallel-2 {weights follow width times sigma and keep the regressor a standard normal} -body {
    # widths 1 and 2 with sigmas 0.02 and 0.01 (a quarter of the area each way): weights 0.02 and 0.02
    set group [lindex [yards::mc::parallel_groups [list [device X0 n Y A G 1.0 1 0.02] [device X1 n Y A G 2.0 1 0.01]]] 0]
    list [lmap member $group {format %.4f [lindex $member 1]}] \
        [format %.6f [tcl::mathop::+ {*}[lmap member $group {expr {[lindex $member 1] ** 2}}]]]
} -result {{0.7071 0.7071} 1.000000}

test montecarlo-parallel-3 {a sample's regressors: draws over sigma, weighted and summed per group} -body {
    set devices [list [device X0 n Y A G 1.0 1 0.02] [device X1 n Y A G 2.0 1 0.01] [device X2 p Y A P 1.0 1 0.01]]
    set groups [yards::mc::parallel_groups $devices]
    # z = 1 and 2 in the first group gives (1 + 2) / sqrt(2), z = -1 alone gives -1
    lmap value [yards::mc::regressors {0.02 0.02 -0.01} {0.02 0.01 0.01} $groups] {format %.4f $value}
} -result {2.1213 -1.0000}

test montecarlo-parallel-4 {buf_8's 22 transistors make four regressors} -body {
    yards::extract -cells buf_8 -support {} -out [file join $tmp buf]
    llength [yards::mc::parallel_groups [yards::mc::devices [file join $tmp buf sky130_fd_sc_hd__buf_8.c.spice]]]
} -output * -match glob -result 4

# a small real run: inv_1 on a two by two grid, four samples
set full sky130_fd_sc_hd__inv_1
yards::extract -cells inv_1 -support {} -out [file join $tmp build extract]
set state [yards::char::prepare $full [file join $tmp build extract $full.c.spice]]
set groups {}
foreach group [dict get $state groups] {
    dict set group index_1 {0.0231 0.2823}
    dict set group index_2 {0.0013 0.0254}
    dict set group kit_index_1 {0.0231 0.2823}
    dict set group kit_index_2 {0.0013 0.0254}
    lappend groups $group
}
dict set state groups $groups
set work [yards::char::run_tables [dict create $full $state] 2 "" 0]

set plan [dict create $full [yards::mc::items_of [dict get $work $full] 0 [lindex [dict get $work $full groups] 0] 0.0231 0.0013]]

# inv_1's stream: zlib crc32 of sky130_fd_sc_hd__inv_1 is 2508005649, which ends in 649
test montecarlo-run-1 {a batch deck sets seeds S times 1000 plus k, offset by the cell's stream, and carries no .option seed} -body {
    set deck [yards::mc::sample_deck $work $plan {1 2 3} 11]
    list [regexp -all -inline {setseed \d+} [dict get $deck text]] [regexp -nocase {\.option[^\n]*seed} [dict get $deck text]]
} -result {{{setseed 649011001} {setseed 649011002} {setseed 649011003}} 0}

test montecarlo-run-5 {a sample deck of two cells is refused, and two cells have different streams} -body {
    set two [dict create $full [dict get $plan $full] sky130_fd_sc_hd__nand2_1 {}]
    list [catch {yards::mc::sample_deck $work $two {1} 11} message] $message \
        [yards::mc::cell_stream sky130_fd_sc_hd__inv_1] [yards::mc::cell_stream sky130_fd_sc_hd__nand2_1]
} -result {1 {yards: a sample deck holds one cell, not 2} 649000000 588000000}

test montecarlo-run-2 {a sample deck that carries .option seed is refused} -body {
    set deck [yards::mc::sample_deck $work $plan {1 2} 11]
    yards::mc::refuse_seed [dict replace $deck text [string map {".temp " ".option seed=11002\n.temp "} [dict get $deck text]]]
} -returnCodes error -match glob -result {yards: sample deck sample.11.inv_1.1-2 carries .option seed*}

test montecarlo-run-3 {batches split the samples in order, about two a worker} -body {
    list [yards::mc::batches 5 2] [yards::mc::batches 3 4] [llength [yards::mc::batches 100 8]]
} -result {{{1 2} {3 4} 5} {1 2 3} 15}

# a group whose step was halved twice: its sample and offset decks keep that step
proc tran_steps {text} {
    lmap {line step} [regexp -all -inline -line {^tran (\S+) } $text] {set step}
}
proc ramp_segments {text node} {
    set counts {}
    foreach {line points} [regexp -all -inline -line "^alter @v$node\\\[pwl\\\] = \\\[ (.*) \\\]$" $text] {
        lappend counts [expr {[llength $points] / 2 - 3}]
    }
    return [lsort -unique $counts]
}
set halved $work
dict set halved $full groups [lreplace [dict get $work $full groups] 0 0 [dict replace [lindex [dict get $work $full groups] 0] step_level 2]]

# at 0.0231 ns and 25.4 fF both output edges are slower than the ramp, so the point gets breakpoints
set markedPlan [dict create $full [yards::mc::items_of [dict get $work $full] 0 [lindex [dict get $work $full groups] 0] 0.0231 0.0254]]

# the points of a halved group are simulated again at their quartered step, which their items carry
set halvedPlan [dict create $full [lmap item [dict get $markedPlan $full] {lreplace $item 4 4 [expr {[lindex $item 4] / 4.0}]}]]

test montecarlo-level-1 {sample decks of a group halved twice run at a quarter of the step, with four times the ramp segments} -body {
    set before [dict get [yards::mc::sample_deck $work $markedPlan {1} 11] text]
    set after [dict get [yards::mc::sample_deck $halved $halvedPlan {1} 11] text]
    list [lmap a [tran_steps $before] b [tran_steps $after] {format %.4f [expr {$a / $b}]}] \
        [ramp_segments $before c1_n_a] [ramp_segments $after c1_n_a]
} -result {{4.0000 4.0000 4.0000 4.0000} 20 80}

test montecarlo-level-2 {offset decks of a group halved twice run at the item's step with four times the ramp segments} -body {
    set item [lindex [dict get $plan $full] 0]
    lassign $item groupIndex stateIndex slew load tmax stretch
    set devices [yards::mc::devices [dict get $work $full netlist]]
    set result {}
    foreach state [list $work $halved] {
        set group [lindex [dict get $state $full groups] 0]
        set text [join [yards::mc::offset_blocks $full $group [lindex [dict get $group states] $stateIndex] $slew $load \
            $tmax $stretch 0.0 $devices {0.0 -0.014}] \n]
        lappend result [lsort -unique [lmap step [tran_steps $text] {expr {$step == [yards::decks::number [expr {$tmax * 1e-9}]]}}]] \
            [ramp_segments $text n_a]
    }
    set result
} -result {1 20 1 80}

# breakpoints and the edge check
set inverter [lindex [dict get $work $full groups] 0]
proc edge_values {cell transition} {
    # inv_1 is negative, so edge 1 is the output's fall
    dict create cell_fall $cell fall_transition $transition cell_rise $cell rise_transition $transition
}
set ramp [yards::decks::ramp_time 0.0231]

test montecarlo-marks-1 {a point gets breakpoints only where its output's full swing is just longer than the ramp} -body {
    # full swing is the transition over 0.6
    list [dict size [yards::mc::marked_step $full $inverter 0.0231 0.0013 2 [edge_values 0.02 [expr {0.6 * $ramp * 1.001}]] 1]] \
        [dict size [yards::mc::marked_step $full $inverter 0.0231 0.0013 2 [edge_values 0.02 [expr {0.6 * $ramp * 0.999}]] 1]] \
        [dict size [yards::mc::marked_step $full $inverter 0.0231 0.0013 2 [edge_values 0.02 [expr {0.6 * $ramp}]] 2]]
} -result {5 0 0}

test montecarlo-marks-2 {breakpoints every twentieth of the full swing from one swing before the crossing to two after, and the check window half a swing inside} -body {
    # start 0.05 ns, ramp 0.0385 ns, delay 0.1 ns: crossing 0.169250 ns, swing 0.2 ns, and the
    # breakpoints before 0 dropped
    set marked [yards::mc::marked_step $full $inverter 0.0231 0.0013 2 [edge_values 0.1 0.12] 1]
    set times [dict get $marked times]
    list [llength $times] [format %.6f [lindex $times 0]] [format %.6f [lindex $times end]] [format %.6f [dict get $marked step]] \
        [format %.6f [dict get $marked from]] [format %.6f [dict get $marked until]] [dict get $marked edge]
} -result {57 0.009250 0.569250 0.010000 0.069250 0.469250 fall}

test montecarlo-marks-3 {a nominal without the edge's values gets no breakpoints, so the point keeps its nominal step} -body {
    list [yards::mc::marked_step $full $inverter 0.0231 0.0013 2 {cell_fall 0.1} 1] \
        [yards::mc::marked_step $full $inverter 0.0231 0.0013 2 {cell_fall 0.1 fall_transition {}} 1]
} -result {{} {}}

# The edge check in ngspice on a source that stands for the output: a linear edge from t0 to t1,
# with its 20 % and 80 % crossings at t0 plus a fifth and four fifths of the edge.
proc edge_run {edge level t0 t1 from until} {
    # times in ns, as marked_step gives them
    set marked [dict create edge $edge from $from until $until]
    set check [yards::mc::edge_check $marked out 1_c1]
    set v0 [expr {$edge eq "rise" ? 0 : 1.8}]
    set v1 [expr {$edge eq "rise" ? $level : 1.8 - $level}]
    set lines [list "* edge check $edge" "vout out 0 pwl(0 $v0 ${t0}n $v0 ${t1}n $v1 5n $v1)" "rout out 0 1e6" \
        .control "set noaskquit" "tran 0.1n 5n 0 0.1n" {*}[dict get $check lines] "if [dict get $check condition]" \
        "tran 0.01n 5n 0 0.01n" "let [dict get $check flag] = 1" end \
        {echo "yards-point p"} "print [dict get $check flag]" {echo "yards-point-end"} {echo "yards-deck-end"} .endc .end]
    set deck [dict create name edge.[incr ::edgeRuns] text [join $lines \n] includes {}]
    set results [yards::runner::run [list $deck] -jobs 1 -cache 0 -label "edge check"]
    return [format %.0f [dict get $results [dict get $deck name] p r1_c1]]
}
set edgeRuns 0

test montecarlo-edge-1 {an edge with both crossings just inside the window runs once, one just past either end runs again} -body {
    # crossings of a 1 to 2 ns rise at 1.2 and 1.8 ns
    list [edge_run rise 1.8 1 2 1.19 1.81] [edge_run rise 1.8 1 2 1.21 1.81] [edge_run rise 1.8 1 2 1.19 1.79]
} -result {0 1 1}

test montecarlo-edge-2 {a falling edge: first its 80 % crossing, then its 20 %} -body {
    list [edge_run fall 1.8 1 2 1.19 1.81] [edge_run fall 1.8 1 2 1.21 1.81] [edge_run fall 1.8 1 2 1.19 1.79]
} -result {0 1 1}

test montecarlo-edge-3 {an edge whose second crossing fails runs again} -body {
    # the edge stops at 1 V, short of 80 % of 1.8 V
    edge_run rise 1.0 1 2 1.19 1.81
} -result 1

test montecarlo-flags-1 {edges with breakpoints and their flags: counted, run again, missing or garbled} -body {
    set values [edge_values 0.1 0.12]
    list [yards::mc::edge_flags $full $inverter 0.0231 0.0013 2 $values {r1 0.0 r2 1.0}] \
        [yards::mc::edge_flags $full $inverter 0.0231 0.0013 2 $values {r1 1.0}] \
        [yards::mc::edge_flags $full $inverter 0.0231 0.0013 2 $values {r1 0.5 r2 {}}] \
        [yards::mc::edge_flags $full $inverter 0.0231 0.0013 2 [edge_values 0.02 0.01] {}]
} -result {{checked 2 again 1 failed {}} {checked 2 again 1 failed {the edge check of edge 2 printed no flag at slew 0.0231, load 0.0013}} {checked 2 again 0 failed {the edge check of edge 1 printed no flag at slew 0.0231, load 0.0013}} {checked 0 again 0 failed {}}}

test montecarlo-level-3 {the offset blocks move delvto from its nominal and set it back to the nominal, not to zero} -body {
    set group [lindex [dict get $work $full groups] 0]
    set devices [yards::mc::devices [dict get $work $full netlist]]
    set text [join [yards::mc::offset_blocks $full $group [lindex [dict get $group states] 0] 0.0231 0.0013 0.001 1 \
        0.0 $devices {0.0 -0.014}] \n]
    set pfet [yards::mc::draw_vector xdut [lindex $devices 1]]
    set sigma [dict get [lindex $devices 1] sigma]
    set values [lmap {line value} [regexp -all -inline -line "^alter [string map {[ \\[ ] \\] . \\.} $pfet] = (\\S+)$" $text] {set value}]
    list [llength $values] [expr {abs([lindex $values 0] - (-0.014 + $sigma)) < 1e-12}] [lindex $values 1] \
        [expr {abs([lindex $values 2] - (-0.014 - $sigma)) < 1e-12}] [lindex $values 3]
} -result {4 1 -0.014 1 -0.014}

# inv_1's nfet X0 moved by one sigma each way: by the second method's blocks, by a deck of its own
# that alters delvto, and by a source in series with its gate, which these models do not treat alike
set item [lindex [dict get $plan $full] 0]
lassign $item groupIndex stateIndex slew load tmax stretch
set group [lindex [dict get $work $full groups] 0]
set side [lindex [dict get $group states] $stateIndex]
set netlist [dict get $work $full netlist]
set devices [yards::mc::devices $netlist]
set nfet [lindex $devices 0]
set nominal [lindex [dict get [yards::mc::nominal_draws $work 1 ""] $full] 0]
set sigma [dict get $nfet sigma]
set vector "@m.xdut.x0.msky130_fd_pr__nfet_01v8\[delvto\]"
set gated [file join $tmp gated.spice]
set text {}
foreach line [split [yards::read_file $netlist] \n] {
    if {[lindex $line 0] eq "X0"} {
        set gate [lindex $line 2]
        set line [lreplace $line 2 2 x0_gate]
        lappend text [join $line " "] "Vgate x0_gate $gate 0"
    } else {
        lappend text $line
    }
}
yards::write_file $gated [join $text \n]
set own {}
set shifted {}
foreach sign {1 -1} name {p m} {
    lappend own [join [list "alter $vector = [expr {$nominal + $sign * $sigma}]" \
        [yards::char::point_block $full $group $side $slew $load $tmax $stretch own$name] "alter $vector = $nominal"] \n]
    lappend shifted [join [list "alter @v.xdut.vgate\[dc\] = [expr {-$sign * $sigma}]" \
        [yards::char::point_block $full $group $side $slew $load $tmax $stretch gate$name] "alter @v.xdut.vgate\[dc\] = 0"] \n]
}
set decks {}
foreach {deckName path blocks} [list offsets $netlist [lrange [yards::mc::offset_blocks $full $group $side $slew $load $tmax $stretch \
        0.0 $devices [list $nominal 0.0]] 0 1] own $netlist $own gate $gated $shifted] {
    set frame [yards::char::deck_frame $full $path]
    dict set frame POINTS [join $blocks \n\n]
    dict set frame PASS "X0 moved by one sigma"
    lappend decks [yards::decks::make x0.$deckName nominal.sp $frame [list $path]]
}
set moved [yards::runner::run $decks -jobs 2 -label "X0 offset decks"]
set reference [yards::char::slowest [dict get $work $full] $group $slew $load]
proc half_difference {results deck plus minus} {
    global full group slew load reference
    set values {}
    foreach id [list $plus $minus] {
        lappend values [yards::mc::offset_value [dict get $results $deck] $id $full $group $slew $load $reference cell_fall]
    }
    expr {([lindex $values 0] - [lindex $values 1]) / 2.0}
}
set byBlocks [half_difference $moved x0.offsets kp0.0.0 km0.0.0]
set byDelvto [half_difference $moved x0.own ownp ownm]
set byGate [half_difference $moved x0.gate gatep gatem]
puts "inv_1 X0 one sigma ([format %.2f [expr {$sigma * 1e3}]] mV), cell_fall at $slew ns and $load pF: second method [format %.4f [expr {$byBlocks * 1e3}]] ps, delvto [format %.4f [expr {$byDelvto * 1e3}]] ps, gate source [format %.4f [expr {$byGate * 1e3}]] ps"

test montecarlo-delvto-1 {moving X0's delvto and shifting its gate by one sigma differ by more than 10 %} -body {
    expr {abs($byDelvto / $byGate - 1.0) > 0.10}
} -result 1

test montecarlo-delvto-2 {the second method's blocks move X0 as its delvto does, within 0.1 %} -body {
    expr {abs($byBlocks / $byDelvto - 1.0) < 0.001}
} -result 1

# sample 2 run in a session after sample 1, against a fresh deck that carries its seed
set session [yards::mc::sample_deck $work $plan {1 2} 11]
set fresh [yards::mc::sample_deck $work $plan {2} 11]
set text [dict get $fresh text]
regsub {setseed 649011002\nmc_source\n} $text "" text
set fresh [dict create name fresh.11002 text [string map {".temp " ".option seed=649011002\n.temp "} $text] includes [dict get $fresh includes]]
set compared [yards::runner::run [list $session $fresh] -jobs 2 -label "session against fresh deck"]

proc sample_entries {results deck sample} {
    set entries {}
    dict for {id values} [dict get $results $deck] {
        if {$id eq "d$sample" || [string match $sample.* $id]} {
            dict set entries $id $values
        }
    }
    return $entries
}

test montecarlo-session-1 {draws and delays of sample 11002 equal a fresh deck with its seed to every printed digit} -body {
    set one [sample_entries $compared sample.11.inv_1.1-2 2]
    set two [sample_entries $compared fresh.11002 2]
    list [expr {[dict size $one] > 1}] [expr {$one eq $two}]
} -result {1 1}

test montecarlo-session-2 {sample 11001 differs from sample 11002 in its draws} -body {
    expr {[dict get $compared sample.11.inv_1.1-2 d1] ne [dict get $compared sample.11.inv_1.1-2 d2]}
} -result 1

test montecarlo-run-4 {twelve samples of inv_1: distinct, none nominal, sigma above zero, plain deviation kept} -body {
    set result [yards::mc::run $work 12 11 ci 2 ""]
    set group [lindex [dict get $result $full groups] 0]
    set verdict [dict get $group missing]
    if {$verdict eq ""} {
        set tables [dict get $group sigma tables]
        lassign [yards::mc::extremes $tables] least most
        set verdict [expr {[lindex $least 0] > 0 ? "" : "a sigma of zero"}]
        if {![dict exists $group sigma plain cell_rise]} {
            set verdict "no plain deviation"
        }
    }
    set verdict
} -result {}

file delete -force $tmp
cleanupTests
