# Run as: sta -no_init -no_splash -exit sta/paths.tcl, with YARDS_PATHS_*
# settings in the environment (see flows/paths.tcl).

foreach name {MODE LIB NETLIST TOP OUT} {
    if {![info exists env(YARDS_PATHS_$name)]} {
        puts "Error: YARDS_PATHS_$name is not set"
        exit 1
    }
    set setting([string tolower $name]) $env(YARDS_PATHS_$name)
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

if {$setting(mode) ne "time"} {
    puts "Error: mode $setting(mode) is neither time nor sdf"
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
set limit 10000
set lines [list "yards_paths 1"]
set index 0
set inputs {}
foreach port [all_inputs] {
    lappend inputs [get_full_name $port]
}
foreach input [lsort $inputs] {
    foreach edge {rise fall} {
        set ends [find_timing_paths -${edge}_from [get_ports $input] -to [all_outputs] \
            -unconstrained -group_path_count $limit -endpoint_path_count $limit]
        if {[llength $ends] >= $limit} {
            puts "Error: $input $edge reaches the limit of $limit paths"
            exit 1
        }
        foreach end $ends {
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
                lappend points [list $pin $direction [format %.6e [$point arrival]]]
            }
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
