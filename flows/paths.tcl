#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require yards

# options
set usage "usage: tclsh flows/paths.tcl -lib LIB -netlists DIR ?-out DIR? ?-jobs N? ?-design FILE? ?-top NAME?\
    ?-slew NS? ?-load PF? ?-limit PCT? ?-models FILE? ?-section NAME? ?-step S?"
set options [dict create \
    -lib "" -netlists "" -out [yards::build_dir paths] -jobs 1 \
    -design [file join $root tests cases paths_design.v] -top paths_design \
    -slew 0.0531329 -load 0.005 -limit 10 \
    -models [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech combined sky130.lib.spice] \
    -section tt -step 2e-12]
if {[llength $argv] % 2} {
    puts stderr "paths: options come in pairs: $argv\n$usage"
    exit 2
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "paths: unknown option $name\n$usage"
        exit 2
    }
    dict set options $name $value
}
foreach name {-lib -netlists} {
    if {[dict get $options $name] eq ""} {
        puts stderr "paths: $name is required\n$usage"
        exit 2
    }
}
foreach name {-jobs} {
    if {![string is integer -strict [dict get $options $name]] || [dict get $options $name] < 1} {
        puts stderr "paths: $name must be a positive count"
        exit 2
    }
}
foreach name {-slew -load -limit -step} {
    if {![string is double -strict [dict get $options $name]] || [dict get $options $name] <= 0} {
        puts stderr "paths: $name must be a positive number"
        exit 2
    }
}

proc fail {message} {
    puts stderr "paths: FAIL: $message"
    exit 1
}

proc run_tool {log environment args} {
    global env
    foreach {name value} $environment {
        set env($name) $value
    }
    set status [catch {exec {*}$args >& $log} message options]
    foreach {name value} $environment {
        unset env($name)
    }
    if {!$status} {
        return ""
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            return "exit [lindex $code 2]"
        }
        CHILDKILLED {
            return "killed by [lindex $code 2]"
        }
        POSIX {
            fail "[lindex $args 0] did not run: $message"
        }
    }
    return $message
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# tools and inputs
foreach tool {yosys sta ngspice} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set out [file normalize [dict get $options -out]]
file mkdir $out
set library_path [file normalize [dict get $options -lib]]
set netlists [file normalize [dict get $options -netlists]]
set top [dict get $options -top]
set mapped [file join $out $top.v]
foreach path [list $library_path [dict get $options -design] [dict get $options -models]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {[catch {yards::merge::check $library_path} message]} {
    fail [regsub {^yards: } $message {}]
}

# mapping
set status [run_tool [file join $out map.log] [list \
    YARDS_MAP_LIB $library_path YARDS_MAP_RTL [file normalize [dict get $options -design]] \
    YARDS_MAP_TOP $top YARDS_MAP_NETLIST $mapped] \
    yosys -q -c [file join $root flows map.tcl]]
set text [read_text [file join $out map.log]]
if {$status ne "" || ![regexp {yards_map equivalence proved} $text]} {
    set reason [yards::paths::map_failure $text $library_path]
    fail "[expr {$reason eq "" ? "yosys mapping or its checks failed ([expr {$status eq "" ? "exit 0" : $status}])" : $reason}], see [file join $out map.log]"
}

# timing and sdf
foreach mode {time sdf pocv} {
    set log [file join $out sta_$mode.log]
    set status [run_tool $log [list \
        YARDS_PATHS_MODE $mode YARDS_PATHS_LIB $library_path YARDS_PATHS_NETLIST $mapped \
        YARDS_PATHS_TOP $top YARDS_PATHS_OUT $out \
        YARDS_PATHS_SLEW [dict get $options -slew] YARDS_PATHS_LOAD [dict get $options -load]] \
        sta -no_init -no_splash -exit [file join $root sta paths.tcl]]
    set text [read_text $log]
    if {$status ne "" || ![regexp "yards_paths_sta $mode done" $text]} {
        fail "sta ($mode) failed ([expr {$status eq "" ? "exit 0" : $status}]), see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(warning|error)} $line]} {
            fail "sta ($mode) printed '$line'"
        }
    }
}
set text [read_text [file join $out sta_sdf.log]]
if {![regexp -line {^-+\n\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $text -> total annotated missing] || $missing != 0 || $annotated == 0} {
    fail "sdf read back did not annotate every arc, see [file join $out sta_sdf.log]"
}

# paths and their vectors
if {[catch {
    set library [yards::liberty::read_library $library_path]
    set netlist [yards::paths::bind $library [yards::paths::read_netlist $mapped]]
    set paths [yards::paths::read_sta_paths [file join $out sta_paths.txt]]
    set sigmas [yards::paths::compare_sigmas $paths [yards::paths::read_sta_sigmas [file join $out sta_sigma.txt]] \
        $library $yards::paths::sigma_limit]
} message]} {
    fail $message
}
if {[catch {yards::paths::header_number $library nom_voltage} vdd]} {
    fail $vdd
}
set runs {}
set unsensitised {}
set cache {}
foreach path $paths {
    if {[catch {yards::paths::side_states $netlist $path cache} found]} {
        fail $found
    }
    if {[llength $found] == 0} {
        lappend unsensitised $path
        continue
    }
    set launch_edge [dict get $path launch_edge]
    set end_edge [dict get $path end_edge]
    if {[catch {
        set thresholds [dict create \
            trigger_pct [yards::paths::header_number $library input_threshold_pct_$launch_edge] \
            target_pct [yards::paths::header_number $library output_threshold_pct_$end_edge]]
    } message]} {
        fail $message
    }
    foreach state $found {
        lappend runs [dict merge $path $thresholds [dict create \
            index [expr {[llength $runs] + 1}] path [dict get $path index] vector [dict get $state vector]]]
    }
}

# playback decks, one per job
set slew_seconds [expr {[dict get $options -slew] * 1e-9}]
if {[catch {
    set settings [dict create \
        models [file normalize [dict get $options -models]] section [dict get $options -section] \
        netlists $netlists load [dict get $options -load] vdd $vdd \
        temperature [yards::paths::header_number $library nom_temperature] \
        ramp_rise [yards::paths::ramp_time $library $slew_seconds rise] \
        ramp_fall [yards::paths::ramp_time $library $slew_seconds fall] \
        step [dict get $options -step] start 5e-11]
} message]} {
    fail $message
}
set template [read_text [file join $root templates path.sp]]
set jobs [expr {min([dict get $options -jobs], max(1, [llength $runs]))}]
set groups [lrepeat $jobs {}]
set position 0
foreach run $runs {
    lset groups [expr {$position % $jobs}] end+1 $run
    incr position
}
set channels {}
set here [pwd]
for {set job 0} {$job < $jobs} {incr job} {
    set folder [file join $out spice run[expr {$job + 1}]]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    if {[catch {yards::paths::build_deck $template $netlist [lindex $groups $job] $settings} deck]} {
        fail $deck
    }
    write_text [file join $folder path.sp] $deck
    cd $folder
    lappend channels [open "|ngspice -b path.sp >& log.txt" w] $folder
    cd $here
}
set logs ""
foreach {channel folder} $channels {
    if {[catch {close $channel} message]} {
        fail "ngspice in $folder failed: $message"
    }
    append logs [read_text [file join $folder log.txt]]
}

# comparison
if {[catch {
    set delays [yards::paths::parse_spice_delays $logs [lmap run $runs {dict get $run index}]]
} message]} {
    fail $message
}
if {[catch {yards::paths::slowest_runs $runs $delays} slowest]} {
    fail $slowest
}
set rows {}
dict for {index entry} $slowest {
    set measured [dict get $entry measured]
    lappend rows [list $index [dict get $entry run delay] \
        [expr {[lindex $measured 0] eq "delay" ? [lindex $measured 1] : $measured}]]
}
if {[catch {yards::paths::compare $rows [dict get $options -limit]} result]} {
    fail $result
}

# report
set lines {}
lappend lines "library: $library_path"
lappend lines "netlists: $netlists"
lappend lines "design: [dict get $options -design] mapped to $mapped"
lappend lines [format "input slew %s ns (full ramp %.4f ns rise, %.4f ns fall), output load %s pF, models %s %s, %s C, %s V" \
    [dict get $options -slew] [expr {[dict get $settings ramp_rise] * 1e9}] [expr {[dict get $settings ramp_fall] * 1e9}] \
    [dict get $options -load] [dict get $settings models] [dict get $settings section] \
    [dict get $settings temperature] $vdd]
lappend lines "limit: [dict get $options -limit]% per path, error = (sta - ngspice) / ngspice at the slowest side state of the path"
lappend lines ""
lappend lines [format "%-5s %9s %9s %8s  %-6s %6s %-24s %s" path sta_ps spice_ps error_% result states side_inputs pins]
foreach row [dict get $result results] {
    set entry [dict get $slowest [dict get $row name]]
    set run [dict get $entry run]
    set vector [join [lmap {net value} [dict get $run vector] {string cat $net = $value}] ,]
    if {[dict get $row spice] eq ""} {
        set spice "-"
        set error [dict get $row note]
    } else {
        set spice [format %.2f [expr {[dict get $row spice] * 1e12}]]
        set error [format %+.2f [dict get $row error]]
    }
    lappend lines [format "%-5s %9.2f %9s %8s  %-6s %6d %-24s %s" [dict get $row name] \
        [expr {[dict get $row sta] * 1e12}] $spice $error \
        [expr {[dict get $row pass] ? "pass" : "FAIL"}] [dict get $entry count] $vector [yards::paths::path_name $run]]
}
lappend lines "" [format "path sigma in POCV mode (ps), against the root sum of squares of the stage sigmas in the report and of the library tables, limit %.2f ps:" \
    [expr {$yards::paths::sigma_limit * 1e12}]]
lappend lines [format "%-5s %9s %9s %9s %9s %6s  %-6s %s" path mean_ps sigma_ps stages_ps tables_ps stages result pins]
foreach row [dict get $sigmas rows] {
    lappend lines [format "%-5s %9.2f %9.4f %9.4f %9.4f %6d  %-6s %s" [dict get $row index] \
        [expr {[dict get $row mean] * 1e12}] [expr {[dict get $row sigma] * 1e12}] \
        [expr {[dict get $row stages] * 1e12}] [expr {[dict get $row hand] * 1e12}] [dict get $row count] \
        [expr {[dict get $row pass] ? "pass" : "FAIL"}] [dict get $row name]]
}
set states [list "" "side states played back (ps, or the reason a run gave none):"]
foreach run $runs {
    set measured [dict get $delays [dict get $run index]]
    lappend states [format "  path %-5s %10s  %s" [dict get $run path] \
        [expr {[lindex $measured 0] eq "delay" ? [format %.2f [expr {[lindex $measured 1] * 1e12}]] : [lindex $measured 1]}] \
        [join [lmap {net value} [dict get $run vector] {string cat $net = $value}] ,]]
}
lappend lines ""
set worst [dict get $result worst]
if {$worst ne ""} {
    lappend lines [format "worst: path %s, %+.2f%% (sta %.2f ps, ngspice %.2f ps)" [dict get $worst name] \
        [dict get $worst error] [expr {[dict get $worst sta] * 1e12}] [expr {[dict get $worst spice] * 1e12}]]
}
foreach path $unsensitised {
    lappend lines "not sensitised: path [dict get $path index] [yards::paths::path_name $path]"
}
set failed [expr {[dict get $result failures] + [llength $unsensitised] + [dict get $sigmas failures]}]
lappend lines "paths: [llength $paths] timed, [dict size $slowest] played back in [llength $runs] side states, [llength $unsensitised] not sensitised, [dict get $result failures] failed"
lappend lines "sigmas: [llength [dict get $sigmas rows]] compared, [dict get $sigmas failures] failed"
lappend lines "result: [expr {$failed ? "FAIL" : "pass"}]"
write_text [file join $out report.txt] "[join [concat $lines $states] \n]\n"
puts [join $lines \n]

if {$failed} {
    fail "$failed checks of [llength $paths] paths missed, see [file join $out report.txt]"
}
