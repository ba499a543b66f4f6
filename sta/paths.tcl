# Run as: sta -no_init -no_splash -exit sta/paths.tcl, with YARDS_PATHS_*
# settings in the environment (see flows/paths.tcl).

foreach name {MODE LIB NETLIST TOP OUT} {
    if {![info exists env(YARDS_PATHS_$name)]} {
        puts "Error: YARDS_PATHS_$name is not set"
        exit 1
    }
    set setting([string tolower $name]) $env(YARDS_PATHS_$name)
}

# Set POCV before read_liberty, since OpenSTA 3.1 takes the sigma tables only
# when the mode comes first. Set after it, report_checks crashed (exit 139).
if {$setting(mode) eq "pocv"} {
    sta::set_pocv_mode normal
}
read_liberty $setting(lib)
read_verilog $setting(netlist)
link_design $setting(top)

if {$setting(mode) eq "sdf"} {
    read_sdf [file join $setting(out) $setting(top).sdf]
    report_annotated_delay -report_unannotated
    puts "yards_paths_sta sdf done"
    exit 0
}

if {$setting(mode) ni {time pocv}} {
    puts "Error: mode $setting(mode) is not time, sdf or pocv"
    exit 1
}
foreach name {SLEW LOAD} {
    if {![info exists env(YARDS_PATHS_$name)]} {
        puts "Error: YARDS_PATHS_$name is not set"
        exit 1
    }
}

# inputs and loads
set_input_transition $env(YARDS_PATHS_SLEW) [all_inputs]
set_load $env(YARDS_PATHS_LOAD) [all_outputs]

# Net loads must come from pin capacitance alone, so a wire load model picked
# up from the library header is refused.
foreach net [get_nets *] {
    set name [get_full_name $net]
    with_output_to_variable text [list report_net -digits 6 $name]
    if {![regexp {Wire capacitance: ([-0-9.e]+)} $text -> wire] || $wire != 0} {
        puts "Error: net $name has wire capacitance '[expr {[info exists wire] ? $wire : "unread"}]'"
        exit 1
    }
}

# every path, each launch edge
proc path_ends {input edge limit} {
    set ends [find_timing_paths -${edge}_from [get_ports $input] -to [all_outputs] \
        -unconstrained -group_path_count $limit -endpoint_path_count $limit]
    if {[llength $ends] >= $limit} {
        puts "Error: $input $edge reaches the limit of $limit paths"
        exit 1
    }
    return $ends
}

proc path_points {end} {
    set points {}
    foreach point [get_property $end points] {
        set pin [get_full_name [get_property $point pin]]
        set mark [$point edge]
        if {$mark eq "^"} {
            set direction rise
        } elseif {$mark eq "v"} {
            set direction fall
        } else {
            puts "Error: edge '$mark' at $pin is neither rise nor fall"
            exit 1
        }
        lappend points [list $pin $direction [$point arrival]]
    }
    return $points
}

set limit 10000
set lines [list "yards_paths 1"]
set index 0
set inputs {}
foreach port [all_inputs] {
    lappend inputs [get_full_name $port]
}
set inputs [lsort $inputs]

if {$setting(mode) eq "pocv"} {
    # The late arrival is the mean plus the quantile times the path sigma, so
    # the arrivals at quantiles 0, 1 and 3 give the mean and the sigma, and the
    # third checks that the arrival is linear in the quantile.
    sta::set_report_path_format full
    sta::set_report_path_digits 6
    sta::set_report_path_fields 1 0 0 1 1 0 1 0
    set arrivals {}
    foreach quantile {1 3 0} {
        sta::set_pocv_quantile $quantile
        foreach input $inputs {
            foreach edge {rise fall} {
                foreach end [path_ends $input $edge $limit] {
                    set points [path_points $end]
                    set key [lmap point $points {lrange $point 0 1}]
                    dict set arrivals $key $quantile [lindex $points end 2]
                    if {$quantile == 0} {
                        with_output_to_variable text [list sta::report_path_end $end]
                        dict set arrivals $key report $text
                    }
                }
            }
        }
    }
    set lines [list "yards_sigma 1" [list units [sta::unit_scale time] [sta::unit_scale capacitance]]]
    dict for {key entry} $arrivals {
        foreach name {0 1 3 report} {
            if {![dict exists $entry $name]} {
                puts "Error: path [join [lmap point $key {join $point {}}]] is missing at quantile $name"
                exit 1
            }
        }
        set mean [dict get $entry 0]
        set sigma [expr {[dict get $entry 1] - $mean}]
        set late [expr {$mean + 3.0 * $sigma}]
        if {abs([dict get $entry 3] - $late) > 1e-15 + 1e-6 * abs($late)} {
            puts "Error: arrival at quantile 3 is [dict get $entry 3], not mean $mean plus three sigma $sigma"
            exit 1
        }
        lappend lines [list path $key [format %.6e $mean] [format %.6e $sigma]]
        foreach line [split [string trimright [dict get $entry report] \n] \n] {
            lappend lines "| $line"
        }
    }
    lappend lines [list count [dict size $arrivals]]
    set channel [open [file join $setting(out) sta_sigma.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts "yards_paths_sta pocv done"
    exit 0
}

foreach input $inputs {
    foreach edge {rise fall} {
        foreach end [path_ends $input $edge $limit] {
            set points [lmap point [path_points $end] {lreplace $point 2 2 [format %.6e [lindex $point 2]]}]
            incr index
            lappend lines [concat [list path $index [lindex $points 0 0] [lindex $points 0 1] \
                [lindex $points end 0] [lindex $points end 1] [format %.6e [$end data_arrival_time]]] $points]
        }
    }
}
lappend lines "count $index"

set channel [open [file join $setting(out) sta_paths.txt] w]
puts $channel [join $lines \n]
close $channel

write_sdf -no_timestamp [file join $setting(out) $setting(top).sdf]
puts "yards_paths_sta time done"
