namespace eval yards::paths {
    variable limit_inputs 16
    variable power_nets {VGND vgnd VNB vgnd VPB vpwr VPWR vpwr}
    variable sigma_limit 1e-14
}

# library header and pins

proc yards::paths::header_number {library name} {
    set found [yards::liberty::attrs $library $name]
    if {[llength $found] == 0} {
        error "liberty: header has no $name"
    }
    set value [lindex $found end]
    if {![string is double -strict $value]} {
        error "liberty: header $name is '$value', not a number"
    }
    return $value
}

# The threshold-to-threshold time is the slew times the derate, and the ramp
# spans the whole swing.
proc yards::paths::ramp_time {library slew edge} {
    set lower [header_number $library slew_lower_threshold_pct_$edge]
    set upper [header_number $library slew_upper_threshold_pct_$edge]
    set derate [header_number $library slew_derate_from_library]
    if {$upper <= $lower} {
        error "liberty: slew thresholds $lower and $upper for $edge are not ordered"
    }
    return [expr {$slew * $derate * 100.0 / ($upper - $lower)}]
}

proc yards::paths::cell_pins {library cell} {
    set found [yards::liberty::groups $library cell $cell]
    if {[llength $found] == 0} {
        error "liberty: the library holds no cell $cell"
    }
    if {[llength $found] > 1} {
        error "liberty: cell $cell appears [llength $found] times"
    }
    set pins {}
    foreach group [yards::liberty::groups [lindex $found 0] pin] {
        set record {}
        foreach key {direction function three_state} {
            dict set record $key [yards::liberty::attr $group $key ""]
        }
        dict set pins [lindex [dict get $group args] 0] $record
    }
    if {[dict size $pins] == 0} {
        error "liberty: cell $cell has no pin"
    }
    return $pins
}

proc yards::paths::pins_of {netlist cell direction} {
    set pins {}
    dict for {pin record} [dict get $netlist cells $cell] {
        if {[dict get $record direction] eq $direction} {
            lappend pins $pin
        }
    }
    return $pins
}

proc yards::paths::input_pins {netlist cell} {
    return [pins_of $netlist $cell input]
}

proc yards::paths::output_pins {netlist cell} {
    return [pins_of $netlist $cell output]
}

# reason a Yosys mapping stopped, empty when the log names none
proc yards::paths::map_failure {text library} {
    if {[regexp {Module `\\?([^']+)' referenced in module `\\?[^']+' in cell `\\?([^']+)' is not part of the design} \
            $text -> cell instance]} {
        return "the design places $cell (instance $instance), which $library does not hold"
    }
    if {[regexp -line {^ERROR: (.*)$} $text -> message]} {
        return "yosys: [string trim $message]"
    }
    return ""
}

# mapped netlist

proc yards::paths::read_netlist {path} {
    if {![file readable $path]} {
        error "netlist: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse_netlist $text $path]
}

proc yards::paths::parse_netlist {text {source netlist}} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set identifier {[A-Za-z_][A-Za-z0-9_$]*}

    set module ""
    set inputs {}
    set outputs {}
    set wires {}
    set instances {}
    set assigns {}
    set ended 0
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {$ended} {
            if {$statement eq "endmodule"} {
                error "$source: more than one module"
            }
            error "$source: text after endmodule: '$statement'"
        }
        if {[string match "endmodule*" $statement]} {
            set ended 1
            set statement [string trim [string range $statement 9 end]]
            if {$statement ne ""} {
                error "$source: more than one module"
            }
            continue
        }
        if {[regexp "^module ($identifier) ?\\((.*)\\)$" $statement -> name ports]} {
            if {$module ne ""} {
                error "$source: more than one module"
            }
            set module $name
            continue
        }
        if {$module eq ""} {
            error "$source: statement before module: '$statement'"
        }
        if {[regexp "^(input|output|wire|inout) (.*)$" $statement -> kind names]} {
            foreach name [split $names ,] {
                set name [string trim $name]
                if {![regexp "^$identifier$" $name]} {
                    error "$source: cannot read $kind '$name' (only scalar plain names are read)"
                }
                switch -- $kind {
                    input {lappend inputs $name}
                    output {lappend outputs $name}
                    wire {lappend wires $name}
                    inout {error "$source: inout $name is not supported"}
                }
            }
            continue
        }
        if {[regexp "^assign ($identifier) ?= ?($identifier|1'\[bhd\]\[01\])$" $statement -> left right]} {
            lappend assigns $left $right
            continue
        }
        if {[regexp "^($identifier) ($identifier) ?\\((.*)\\)$" $statement -> cell name body]} {
            set connections {}
            set rest [string trim $body]
            while {$rest ne ""} {
                if {![regexp "^\\.($identifier) ?\\( ?($identifier|1'\[bhd\]\[01\]) ?\\) ?(,|$)(.*)$" $rest -> pin net comma rest]} {
                    error "$source: cannot read connections of $name: '$rest'"
                }
                set rest [string trim $rest]
                if {[dict exists $connections $pin]} {
                    error "$source: pin $pin of $name connected twice"
                }
                dict set connections $pin $net
            }
            if {[dict exists $instances $name]} {
                error "$source: instance $name appears twice"
            }
            dict set instances $name [dict create cell $cell pins $connections]
            continue
        }
        error "$source: cannot read '$statement'"
    }
    if {$module eq ""} {
        error "$source: no module"
    }
    if {!$ended} {
        error "$source: no endmodule"
    }
    if {[llength $inputs] == 0 || [llength $outputs] == 0} {
        error "$source: module $module needs inputs and outputs"
    }
    return [resolve_nets [dict create module $module inputs $inputs outputs $outputs \
        wires $wires instances $instances assigns $assigns] $source]
}

# nets joined by assigns

proc yards::paths::resolve_nets {netlist source} {
    set parent {}
    set constants {}
    foreach {left right} [dict get $netlist assigns] {
        if {[string match "1'*" $right]} {
            dict set constants $left [string index $right end]
            continue
        }
        dict set parent $left $right
    }
    set ports [concat [dict get $netlist inputs] [dict get $netlist outputs]]
    set declared [concat $ports [dict get $netlist wires]]
    foreach {left right} [dict get $netlist assigns] {
        foreach net [list $left $right] {
            if {![string match "1'*" $net] && $net ni $declared} {
                error "$source: net $net of an assign is not declared"
            }
        }
    }
    set groups {}
    foreach net [lsort -unique [concat $ports [dict get $netlist wires] [dict keys $parent] [dict values $parent]]] {
        set root $net
        set seen {}
        while {[dict exists $parent $root]} {
            if {$root in $seen} {
                error "$source: assigns form a loop at $root"
            }
            lappend seen $root
            set root [dict get $parent $root]
        }
        dict lappend groups $root $net
    }
    set rename {}
    dict for {root members} $groups {
        set named {}
        foreach member $members {
            if {$member in $ports} {
                lappend named $member
            }
        }
        if {[llength $named] > 1} {
            error "$source: ports [join $named {, }] are joined by assigns"
        }
        set name [expr {[llength $named] ? [lindex $named 0] : $root}]
        foreach member $members {
            dict set rename $member $name
        }
    }
    set nodes {}
    foreach net [dict values $rename] {
        dict set nodes [string tolower $net] $net
    }
    foreach net [dict values $rename] {
        if {[dict get $nodes [string tolower $net]] ne $net} {
            error "$source: nets $net and [dict get $nodes [string tolower $net]] differ only in case"
        }
    }

    set instances {}
    dict for {name instance} [dict get $netlist instances] {
        set pins {}
        dict for {pin net} [dict get $instance pins] {
            if {[string match "1'*" $net]} {
                dict set pins $pin [string index $net end]
            } elseif {[dict exists $rename $net]} {
                dict set pins $pin [dict get $rename $net]
            } else {
                error "$source: net $net of $name/$pin is not declared"
            }
        }
        dict set instances $name [dict create cell [dict get $instance cell] pins $pins]
    }
    set tied {}
    dict for {net value} $constants {
        if {![dict exists $rename $net]} {
            error "$source: assigned net $net is not declared"
        }
        dict set tied [dict get $rename $net] $value
    }
    dict set netlist instances $instances
    dict set netlist constants $tied
    dict unset netlist assigns
    return $netlist
}

# library check and instance order

proc yards::paths::bind {library netlist} {
    set cells {}
    dict for {name instance} [dict get $netlist instances] {
        set cell [dict get $instance cell]
        if {[dict exists $cells $cell]} {
            continue
        }
        if {[llength [yards::liberty::groups $library cell $cell]] == 0} {
            error "netlist: instance $name is a $cell, which the library does not hold"
        }
        dict set cells $cell [cell_pins $library $cell]
    }
    dict set netlist cells $cells

    set drivers {}
    foreach net [dict get $netlist inputs] {
        dict set drivers $net [list port $net]
    }
    dict for {net value} [dict get $netlist constants] {
        if {[dict exists $drivers $net]} {
            error "netlist: net $net is tied and also driven"
        }
        dict set drivers $net [list tie $value]
    }
    dict for {name instance} [dict get $netlist instances] {
        set cell [dict get $instance cell]
        set pins [dict get $instance pins]
        foreach pin [concat [input_pins $netlist $cell] [output_pins $netlist $cell]] {
            if {![dict exists $pins $pin]} {
                error "netlist: pin $pin of $name ($cell) is not connected"
            }
        }
        dict for {pin net} $pins {
            if {![dict exists $cells $cell $pin]} {
                error "netlist: $cell has no pin $pin (instance $name)"
            }
            set direction [dict get $cells $cell $pin direction]
            if {$direction eq "output"} {
                if {$net in {0 1}} {
                    error "netlist: output $name/$pin is tied to a constant"
                }
                if {[dict exists $drivers $net]} {
                    error "netlist: net $net has two drivers"
                }
                if {[dict get $cells $cell $pin function] eq ""} {
                    error "liberty: $cell/$pin has no function"
                }
                dict set drivers $net [list pin $name $pin]
            } elseif {$direction ne "input"} {
                error "netlist: $cell/$pin is $direction, which is not supported"
            }
        }
    }
    foreach net [dict get $netlist outputs] {
        if {![dict exists $drivers $net]} {
            error "netlist: output $net has no driver"
        }
    }

    # functions checked early
    dict for {cell pins} $cells {
        dict for {pin record} $pins {
            foreach key {function three_state} {
                if {[dict get $record $key] ne ""} {
                    yards::arcs::compile [dict get $record $key]
                }
            }
        }
    }

    # drivers before loads
    set order {}
    set done {}
    foreach net [dict get $netlist inputs] {
        dict set done $net 1
    }
    dict for {net value} [dict get $netlist constants] {
        dict set done $net 1
    }
    set pending [dict keys [dict get $netlist instances]]
    while {[llength $pending]} {
        set waiting {}
        foreach name $pending {
            set cell [dict get $netlist instances $name cell]
            set ready 1
            foreach pin [input_pins $netlist $cell] {
                set net [dict get $netlist instances $name pins $pin]
                if {$net ni {0 1} && ![dict exists $done $net]} {
                    if {![dict exists $drivers $net]} {
                        error "netlist: net $net at $name/$pin has no driver"
                    }
                    set ready 0
                }
            }
            if {$ready} {
                lappend order $name
                foreach pin [output_pins $netlist $cell] {
                    dict set done [dict get $netlist instances $name pins $pin] 1
                }
            } else {
                lappend waiting $name
            }
        }
        if {[llength $waiting] == [llength $pending]} {
            error "netlist: combinational loop through [join $waiting {, }]"
        }
        set pending $waiting
    }

    dict set netlist order $order
    dict set netlist drivers $drivers
    return $netlist
}

# net values for one vector

# An output reads x unless its three_state is surely 0, since an output that
# may float has no level to pass on.
proc yards::paths::simulate {netlist inputs} {
    set values {0 0 1 1}
    foreach net [dict get $netlist inputs] {
        if {![dict exists $inputs $net]} {
            error "simulate: input $net has no value"
        }
        dict set values $net [dict get $inputs $net]
    }
    dict for {net value} [dict get $netlist constants] {
        dict set values $net $value
    }
    foreach name [dict get $netlist order] {
        set instance [dict get $netlist instances $name]
        set cell [dict get $instance cell]
        set local {}
        foreach pin [input_pins $netlist $cell] {
            dict set local $pin [dict get $values [dict get $instance pins $pin]]
        }
        foreach pin [output_pins $netlist $cell] {
            set record [dict get $netlist cells $cell $pin]
            set value [yards::arcs::evaluate_ternary [dict get $record function] $local]
            set enable [dict get $record three_state]
            if {$enable ne "" && [yards::arcs::evaluate_ternary $enable $local] ne "0"} {
                set value x
            }
            dict set values [dict get $instance pins $pin] $value
        }
    }
    return $values
}

# sta path list

proc yards::paths::read_sta_paths {path} {
    if {![file readable $path]} {
        error "sta paths: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse_sta_paths $text $path]
}

proc yards::paths::parse_sta_paths {text {source "sta paths"}} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "yards_paths 1"} {
        error "$source: first line is not 'yards_paths 1'"
    }
    set paths {}
    set closed 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$closed} {
            error "$source: line $number follows the count line"
        }
        if {[catch {llength $line}]} {
            error "$source: line $number is not a list"
        }
        switch -- [lindex $line 0] {
            path {
                if {[llength $line] < 9} {
                    error "$source: line $number has too few fields"
                }
                lassign $line - index launch launchEdge endpoint endEdge delay
                set points [lrange $line 7 end]
                if {$index != [llength $paths] + 1} {
                    error "$source: line $number holds path $index out of order"
                }
                if {![string is double -strict $delay] || $delay <= 0} {
                    error "$source: path $index delay '$delay' is not a positive number"
                }
                foreach edge [list $launchEdge $endEdge] {
                    if {$edge ni {rise fall}} {
                        error "$source: path $index edge '$edge' is not rise or fall"
                    }
                }
                foreach point $points {
                    if {[llength $point] != 3 || [lindex $point 1] ni {rise fall}
                            || ![string is double -strict [lindex $point 2]]} {
                        error "$source: path $index point '$point' is not 'pin edge arrival'"
                    }
                }
                if {[lindex $points 0 0] ne $launch || [lindex $points 0 1] ne $launchEdge
                        || [lindex $points end 0] ne $endpoint || [lindex $points end 1] ne $endEdge} {
                    error "$source: path $index points do not run from $launch to $endpoint"
                }
                lappend paths [dict create index $index launch $launch launch_edge $launchEdge \
                    endpoint $endpoint end_edge $endEdge delay $delay points $points]
            }
            count {
                if {[llength $line] != 2 || [lindex $line 1] != [llength $paths]} {
                    error "$source: count line '$line' does not match [llength $paths] paths"
                }
                set closed 1
            }
            default {
                error "$source: cannot read line $number: '$line'"
            }
        }
    }
    if {!$closed} {
        error "$source: no count line, the list is cut short"
    }
    if {[llength $paths] == 0} {
        error "$source: no path"
    }
    return $paths
}

# path pins to cell hops

proc yards::paths::path_hops {netlist path} {
    set points [dict get $path points]
    set launch [dict get $path launch]
    set endpoint [dict get $path endpoint]
    set index [dict get $path index]
    if {$launch ni [dict get $netlist inputs]} {
        error "path $index starts at $launch, which is no primary input"
    }
    if {$endpoint ni [dict get $netlist outputs]} {
        error "path $index ends at $endpoint, which is no primary output"
    }
    set inner [lrange $points 1 end-1]
    if {[llength $inner] % 2} {
        error "path $index has an odd count of cell pins"
    }
    set hops {}
    set net $launch
    foreach {in out} $inner {
        lassign $in inPin inEdge
        lassign $out outPin outEdge
        if {![regexp {^(.+)/([^/]+)$} $inPin -> instance pin] || ![regexp {^(.+)/([^/]+)$} $outPin -> other outName]
                || $instance ne $other} {
            error "path $index: $inPin and $outPin are not pins of one instance"
        }
        if {![dict exists $netlist instances $instance]} {
            error "path $index: instance $instance is not in the netlist"
        }
        set cell [dict get $netlist instances $instance cell]
        if {$pin ni [input_pins $netlist $cell] || $outName ni [output_pins $netlist $cell]} {
            error "path $index: $inPin to $outPin is no input-to-output arc of $cell"
        }
        if {[dict get $netlist instances $instance pins $pin] ne $net} {
            error "path $index: $inPin is not on net $net"
        }
        set net [dict get $netlist instances $instance pins $outName]
        lappend hops [list $instance $pin $outName $inEdge $outEdge]
    }
    if {$net ne $endpoint} {
        error "path $index: last net $net is not the output $endpoint"
    }
    if {[llength $hops] == 0} {
        error "path $index passes no cell"
    }
    return $hops
}

proc yards::paths::vector_inputs {netlist launch bits} {
    set vector {}
    set bit 0
    foreach net [dict get $netlist inputs] {
        if {$net eq $launch} {
            continue
        }
        dict set vector $net [expr {($bits >> $bit) & 1}]
        incr bit
    }
    return $vector
}

# side input search

# With the launch input at x, a vector is refused when a side pin on the path
# reads x, since a hazard could reach the path there. Each vector kept is
# given with the count of nets it leaves at x and the side pin levels along
# the path.
proc yards::paths::candidates {netlist path {cacheVar ""}} {
    variable limit_inputs
    if {$cacheVar ne ""} {
        upvar 1 $cacheVar cache
    }
    set hops [path_hops $netlist $path]
    set launch [dict get $path launch]
    set sides [expr {[llength [dict get $netlist inputs]] - 1}]
    if {$sides + 1 > $limit_inputs} {
        error "sensitise: [expr {$sides + 1}] inputs, more than the $limit_inputs that the search covers"
    }
    set first [expr {[dict get $path launch_edge] eq "rise" ? 0 : 1}]

    set result {}
    for {set bits 0} {$bits < (1 << $sides)} {incr bits} {
        set key [list $launch $bits]
        if {![info exists cache] || ![dict exists $cache $key]} {
            set vector [vector_inputs $netlist $launch $bits]
            set states {}
            foreach value {x 0 1} {
                dict set states $value [simulate $netlist [dict replace $vector $launch $value]]
            }
            dict set cache $key [list $vector $states]
        }
        lassign [dict get $cache $key] vector states
        set unknown [dict get $states x]
        set before [dict get $states $first]
        set after [dict get $states [expr {1 - $first}]]

        set good 1
        set levels {}
        foreach hop $hops {
            lassign $hop instance pin outPin inEdge outEdge
            set pins [dict get $netlist instances $instance pins]
            foreach side [input_pins $netlist [dict get $netlist instances $instance cell]] {
                if {$side eq $pin} {
                    continue
                }
                set level [dict get $unknown [dict get $pins $side]]
                if {$level eq "x"} {
                    set good 0
                    break
                }
                lappend levels $instance/$side $level
            }
            if {!$good} {
                break
            }
            foreach {net edge} [list [dict get $pins $pin] $inEdge [dict get $pins $outPin] $outEdge] {
                set expected [expr {$edge eq "rise" ? {0 1} : {1 0}}]
                if {[list [dict get $before $net] [dict get $after $net]] ne $expected} {
                    set good 0
                    break
                }
            }
            if {!$good} {
                break
            }
        }
        if {!$good} {
            continue
        }
        set activity 0
        dict for {net value} $unknown {
            if {$value eq "x"} {
                incr activity
            }
        }
        lappend result [dict create vector $vector activity $activity levels $levels]
    }
    return $result
}

# The vector that leaves the fewest nets at x wins, the lowest one on ties.
proc yards::paths::sensitise {netlist path {cacheVar ""}} {
    if {$cacheVar ne ""} {
        upvar 1 $cacheVar cache
    }
    set best {}
    foreach candidate [candidates $netlist $path cache] {
        if {$best eq "" || [dict get $candidate activity] < [dict get $best activity]} {
            set best [dict create vector [dict get $candidate vector] activity [dict get $candidate activity]]
        }
    }
    return $best
}

# A library table holds the slowest side state of its arc, so a path is
# played back once for each set of side pin levels along it. Each set keeps
# the vector that sensitise would pick among those giving it.
proc yards::paths::side_states {netlist path {cacheVar ""}} {
    if {$cacheVar ne ""} {
        upvar 1 $cacheVar cache
    }
    set chosen {}
    foreach candidate [candidates $netlist $path cache] {
        set levels [dict get $candidate levels]
        if {![dict exists $chosen $levels]
                || [dict get $candidate activity] < [dict get $chosen $levels activity]} {
            dict set chosen $levels $candidate
        }
    }
    return [lsort -command {apply {{left right} {
        expr {[dict get $left activity] - [dict get $right activity]}
    }}} [dict values $chosen]]
}

# ngspice deck

proc yards::paths::node {net} {
    if {$net eq "0"} {
        return vgnd
    }
    if {$net eq "1"} {
        return vpwr
    }
    return n_$net
}

proc yards::paths::seconds {value} {
    return [format %.6e $value]
}

# one transient per path

proc yards::paths::build_deck {template netlist runs settings} {
    variable power_nets
    foreach key {models section netlists load vdd temperature ramp_rise ramp_fall step start} {
        if {![dict exists $settings $key]} {
            error "deck: setting $key is missing"
        }
        set $key [dict get $settings $key]
    }

    set includes {}
    set cells [lsort -unique [lmap name [dict get $netlist order] {dict get $netlist instances $name cell}]]
    set ports {}
    foreach cell $cells {
        set path [file join $netlists $cell.spice]
        dict set ports $cell [dict get [yards::netlist::read $path $cell] ports]
        lappend includes ".include \"[file normalize $path]\""
    }

    set instances {}
    foreach name [dict get $netlist order] {
        set instance [dict get $netlist instances $name]
        set cell [dict get $instance cell]
        set nodes {}
        foreach port [dict get $ports $cell] {
            if {[dict exists $instance pins $port]} {
                lappend nodes [node [dict get $instance pins $port]]
            } elseif {[dict exists $power_nets $port]} {
                lappend nodes [dict get $power_nets $port]
            } else {
                error "deck: port $port of $cell is neither a library pin nor a supply"
            }
        }
        foreach pin [dict keys [dict get $instance pins]] {
            if {$pin ni [dict get $ports $cell]} {
                error "deck: $cell netlist has no port $pin"
            }
        }
        lappend instances "x$name [join $nodes] $cell"
    }

    set sources {}
    foreach net [dict get $netlist inputs] {
        lappend sources "v_$net [node $net] 0 pwl(0 0 1e-9 0 2e-9 0 3e-9 0)"
    }
    set loads {}
    foreach net [dict get $netlist outputs] {
        lappend loads "c_$net [node $net] 0 [seconds [expr {$load * 1e-12}]]"
    }

    set control {}
    foreach run $runs {
        set index [dict get $run index]
        set launch [dict get $run launch]
        set edge [dict get $run launch_edge]
        set ramp [set ramp_$edge]
        set stop [expr {$start + $ramp + 5e-10 + 3.0 * [dict get $run delay]}]
        foreach net [dict get $netlist inputs] {
            if {$net eq $launch} {
                set low [expr {$edge eq "rise" ? 0.0 : $vdd}]
                set high [expr {$edge eq "rise" ? $vdd : 0.0}]
            } else {
                set low [expr {[dict get $run vector $net] * $vdd}]
                set high $low
            }
            lappend control "alter @v_$net\[pwl\] = \[ 0 $low [seconds $start] $low [seconds [expr {$start + $ramp}]] $high [seconds $stop] $high \]"
        }
        set trigger [expr {[dict get $run trigger_pct] * $vdd / 100.0}]
        set target [expr {[dict get $run target_pct] * $vdd / 100.0}]
        lappend control "tran [seconds $step] [seconds $stop] 0 [seconds $step]"
        lappend control "meas tran yards_$index trig v([node $launch]) val=$trigger $edge=1 targ v([node [dict get $run endpoint]]) val=$target [dict get $run end_edge]=1"
        lappend control "echo \"yards_path $index \$&yards_$index\""
        lappend control "destroy all"
    }

    return [string map [list \
        @MODELS@ "\"$models\"" @SECTION@ $section @TEMPERATURE@ $temperature @VDD@ $vdd \
        @INCLUDES@ [join $includes \n] @INSTANCES@ [join $instances \n] @SOURCES@ [join $sources \n] \
        @LOADS@ [join $loads \n] @CONTROL@ [join $control \n]] $template]
}

# measured delays by path

proc yards::paths::parse_spice_delays {text indices} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*yards_path\s+(\d+)\s*(.*)$} $line -> index value]} {
            continue
        }
        set value [string trim $value]
        if {[dict exists $found $index]} {
            error "ngspice output: path $index reported twice"
        }
        dict set found $index $value
    }
    set delays {}
    foreach index $indices {
        if {![dict exists $found $index]} {
            dict set delays $index [list error "no result line"]
        } elseif {![string is double -strict [dict get $found $index]]} {
            dict set delays $index [list error "measure failed ([dict get $found $index])"]
        } elseif {[dict get $found $index] <= 0} {
            dict set delays $index [list error "measured delay [dict get $found $index] is not positive"]
        } else {
            dict set delays $index [list delay [dict get $found $index]]
        }
        dict unset found $index
    }
    if {[dict size $found]} {
        error "ngspice output: unexpected paths [join [dict keys $found] {, }]"
    }
    return $delays
}

# The slowest side state of a path stands for it, and a failed run fails the
# path whatever its other side states gave.
proc yards::paths::slowest_runs {runs delays} {
    set result {}
    foreach run $runs {
        set path [dict get $run path]
        set index [dict get $run index]
        if {![dict exists $delays $index]} {
            error "slowest: run $index of path $path has no result"
        }
        set measured [dict get $delays $index]
        if {![dict exists $result $path]} {
            dict set result $path [dict create run $run measured $measured count 1]
            continue
        }
        dict set result $path count [expr {[dict get $result $path count] + 1}]
        set held [dict get $result $path measured]
        if {[lindex $held 0] eq "error"} {
            continue
        }
        if {[lindex $measured 0] eq "error" || [lindex $measured 1] > [lindex $held 1]} {
            dict set result $path run $run
            dict set result $path measured $measured
        }
    }
    return $result
}

# error against ngspice

proc yards::paths::compare {rows limit} {
    set results {}
    set worst ""
    set failures 0
    foreach row $rows {
        lassign $row name sta spice
        if {![string is double -strict $sta] || $sta <= 0} {
            error "compare: STA delay '$sta' of $name is not a positive number"
        }
        if {[llength $spice] == 2 && [lindex $spice 0] eq "error"} {
            lappend results [dict create name $name sta $sta spice "" error "" pass 0 note [lindex $spice 1]]
            incr failures
            continue
        }
        if {![string is double -strict $spice] || $spice <= 0} {
            error "compare: ngspice delay '$spice' of $name is not a positive number"
        }
        set error [expr {100.0 * ($sta - $spice) / $spice}]
        set pass [expr {abs($error) <= $limit}]
        if {!$pass} {
            incr failures
        }
        set result [dict create name $name sta $sta spice $spice error $error pass $pass note ""]
        lappend results $result
        if {$worst eq "" || abs($error) > abs([dict get $worst error])} {
            set worst $result
        }
    }
    if {[llength $results] == 0} {
        error "compare: no path to compare"
    }
    return [dict create results $results worst $worst failures $failures]
}

proc yards::paths::path_name {path} {
    set pins [lmap point [dict get $path points] {
        format "%s%s" [lindex $point 0] [expr {[lindex $point 1] eq "rise" ? "^" : "v"}]
    }]
    return [join $pins " "]
}

# pocv path list

proc yards::paths::read_sta_sigmas {path} {
    if {![file readable $path]} {
        error "sta sigmas: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse_sta_sigmas $text $path]
}

# Every line of the path reports is read, and a stage whose sigma line is
# missing fails, since OpenSTA leaves the line out when it read no sigma table.
proc yards::paths::parse_sta_sigmas {text {source "sta sigmas"}} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "yards_sigma 1"} {
        error "$source: first line is not 'yards_sigma 1'"
    }
    set units [lindex $lines 1]
    if {[catch {llength $units}] || [llength $units] != 3 || [lindex $units 0] ne "units"
            || ![string is double -strict [lindex $units 1]] || ![string is double -strict [lindex $units 2]]} {
        error "$source: second line is not 'units TIME CAPACITANCE'"
    }
    lassign $units - time capacitance
    set records {}
    set current ""
    set closed 0
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {$closed} {
            error "$source: line $number follows the count line"
        }
        if {[string match "| *" $line] || $line eq "|"} {
            if {$current eq ""} {
                error "$source: line $number is report text before any path line"
            }
            lappend current [string range $line 2 end]
            continue
        }
        if {$current ne ""} {
            lappend records [sigma_record $current $time $capacitance "$source: path [expr {[llength $records] + 1}]"]
            set current ""
        }
        if {[catch {llength $line}]} {
            error "$source: line $number is not a list"
        }
        switch -- [lindex $line 0] {
            path {
                if {[llength $line] != 4} {
                    error "$source: line $number is not 'path POINTS MEAN SIGMA'"
                }
                set current [list [lrange $line 1 3]]
            }
            count {
                if {[llength $line] != 2 || [lindex $line 1] != [llength $records]} {
                    error "$source: count line '$line' does not match [llength $records] paths"
                }
                set closed 1
            }
            default {
                error "$source: cannot read line $number: '$line'"
            }
        }
    }
    if {!$closed} {
        error "$source: no count line, the list is cut short"
    }
    if {[llength $records] == 0} {
        error "$source: no path"
    }
    return $records
}

proc yards::paths::sigma_record {block time capacitance source} {
    lassign [lindex $block 0] points mean sigma
    foreach point $points {
        if {[llength $point] != 2 || [lindex $point 1] ni {rise fall}} {
            error "$source: point '$point' is not 'pin edge'"
        }
    }
    if {[llength $points] < 2} {
        error "$source: fewer than two points"
    }
    if {![string is double -strict $mean] || $mean < 0} {
        error "$source: mean '$mean' is not a number"
    }
    if {![string is double -strict $sigma] || $sigma <= 0} {
        error "$source: sigma '$sigma' is not a positive number"
    }
    set name [path_name [dict create points $points]]

    set number {(-?[0-9.]+(?:e[-+]?[0-9]+)?)}
    set pins {}
    set stages {}
    set pending ""
    set arrival ""
    foreach line [lrange $block 1 end] {
        if {[regexp {^\s*$} $line] || [regexp {^-+$} $line] || $line eq "(Path is unconstrained)"
                || [regexp {^(Startpoint|Endpoint): \S+ \(.*\)$} $line] || [regexp {^Path Group: \S+$} $line]
                || [regexp {^\s*Cap\s+Slew\s+Delay\s+Variation\s+Time\s+Description$} $line]
                || [regexp "^\\s*$number\\s+$number (\\^|v) input external delay$" $line]} {
            continue
        }
        if {[regexp {^Path Type: (\S+)$} $line -> type]} {
            if {$type ne "max"} {
                error "$source: path type $type is not max"
            }
            continue
        }
        if {[regexp "^\\s*$number\\s+sigma$" $line -> value]} {
            if {$pending ne "" || [llength $pins] == 0 || [lindex $pins end 3] ne "input"} {
                error "$source: sigma line '$line' does not follow a cell input"
            }
            set pending [expr {$value * $time}]
            continue
        }
        if {[regexp "^\\s*$number\\s+data arrival time$" $line -> value]} {
            set arrival [expr {$value * $time}]
            continue
        }
        if {[regexp "^\\s*((?:$number\\s+)+)(\\^|v) (\\S+) \\((\\S+)\\)$" $line -> values - mark pin cell]} {
            set values [regexp -all -inline {\S+} $values]
            set edge [expr {$mark eq "^" ? "rise" : "fall"}]
            if {[llength $values] == 4} {
                lassign $values load slew
                set kind output
            } elseif {[llength $values] == 3} {
                lassign $values slew
                set load ""
                set kind input
            } else {
                error "$source: cannot read '$line'"
            }
            if {$cell in {in out}} {
                set kind port
            }
            if {$kind eq "output"} {
                lassign [lindex $pins end] inPin inEdge inSlew inKind inCell
                if {$pending eq "" || $inKind ne "input"} {
                    error "$source: output $pin has no sigma line, so OpenSTA read no sigma table for its arc"
                }
                if {![regexp {^(.+)/([^/]+)$} $inPin -> instance inName] || ![regexp {^(.+)/([^/]+)$} $pin -> other outName]
                        || $instance ne $other || $cell ne $inCell} {
                    error "$source: $inPin and $pin are not pins of one instance"
                }
                lappend stages [dict create instance $instance cell $cell in_pin $inName out_pin $outName \
                    in_edge $inEdge out_edge $edge slew [expr {$inSlew * $time}] \
                    load [expr {$load * $capacitance}] sigma $pending]
                set pending ""
            }
            lappend pins [list $pin $edge $slew $kind $cell]
            continue
        }
        error "$source: cannot read report line '$line'"
    }
    if {$pending ne ""} {
        error "$source: the last sigma line has no output"
    }
    if {$arrival eq ""} {
        error "$source: the report has no data arrival time"
    }
    if {[lmap pin $pins {lrange $pin 0 1}] ne $points} {
        error "$source: report pins [path_name [dict create points [lmap pin $pins {lrange $pin 0 1}]]] are not those of $name"
    }
    if {[llength $stages] == 0} {
        error "$source: no sigma section in the report of $name"
    }
    if {[llength $stages] != ([llength $points] - 2) / 2} {
        error "$source: $name has [llength $stages] stages with a sigma for [expr {([llength $points] - 2) / 2}] cells"
    }
    return [dict create name $name points $points mean $mean sigma $sigma arrival $arrival stages $stages]
}

# hand sigma from the library tables

proc yards::paths::library_scales {library} {
    set time [header_text $library time_unit]
    if {![regexp {^([0-9.]+)(ps|ns|us)$} $time -> value unit]} {
        error "liberty: time_unit '$time' is not read"
    }
    set time [expr {$value * [dict get {ps 1e-12 ns 1e-9 us 1e-6} $unit]}]
    set load [lindex [yards::liberty::attrs $library capacitive_load_unit] end]
    if {[llength $load] != 2 || ![string is double -strict [lindex $load 0]]
            || ![dict exists {ff 1e-15 pf 1e-12} [string tolower [lindex $load 1]]]} {
        error "liberty: capacitive_load_unit '$load' is not read"
    }
    return [list $time [expr {[lindex $load 0] * [dict get {ff 1e-15 pf 1e-12} [string tolower [lindex $load 1]]]}]]
}

proc yards::paths::header_text {library name} {
    set found [yards::liberty::attrs $library $name]
    if {[llength $found] == 0} {
        error "liberty: header has no $name"
    }
    return [lindex $found end]
}

# The arc is the timing group of the related pin whose sense fits the two
# edges, and the table is read at the stage's input slew and output load.
proc yards::paths::stage_sigma {library stage {scales ""}} {
    if {$scales eq ""} {
        set scales [library_scales $library]
    }
    lassign $scales time capacitance
    set cell [dict get $stage cell]
    set found [yards::liberty::groups $library cell $cell]
    if {[llength $found] != 1} {
        error "liberty: cell $cell appears [llength $found] times"
    }
    set pin [yards::liberty::groups [lindex $found 0] pin [dict get $stage out_pin]]
    if {[llength $pin] != 1} {
        error "liberty: $cell has no single pin [dict get $stage out_pin]"
    }
    set same [expr {[dict get $stage in_edge] eq [dict get $stage out_edge]}]
    set arcs {}
    foreach group [yards::liberty::groups [lindex $pin 0] timing] {
        if {[yards::liberty::attr $group related_pin ""] ne [dict get $stage in_pin]
                || [yards::liberty::attr $group timing_type combinational] ne "combinational"} {
            continue
        }
        set sense [yards::liberty::attr $group timing_sense non_unate]
        if {($sense eq "positive_unate" && !$same) || ($sense eq "negative_unate" && $same)} {
            continue
        }
        lappend arcs $group
    }
    set arc "$cell [dict get $stage in_pin] [dict get $stage in_edge] to [dict get $stage out_pin] [dict get $stage out_edge]"
    if {[llength $arcs] != 1} {
        error "liberty: $arc has [llength $arcs] timing groups, not one"
    }
    set name ocv_sigma_cell_[dict get $stage out_edge]
    set tables [yards::liberty::groups [lindex $arcs 0] $name]
    if {[llength $tables] != 1} {
        error "liberty: $arc has [llength $tables] $name tables, not one"
    }
    set table [yards::liberty::table [lindex $tables 0]]
    set template [yards::liberty::groups $library lu_table_template [lindex [dict get [lindex $tables 0] args] 0]]
    if {[llength $template] != 1
            || [yards::liberty::attr [lindex $template 0] variable_1 ""] ne "input_net_transition"
            || [yards::liberty::attr [lindex $template 0] variable_2 ""] ne "total_output_net_capacitance"} {
        error "liberty: $name of $arc is not indexed by input slew and then output load"
    }
    set slew [expr {[dict get $stage slew] / $time}]
    set load [expr {[dict get $stage load] / $capacitance}]
    if {[catch {yards::grid::bilinear [dict get $table index_1] [dict get $table index_2] [dict get $table values] $slew $load} value]} {
        error "liberty: $name of $arc at slew $slew and load $load: $value"
    }
    return [expr {$value * $time}]
}

proc yards::paths::root_sum_square {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

proc yards::paths::hand_sigma {library record} {
    set scales [library_scales $library]
    return [root_sum_square [lmap stage [dict get $record stages] {stage_sigma $library $stage $scales}]]
}

# Each path's sigma against the root sum of squares of its stage sigmas from
# the report and of its hand values from the tables.
proc yards::paths::compare_sigmas {paths records library limit} {
    set byName {}
    foreach record $records {
        if {[dict exists $byName [dict get $record name]]} {
            error "sigma: path [dict get $record name] appears twice"
        }
        dict set byName [dict get $record name] $record
    }
    set rows {}
    set failures 0
    foreach path $paths {
        set name [path_name $path]
        if {![dict exists $byName $name]} {
            error "sigma: path [dict get $path index] $name has no pocv record"
        }
        set record [dict get $byName $name]
        dict unset byName $name
        set sigma [dict get $record sigma]
        set stages [root_sum_square [lmap stage [dict get $record stages] {dict get $stage sigma}]]
        set hand [hand_sigma $library $record]
        set pass [expr {abs($stages - $sigma) <= $limit && abs($hand - $sigma) <= $limit}]
        if {!$pass} {
            incr failures
        }
        lappend rows [dict create index [dict get $path index] name $name sigma $sigma stages $stages \
            hand $hand mean [dict get $record mean] count [llength [dict get $record stages]] pass $pass]
    }
    if {[dict size $byName]} {
        error "sigma: pocv paths not in the nominal list: [join [dict keys $byName] {; }]"
    }
    if {[llength $rows] == 0} {
        error "sigma: no path to compare"
    }
    return [dict create rows $rows failures $failures]
}
