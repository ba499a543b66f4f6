namespace eval yards::pins {
    variable frequency 1e6
    variable points 37
    variable open_resistance 1e12
    variable short_resistance 1
}

# bench pieces shared by the cell decks
proc yards::pins::node {pin} {
    return n_[string tolower $pin]
}

proc yards::pins::source {pin} {
    return v[node $pin]
}

# ports in the order of the extracted subcircuit, checked against the kit's pins
proc yards::pins::bench {cell netlist} {
    set record [yards::kit::cell $cell]
    set full [dict get $record name]
    set ports [dict get [yards::netlist::read $netlist $full] ports]
    if {[lsort $ports] ne [lsort [yards::kit::ports $full]]} {
        yards::fail "[dict get $record short]: ports of $netlist ([join $ports { }]) differ from the kit's ([join [yards::kit::ports $full] { }])"
    }
    set connections {}
    foreach port $ports {
        if {[dict exists $record pg_pins $port]} {
            set type [dict get $record pg_pins $port pg_type]
            switch -- $type {
                primary_power - nwell {lappend connections vpwr}
                primary_ground - pwell {lappend connections vgnd}
                default {
                    yards::fail "[dict get $record short]: pg_pin $port of type '$type' has no supply in this bench"
                }
            }
            continue
        }
        if {![dict exists $record pins $port]} {
            yards::fail "[dict get $record short]: port $port is neither a pin nor a pg_pin of the kit cell"
        }
        lappend connections [node $port]
    }

    # inputs in the kit's port order, which the parse steps share
    set inputs {}
    set outputs {}
    foreach port [yards::kit::ports $full] {
        if {![dict exists $record pins $port]} {
            continue
        }
        if {[dict get $record pins $port direction] eq "input"} {
            lappend inputs $port
        } else {
            lappend outputs $port
        }
    }
    return [dict create record $record full $full short [dict get $record short] \
        netlist [file normalize $netlist] connections [join $connections " "] \
        inputs $inputs outputs $outputs]
}

proc yards::pins::fields {bench} {
    return [dict create CELL [dict get $bench full] CORNER [yards::kit::record corner] \
        MODELS [yards::decks::models_line [yards::kit::record section]] \
        NETLIST [dict get $bench netlist] TEMP [yards::kit::record temp] \
        VDD [yards::decks::number [yards::kit::record vdd]] \
        CONNECTIONS [dict get $bench connections] STYLE $::yards::state(style)]
}

# output value of one pin in one input state: 0, 1 or Z when its driver is off
proc yards::pins::output_value {entry values} {
    set enable [dict get $entry three_state]
    if {$enable ne "" && [yards::arcs::evaluate $enable $values]} {
        return Z
    }
    return [yards::arcs::evaluate [dict get $entry function] $values]
}

# the first state of the other inputs in which the pin changes an output
proc yards::pins::switching_state {bench pin} {
    set record [dict get $bench record]
    set others [lsearch -all -inline -not -exact [dict get $bench inputs] $pin]
    foreach state [yards::arcs::states $others] {
        foreach output [dict get $bench outputs] {
            set entry [dict get $record pins $output]
            if {[dict get $entry function] eq ""} {
                continue
            }
            set low [output_value $entry [list {*}$state $pin 0]]
            set high [output_value $entry [list {*}$state $pin 1]]
            if {$low ne $high} {
                return $state
            }
        }
    }
    yards::fail "[dict get $bench short]: pin $pin changes no output in any state"
}

# the kit's smallest load of an output
proc yards::pins::smallest_load {bench output} {
    set loads {}
    dict for {related types} [dict get $bench record pins $output indexes] {
        dict for {type tables} $types {
            dict for {table index} $tables {
                lappend loads {*}[lindex $index 1]
            }
        }
    }
    if {[llength $loads] == 0} {
        yards::fail "[dict get $bench short]: output $output has no load index in the kit"
    }
    return [tcl::mathfunc::min {*}$loads]
}

# three-state outputs, in the kit's port order
proc yards::pins::three_state_pins {bench} {
    set pins {}
    foreach output [dict get $bench outputs] {
        if {[dict get $bench record pins $output three_state] ne ""} {
            lappend pins $output
        }
    }
    return $pins
}

# the first input state in which the driver of a three-state pin is off, or on
proc yards::pins::driver_state {bench pin driver} {
    if {$driver ni {off on}} {
        yards::fail "-driver is off or on, not '$driver'"
    }
    set enable [dict get $bench record pins $pin three_state]
    if {$enable eq ""} {
        yards::fail "[dict get $bench short]: pin $pin is not a three-state output"
    }
    set wanted [expr {$driver eq "off"}]
    foreach state [yards::arcs::states [dict get $bench inputs]] {
        if {[yards::arcs::evaluate $enable $state] == $wanted} {
            return $state
        }
    }
    yards::fail "[dict get $bench short]: the driver of $pin is $driver in no input state"
}

# the third slew of the kit's index for an arc from the pin, or into a three-state pin
proc yards::pins::default_slew {bench pin} {
    if {$pin in [three_state_pins $bench]} {
        dict for {related types} [dict get $bench record pins $pin indexes] {
            dict for {type tables} $types {
                dict for {table index} $tables {
                    set slews [lindex $index 0]
                    if {[llength $slews] >= 3} {
                        return [lindex $slews 2]
                    }
                }
            }
        }
        yards::fail "[dict get $bench short]: pin $pin has no arc with a slew index of three or more points, give -slew"
    }
    foreach output [dict get $bench outputs] {
        set indexes [dict get $bench record pins $output indexes]
        if {![dict exists $indexes $pin]} {
            continue
        }
        dict for {type tables} [dict get $indexes $pin] {
            dict for {table index} $tables {
                set slews [lindex $index 0]
                if {[llength $slews] >= 3} {
                    return [lindex $slews 2]
                }
            }
        }
    }
    yards::fail "[dict get $bench short]: pin $pin has no arc with a slew index of three or more points, give -slew"
}

proc yards::pins::loads {bench {skip {}}} {
    set lines {}
    foreach output [dict get $bench outputs] {
        if {$output in $skip} {
            continue
        }
        set load [smallest_load $bench $output]
        lappend lines "c[node $output] [node $output] 0 [yards::decks::number [expr {$load * 1e-12}]]"
    }
    return [join $lines \n]
}

# pin capacitance by charge over swing
proc yards::pins::capacitance_deck {cell netlist args} {
    variable open_resistance
    variable short_resistance
    set options [yards::options {-slew ""} $args]
    set bench [bench $cell $netlist]
    set vdd [yards::kit::record vdd]
    set inputs [dict get $bench inputs]
    if {[llength $inputs] == 0} {
        yards::fail "[dict get $bench short] has no input pin"
    }
    set tristates [three_state_pins $bench]

    set sources {}
    foreach pin $inputs {
        lappend sources "[source $pin] [node $pin] 0 pwl([join [constant 0] { }])"
    }

    # A three-state pin is driven through a resistor that alter switches between an
    # open of 1e12 ohms, near the simulator's gmin, and a short of 1 ohm, so that the
    # input probes see the pin free with its load.
    foreach pin $tristates {
        lappend sources "[source $pin] [node $pin]_drive 0 pwl([join [constant 0] { }])"
        lappend sources "r[node $pin] [node $pin]_drive [node $pin] $open_resistance"
    }

    set probes {}
    foreach pin $inputs {
        set slew [probe_slew $bench $pin [dict get $options -slew]]
        set window [window $slew]
        dict with window {}
        set state [switching_state $bench $pin]
        set lines [list "* $pin at slew [yards::decks::number $slew] ns"]
        foreach other $inputs {
            if {$other eq $pin} {
                set points [yards::decks::pulse 0 $vdd [expr {$start * 1e-9}] [expr {$ramp * 1e-9}] \
                    [expr {$second * 1e-9}] [expr {$stop * 1e-9}]]
            } else {
                set points [constant [expr {[dict get $state $other] ? $vdd : 0}]]
            }
            lappend lines "alter @[source $other]\[pwl\] = \[ [join $points { }] \]"
        }
        lappend lines {*}[charge_lines $pin $window]
        lappend probes [join $lines \n]
    }

    # three-state pins with the driver off and no load
    foreach pin $tristates {
        set slew [probe_slew $bench $pin [dict get $options -slew]]
        set window [window $slew]
        dict with window {}
        set state [driver_state $bench $pin off]
        set load [yards::decks::number [expr {[smallest_load $bench $pin] * 1e-12}]]
        set lines [list "* $pin at slew [yards::decks::number $slew] ns, driver off at [yards::arcs::when $state]"]
        foreach other $inputs {
            set points [constant [expr {[dict get $state $other] ? $vdd : 0}]]
            lappend lines "alter @[source $other]\[pwl\] = \[ [join $points { }] \]"
        }
        lappend lines "alter r[node $pin] = $short_resistance"
        lappend lines "alter c[node $pin] = 0"
        set points [yards::decks::pulse 0 $vdd [expr {$start * 1e-9}] [expr {$ramp * 1e-9}] \
            [expr {$second * 1e-9}] [expr {$stop * 1e-9}]]
        lappend lines "alter @[source $pin]\[pwl\] = \[ [join $points { }] \]"
        lappend lines {*}[charge_lines $pin $window 1]
        lappend lines "alter @[source $pin]\[pwl\] = \[ [join [constant 0] { }] \]"
        lappend lines "alter c[node $pin] = $load"
        lappend lines "alter r[node $pin] = $open_resistance"
        lappend probes [join $lines \n]
    }

    set fields [fields $bench]
    dict set fields SOURCES [join $sources \n]
    dict set fields LOADS [loads $bench]
    dict set fields PROBES [join $probes \n\n]
    return [yards::decks::make [dict get $bench short].pincap pincap.sp $fields [list [dict get $bench netlist]]]
}

proc yards::pins::probe_slew {bench pin slew} {
    if {$slew eq ""} {
        set slew [default_slew $bench $pin]
    }
    if {![finite $slew] || $slew <= 0} {
        yards::fail "-slew must be a positive time in ns, not '$slew'"
    }
    return $slew
}

# one transient and the charge of the pin's source over each ramp
proc yards::pins::charge_lines {pin window {settled 0}} {
    dict with window {}
    set step [yards::decks::number [expr {$tmax * 1e-9}]]
    set lines [list "tran $step [yards::decks::number [expr {$stop * 1e-9}]] 0 $step"]
    # an input's window is its ramp: charge drawn after the pin has settled does not load the driver.
    # a three-state output with its driver off keeps drawing charge after its ramp, into the output
    # stack's floating node, and a bus driver supplies that too, so its window runs until settled
    set current "i([source $pin])"
    set riseEnd [expr {$settled ? $second - 0.001 : $start + $ramp}]
    set fallEnd [expr {$settled ? $stop - 0.001 : $second + $ramp}]
    lappend lines "meas tran rise_charge integ $current from=[yards::decks::number [expr {$start * 1e-9}]] to=[yards::decks::number [expr {$riseEnd * 1e-9}]]"
    lappend lines "meas tran fall_charge integ $current from=[yards::decks::number [expr {$second * 1e-9}]] to=[yards::decks::number [expr {$fallEnd * 1e-9}]]"
    foreach name {rise_charge fall_charge} {
        lappend lines "echo \"yards $pin $name \$&$name\""
    }
    lappend lines "destroy all"
    return $lines
}

# six points, like a pulse, so that alter keeps the length of the pwl vector
proc yards::pins::constant {level} {
    return [yards::decks::pulse $level $level 1e-10 1e-10 1e-9 2e-9]
}

# times in ns of one rise and one fall of the input, each followed by a settle
proc yards::pins::window {slew} {
    set ramp [yards::decks::ramp_time $slew]
    set settle [expr {1.0 + $ramp}]
    set start 0.1
    set second [expr {$start + $ramp + $settle}]
    set stop [expr {$second + $ramp + $settle}]
    set tmax [expr {min($ramp / 20.0, 0.005)}]
    return [dict create ramp $ramp start $start second $second stop $stop tmax $tmax]
}

# a finite decimal number: Tcl's own test also takes nan and inf
proc yards::pins::finite {value} {
    return [regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]
}

proc yards::pins::measure {short results id name} {
    if {![dict exists $results $id $name]} {
        yards::fail "$short $id: measure $name missing from the results"
    }
    set value [dict get $results $id $name]
    if {![finite $value]} {
        yards::fail "$short $id: measure $name failed ('$value')"
    }
    return $value
}

proc yards::pins::capacitance_parse {cell results} {
    set record [yards::kit::cell $cell]
    set short [dict get $record short]
    set vdd [yards::kit::record vdd]
    set result [dict create]
    foreach pin [yards::kit::ports $cell] {
        if {![dict exists $record pins $pin]} {
            continue
        }
        set direction [dict get $record pins $pin direction]
        if {$direction ne "input" && [dict get $record pins $pin three_state] eq ""} {
            continue
        }
        set rise [measure $short $results $pin rise_charge]
        set fall [measure $short $results $pin fall_charge]
        # the source delivers charge on the rising edge, so its current is negative there
        if {$rise >= 0 || $fall <= 0} {
            yards::fail "$short $pin: $direction charge of the wrong sign (rise $rise C, fall $fall C)"
        }
        set riseCap [expr {-$rise / $vdd * 1e12}]
        set fallCap [expr {$fall / $vdd * 1e12}]
        dict set result $pin [dict create rise_capacitance $riseCap fall_capacitance $fallCap \
            capacitance [expr {($riseCap + $fallCap) / 2.0}]]
    }
    return $result
}

# leakage in every input state
proc yards::pins::states {bench} {
    return [yards::arcs::states [dict get $bench inputs]]
}

proc yards::pins::leakage_deck {cell netlist} {
    set bench [bench $cell $netlist]
    set vdd [yards::kit::record vdd]
    set sources {}
    foreach pin [dict get $bench inputs] {
        lappend sources "[source $pin] [node $pin] 0 dc 0"
    }
    set probes {}
    set serial 0
    foreach state [states $bench] {
        set lines [list "* [yards::arcs::when $state]"]
        foreach {pin level} $state {
            lappend lines "alter [source $pin] dc = [yards::decks::number [expr {$level ? $vdd : 0}]]"
        }
        lappend lines "op"
        lappend lines "echo \"yards s$serial supply_current \$&i(vpwr)\""
        lappend lines "destroy all"
        lappend probes [join $lines \n]
        incr serial
    }
    set fields [fields $bench]
    dict set fields SOURCES [join $sources \n]
    dict set fields LOADS [loads $bench]
    dict set fields PROBES [join $probes \n\n]
    return [yards::decks::make [dict get $bench short].leakage leakage.sp $fields [list [dict get $bench netlist]]]
}

proc yards::pins::leakage_parse {cell results} {
    set record [yards::kit::cell $cell]
    set short [dict get $record short]
    set inputs {}
    foreach pin [yards::kit::ports $cell] {
        if {[dict exists $record pins $pin] && [dict get $record pins $pin direction] eq "input"} {
            lappend inputs $pin
        }
    }
    set vdd [yards::kit::record vdd]
    set entries {}
    set total 0.0
    set serial 0
    foreach state [yards::arcs::states $inputs] {
        set current [measure $short $results s$serial supply_current]
        set value [expr {$vdd * abs($current) * 1e9}]
        lappend entries [dict create when [yards::arcs::when $state] value $value]
        set total [expr {$total + $value}]
        incr serial
    }
    return [dict create states $entries cell_leakage_power [expr {$total / $serial}]]
}

# quasi-static charge over swing from the AC admittance of an input
proc yards::pins::admittance_deck {cell netlist args} {
    variable frequency
    variable points
    set bench [bench $cell $netlist]
    set options [yards::options [dict create -pins [dict get $bench inputs] -points $points] $args]
    set count [dict get $options -points]
    if {![string is integer -strict $count] || $count < 3} {
        yards::fail "-points must be a count of at least 3, not '$count'"
    }
    set vdd [yards::kit::record vdd]
    set sources {}
    foreach pin [dict get $bench inputs] {
        lappend sources "[source $pin] [node $pin] 0 dc 0 ac 0"
    }
    set probes {}
    foreach pin [dict get $options -pins] {
        if {$pin ni [dict get $bench inputs]} {
            yards::fail "[dict get $bench short] has no input pin $pin"
        }
        set state [switching_state $bench $pin]
        set lines [list "* $pin"]
        foreach other [dict get $bench inputs] {
            if {$other eq $pin} {
                lappend lines "alter [source $other] ac = 1"
            } else {
                lappend lines "alter [source $other] ac = 0"
                lappend lines "alter [source $other] dc = [yards::decks::number [expr {[dict get $state $other] ? $vdd : 0}]]"
            }
        }
        for {set index 0} {$index < $count} {incr index} {
            set bias [yards::decks::number [expr {$vdd * $index / ($count - 1.0)}]]
            lappend lines "alter [source $pin] dc = $bias"
            lappend lines "ac lin 1 $frequency $frequency"
            lappend lines "let admittance = imag(i([source $pin]))"
            lappend lines "echo \"yards $pin b$index \$&admittance\""
            lappend lines "destroy all"
        }
        lappend lines "alter [source $pin] ac = 0"
        lappend lines "alter [source $pin] dc = 0"
        lappend probes [join $lines \n]
    }
    set fields [fields $bench]
    dict set fields SOURCES [join $sources \n]
    dict set fields LOADS [loads $bench]
    dict set fields FREQUENCY [yards::decks::number $frequency]
    dict set fields PROBES [join $probes \n\n]
    return [yards::decks::make [dict get $bench short].pincap_ac pincap_ac.sp $fields [list [dict get $bench netlist]]]
}

# C(v) = -Im(I) / (2 pi f) at each bias, trapezoid over 0 to vdd, over vdd, in pF
proc yards::pins::admittance_parse {cell pin results {count ""}} {
    variable frequency
    variable points
    if {$count eq ""} {
        set count $points
    }
    set short [yards::kit::short_name [yards::kit::full_name $cell]]
    set vdd [yards::kit::record vdd]
    set step [expr {$vdd / ($count - 1.0)}]
    set charge 0.0
    set previous ""
    for {set index 0} {$index < $count} {incr index} {
        set admittance [measure $short $results $pin b$index]
        set capacitance [expr {-$admittance / (2.0 * acos(-1) * $frequency)}]
        if {$capacitance <= 0} {
            yards::fail "$short $pin: no capacitive admittance at bias point $index ($admittance S)"
        }
        if {$previous ne ""} {
            set charge [expr {$charge + $step * ($previous + $capacitance) / 2.0}]
        }
        set previous $capacitance
    }
    return [expr {$charge / $vdd * 1e12}]
}

# AC admittance of a three-state pin driven by a source, its driver off or on
proc yards::pins::tristate_admittance_deck {cell netlist args} {
    variable frequency
    variable points
    set bench [bench $cell $netlist]
    set tristates [three_state_pins $bench]
    if {[llength $tristates] == 0} {
        yards::fail "[dict get $bench short] has no three-state output"
    }
    set options [yards::options [dict create -pins $tristates -points $points -driver off] $args]
    set count [dict get $options -points]
    if {![string is integer -strict $count] || $count < 3} {
        yards::fail "-points must be a count of at least 3, not '$count'"
    }
    set vdd [yards::kit::record vdd]
    set sources {}
    foreach pin [dict get $bench inputs] {
        lappend sources "[source $pin] [node $pin] 0 dc 0"
    }
    foreach pin $tristates {
        lappend sources "[source $pin] [node $pin] 0 dc 0 ac 0"
    }
    set probes {}
    foreach pin [dict get $options -pins] {
        if {$pin ni $tristates} {
            yards::fail "[dict get $bench short] has no three-state output $pin"
        }
        set state [driver_state $bench $pin [dict get $options -driver]]
        set lines [list "* $pin, driver [dict get $options -driver] at [yards::arcs::when $state]"]
        foreach other [dict get $bench inputs] {
            lappend lines "alter [source $other] dc = [yards::decks::number [expr {[dict get $state $other] ? $vdd : 0}]]"
        }
        lappend lines "alter [source $pin] ac = 1"
        for {set index 0} {$index < $count} {incr index} {
            set bias [yards::decks::number [expr {$vdd * $index / ($count - 1.0)}]]
            lappend lines "alter [source $pin] dc = $bias"
            lappend lines "ac lin 1 $frequency $frequency"
            lappend lines "let susceptance = imag(i([source $pin]))"
            lappend lines "let conductance = real(i([source $pin]))"
            lappend lines "echo \"yards $pin b$index \$&susceptance\""
            lappend lines "echo \"yards $pin g$index \$&conductance\""
            lappend lines "destroy all"
        }
        lappend lines "alter [source $pin] ac = 0"
        lappend lines "alter [source $pin] dc = 0"
        lappend probes [join $lines \n]
    }
    set fields [fields $bench]
    dict set fields SOURCES [join $sources \n]
    dict set fields LOADS [loads $bench $tristates]
    dict set fields FREQUENCY [yards::decks::number $frequency]
    dict set fields PROBES [join $probes \n\n]
    return [yards::decks::make [dict get $bench short].tristate_ac pincap_ac.sp $fields [list [dict get $bench netlist]]]
}

# capacitance from the susceptance as for inputs, and the apparent capacitance
# |Y| / (2 pi f) over the same bias sweep, in pF; a driven pin's conductance shows in the second
proc yards::pins::tristate_admittance_parse {cell pin results {count ""}} {
    variable frequency
    variable points
    if {$count eq ""} {
        set count $points
    }
    set capacitance [admittance_parse $cell $pin $results $count]
    set short [yards::kit::short_name [yards::kit::full_name $cell]]
    set vdd [yards::kit::record vdd]
    set step [expr {$vdd / ($count - 1.0)}]
    set charge 0.0
    set previous ""
    for {set index 0} {$index < $count} {incr index} {
        set susceptance [measure $short $results $pin b$index]
        set conductance [measure $short $results $pin g$index]
        set apparent [expr {hypot($susceptance, $conductance) / (2.0 * acos(-1) * $frequency)}]
        if {$previous ne ""} {
            set charge [expr {$charge + $step * ($previous + $apparent) / 2.0}]
        }
        set previous $apparent
    }
    return [dict create capacitance $capacitance apparent [expr {$charge / $vdd * 1e12}]]
}

# one transistor alone at a list of biases
proc yards::pins::devices {cell netlist} {
    return [yards::netlist::devices [yards::netlist::read $netlist [yards::kit::full_name $cell]]]
}

proc yards::pins::device_line {device} {
    set words [list X0 d g s b [dict get $device model]]
    dict for {key value} [dict get $device params] {
        if {$key ni {nrd nrs}} {
            lappend words $key=$value
        }
    }
    return [join $words " "]
}

# biases: list of {id vd vg vs vb}
proc yards::pins::device_deck {name device biases} {
    set probes {}
    foreach bias $biases {
        if {[llength $bias] != 5} {
            yards::fail "device bias '$bias' is not an id and four voltages"
        }
        set id [lindex $bias 0]
        set lines [list "* $id"]
        foreach terminal {d g s b} level [lrange $bias 1 end] {
            if {![finite $level]} {
                yards::fail "device bias $id: '$level' is not a voltage"
            }
            lappend lines "alter v$terminal dc = [yards::decks::number $level]"
        }
        lappend lines "op"
        foreach terminal {d g s b} {
            lappend lines "echo \"yards $id i$terminal \$&i(v$terminal)\""
        }
        lappend lines "destroy all"
        lappend probes [join $lines \n]
    }
    set fields [dict create DEVICE [device_line $device] NAME [dict get $device name] \
        MODEL [dict get $device model] CORNER [yards::kit::record corner] \
        MODELS [yards::decks::models_line [yards::kit::record section]] \
        TEMP [yards::kit::record temp] PROBES [join $probes \n\n]]
    return [yards::decks::make $name leakage_device.sp $fields {}]
}

proc yards::pins::channel {device} {
    set model [dict get $device model]
    if {[string match *nfet* $model]} {
        return n
    }
    if {[string match *pfet* $model]} {
        return p
    }
    yards::fail "device [dict get $device name] ($model) is neither an nfet nor a pfet"
}

# the device off with the full supply across it: terminals on the supply side listed
proc yards::pins::off_bias {device id} {
    set vdd [yards::kit::record vdd]
    if {[channel $device] eq "n"} {
        return [dict create bias [list $id $vdd 0 0 0] high {d}]
    }
    return [dict create bias [list $id 0 $vdd $vdd $vdd] high {g s b}]
}

proc yards::pins::off_leakage {device id results} {
    set name [dict get $device name]
    set high [dict get [off_bias $device $id] high]
    set current 0.0
    foreach terminal $high {
        set current [expr {$current + [measure $name $results $id i$terminal]}]
    }
    return [expr {[yards::kit::record vdd] * abs($current) * 1e9}]
}

# hand delay from the extracted netlist
proc yards::pins::net_capacitance {cell netlist net} {
    set parsed [yards::netlist::read $netlist [yards::kit::full_name $cell]]
    set members [yards::netlist::members $parsed $net]
    if {[llength $members] == 0} {
        yards::fail "net $net not in $netlist"
    }
    set total 0.0
    foreach capacitor [yards::netlist::capacitors $parsed] {
        set a [expr {[dict get $capacitor a] in $members}]
        set b [expr {[dict get $capacitor b] in $members}]
        if {$a != $b} {
            set total [expr {$total + [dict get $capacitor value]}]
        }
    }
    return [expr {$total * 1e12}]
}

# t = C (vdd / 2) / I_eff with I_eff the mean of the currents at Vds = vdd and vdd / 2; pF, A, V to ns
proc yards::pins::hand_delay {capacitance full half vdd} {
    foreach {label value} [list capacitance $capacitance "current at vdd" $full "current at vdd/2" $half vdd $vdd] {
        if {![finite $value]} {
            yards::fail "hand delay: $label is '$value', not a number"
        }
    }
    set current [expr {(abs($full) + abs($half)) / 2.0}]
    if {$capacitance <= 0 || $vdd <= 0 || $current <= 0} {
        yards::fail "hand delay needs a positive capacitance, supply and current ($capacitance pF, $vdd V, $current A)"
    }
    return [expr {$capacitance * 1e-12 * $vdd / 2.0 / $current * 1e9}]
}

# second-method agreement: -within a fraction of the reference, or -factor on either side
proc yards::pins::agree {value reference mode bound} {
    foreach {label number} [list value $value reference $reference bound $bound] {
        if {![finite $number]} {
            yards::fail "agreement check: $label is '$number', not a number"
        }
    }
    if {$value <= 0 || $reference <= 0} {
        yards::fail "agreement check needs positive values ($value against $reference)"
    }
    set ratio [expr {double($value) / $reference}]
    switch -- $mode {
        -within {
            if {$bound <= 0 || $bound >= 1} {
                yards::fail "agreement check: -within takes a fraction between 0 and 1, not $bound"
            }
            return [expr {abs($ratio - 1.0) <= $bound}]
        }
        -factor {
            if {$bound <= 1} {
                yards::fail "agreement check: -factor takes a number above 1, not $bound"
            }
            return [expr {$ratio <= $bound && $ratio >= 1.0 / $bound}]
        }
        default {
            yards::fail "agreement check: mode is -within or -factor, not '$mode'"
        }
    }
}

# A disabled three-state pin against its AC admittance: both the susceptance figure and
# the apparent |Y| / (2 pi f) must lie within the fraction. The susceptance alone barely
# moves when the driver is on, the apparent figure grows by orders of magnitude.
proc yards::pins::three_state_agree {transient admittance fraction} {
    foreach key {capacitance apparent} {
        if {[catch {dict exists $admittance $key} present] || !$present} {
            yards::fail "three-state check: the admittance result has no $key"
        }
    }
    set susceptance [agree $transient [dict get $admittance capacitance] -within $fraction]
    set apparent [agree $transient [dict get $admittance apparent] -within $fraction]
    return [expr {$susceptance && $apparent}]
}
