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
    list [yards::mc::judge_ratio 0.6701] [yards::mc::judge_ratio 0.6699] \
        [yards::mc::judge_ratio 1.4999] [yards::mc::judge_ratio 1.5001] [yards::mc::judge_ratio 1.0]
} -result {{} {ratio 0.670 below 0.67} {} {ratio 1.500 above 1.5} {}}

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

test montecarlo-run-1 {the sample decks carry seeds S times 1000 plus k} -body {
    set plan [dict create $full [yards::mc::items_of [dict get $work $full] 0 [lindex [dict get $work $full groups] 0] 0.0231 0.0013]]
    set seeds {}
    foreach sample {1 2 3} {
        set deck [yards::mc::sample_deck $work $plan $sample 11]
        regexp {\.option seed=(\d+)} [dict get $deck text] -> seed
        lappend seeds $seed
    }
    set seeds
} -result {11001 11002 11003}

test montecarlo-run-2 {four samples of inv_1: distinct, none nominal, sigma above zero} -body {
    set result [yards::mc::run $work 4 11 ci 2 ""]
    set group [lindex [dict get $result $full groups] 0]
    set verdict [dict get $group missing]
    if {$verdict eq ""} {
        set tables [dict get $group sigma tables]
        lassign [yards::mc::extremes $tables] least most
        set verdict [expr {[lindex $least 0] > 0 ? "" : "a sigma of zero"}]
    }
    set verdict
} -result {}

file delete -force $tmp
cleanupTests
