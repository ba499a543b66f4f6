namespace eval yards::disable {
    variable fraction 0.05
    variable floor 0.002
    # fixed maximum step of 0.5 ps in every playback, far below the 2 ps floor of the bound
    variable step 0.0005
    variable start 0.1
    variable settle 0.5
}

proc yards::disable::arc {full group} {
    return "[yards::kit::short_name $full] [dict get $group related_pin] to [dict get $group pin] (three_state_disable)"
}

proc yards::disable::groups {record} {
    set result {}
    foreach group [dict get $record groups] {
        if {[dict exists $group timing_type] && [dict get $group timing_type] eq "three_state_disable"} {
            lappend result $group
        }
    }
    return $result
}

# side state and its driven level
proc yards::disable::side {full group when} {
    set record [yards::kit::cell $full]
    set related [dict get $group related_pin]
    set pin [dict get $group pin]
    set values {}
    foreach term [split $when &] {
        set term [string trim $term]
        if {$term eq ""} {
            continue
        }
        if {[string index $term 0] eq "!"} {
            dict set values [string range $term 1 end] 0
        } else {
            dict set values $term 1
        }
    }
    foreach name [dict keys $values] {
        if {![dict exists $record pins $name] || [dict get $record pins $name direction] ne "input"} {
            yards::fail "[arc $full $group]: side state {$when} names $name, which is not an input of the cell"
        }
    }
    set disabled [dict get $record pins $pin three_state]
    set function [dict get $record pins $pin function]
    if {$disabled eq "" || $function eq ""} {
        yards::fail "[arc $full $group]: $pin has no function and three_state expression in the kit"
    }
    set inputs [dict create]
    foreach {name entry} [dict get $record pins] {
        if {[dict get $entry direction] eq "input"} {
            dict set inputs $name [expr {[dict exists $values $name] ? [dict get $values $name] : 0}]
        }
    }
    set off0 [yards::arcs::evaluate $disabled [dict replace $inputs $related 0]]
    set off1 [yards::arcs::evaluate $disabled [dict replace $inputs $related 1]]
    if {$off0 == $off1} {
        yards::fail "[arc $full $group]: $related does not switch $pin off with {$when}"
    }
    set enabling [expr {$off0 ? 1 : 0}]
    set level [yards::arcs::evaluate $function [dict replace $inputs $related $enabling]]
    return [dict create when $when inputs [dict remove $inputs $related] level $level \
        from $enabling to [expr {1 - $enabling}]]
}

proc yards::disable::table_of {level} {
    return [expr {$level ? "cell_fall" : "cell_rise"}]
}

# template fields of one playback deck
proc yards::disable::fields {full netlist group side slew load wave} {
    variable step
    variable start
    variable settle
    set record [yards::kit::cell $full]
    set vdd [yards::kit::record vdd]
    set related [dict get $group related_pin]
    set pin [dict get $group pin]
    set ramp [yards::decks::ramp_time $slew]
    set pull $::yards::char::pull_resistance

    # window of the ramp, a settle and one pull time constant
    set stop [expr {$start + $ramp + $settle + $pull * $load * 1e-3}]

    set connections {}
    set inputs {}
    foreach port [yards::kit::ports $full] {
        if {[dict exists $record pg_pins $port]} {
            set type [dict get $record pg_pins $port pg_type]
            lappend connections [expr {$type in {primary_power nwell} ? "vpwr" : "vgnd"}]
            continue
        }
        if {![dict exists $record pins $port]} {
            yards::fail "[arc $full $group]: port $port is neither a pin nor a pg_pin of the cell"
        }
        set node [string tolower $port]
        lappend connections $node
        if {[dict get $record pins $port direction] ne "input"} {
            continue
        }
        if {$port eq $related} {
            set from [expr {[dict get $side from] * $vdd}]
            set to [expr {[dict get $side to] * $vdd}]
            lappend inputs [format "vin_%s %s 0 pwl(0 %g %.9gn %g %.9gn %g)" \
                $node $node $from $start $from [expr {$start + $ramp}] $to]
        } else {
            lappend inputs [format "vin_%s %s 0 dc %g" $node $node [expr {[dict get $side inputs $port] * $vdd}]]
        }
    }

    set level [dict get $side level]
    return [dict create CELL $full ARC "[dict get $group related_pin] to $pin" \
        TABLE [table_of $level] WHEN [expr {[dict get $side when] eq "" ? "no side state" : [dict get $side when]}] \
        CORNER [yards::kit::record corner] SLEW $slew LOAD $load \
        MODELS [yards::decks::models_line [yards::kit::record section]] \
        NETLIST [file normalize $netlist] TEMP [yards::kit::record temp] VDD $vdd \
        INPUTS [join $inputs \n] CONNECTIONS [join $connections " "] \
        OUTPUT [string tolower $pin] ENABLE [string tolower $related] \
        LOAD_CAPACITANCE [format %.9gp $load] PULL_RESISTANCE $pull \
        PULL_LEVEL [expr {$level ? 0 : $vdd}] \
        STEP [format %gn $step] STOP [format %.9gn $stop] WAVEFORM [file normalize $wave]]
}

proc yards::disable::deck {name fields} {
    return [dict create name $name text [yards::decks::fill disable_check.sp $fields] \
        wave [dict get $fields WAVEFORM]]
}

# waveform from wrdata
proc yards::disable::read_waveform {path arc} {
    if {![file exists $path]} {
        yards::fail "$arc: ngspice wrote no waveform at $path"
    }
    set lines [split [string trim [yards::read_file $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 3 || [lindex $header 0] ne "time"} {
        yards::fail "$arc: waveform $path starts with '[lindex $lines 0]', not a time, output and enable header"
    }
    set samples {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]] \
                || ![string is double -strict [lindex $fields 1]] || ![string is double -strict [lindex $fields 2]]} {
            yards::fail "$arc: unparsed line $number of $path: '$line'"
        }
        lappend samples $fields
    }
    if {[llength $samples] < 2} {
        yards::fail "$arc: waveform $path holds [llength $samples] sample(s)"
    }
    return $samples
}

proc yards::disable::between {t0 v0 t1 v1 level} {
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# enable crossing to output move
proc yards::disable::crossing {samples vdd arc} {
    set first [lindex $samples 0 2]
    set moving -1
    set index 0
    foreach sample $samples {
        if {abs([lindex $sample 2] - $first) > 1e-3 * $vdd} {
            set moving $index
            break
        }
        incr index
    }
    if {$moving < 0} {
        yards::fail "$arc: the enable input never moves from [format %.3f $first] V"
    }
    if {$moving == 0} {
        yards::fail "$arc: the enable input moves at the first sample, so no driven level is seen"
    }
    set before [expr {$moving - 1}]
    set driven [lindex $samples $before 1]

    set last [lindex $samples end 2]
    set inputRising [expr {$last > $first}]
    set inputEdge [expr {$inputRising ? "rise" : "fall"}]
    set inputLevel [expr {$vdd * [yards::kit::header input_threshold_pct_$inputEdge] / 100.0}]
    set outputFalling [expr {$driven > 0.5 * $vdd}]
    set target [expr {$outputFalling ? $driven - 0.1 * $vdd : $driven + 0.1 * $vdd}]

    set inputTime ""
    set outputTime ""
    set furthest 0.0
    set previous [lindex $samples $before]
    foreach sample [lrange $samples $moving end] {
        lassign $previous t0 out0 in0
        lassign $sample t1 out1 in1
        if {$inputTime eq "" && ($inputRising ? $in0 < $inputLevel && $in1 >= $inputLevel : $in0 > $inputLevel && $in1 <= $inputLevel)} {
            set inputTime [between $t0 $in0 $t1 $in1 $inputLevel]
        }
        if {$outputTime eq "" && ($outputFalling ? $out1 <= $target : $out1 >= $target)} {
            set outputTime [between $t0 $out0 $t1 $out1 $target]
        }
        set furthest [expr {max($furthest, abs($out1 - $driven))}]
        set previous $sample
    }
    if {$inputTime eq ""} {
        yards::fail "$arc: the enable input never crosses [format %.3f $inputLevel] V (it ends at [format %.3f $last] V)"
    }
    if {$outputTime eq ""} {
        yards::fail "$arc: the output never moves 0.1 x vdd ([format %.3f [expr {0.1 * $vdd}]] V) from its driven level [format %.4f $driven] V (largest move [format %.4f $furthest] V by [format %.4f [expr {[lindex $samples end 0] * 1e9}]] ns)"
    }
    return [dict create driven $driven edge [expr {$outputFalling ? "fall" : "rise"}] \
        input_time [expr {$inputTime * 1e9}] output_time [expr {$outputTime * 1e9}] \
        delay [expr {($outputTime - $inputTime) * 1e9}]]
}

# table value against playback
proc yards::disable::agree {value playback} {
    variable fraction
    variable floor
    foreach number [list $value $playback] {
        if {![string is double -strict $number] || $number != $number} {
            yards::fail "disable check: '$number' is not a delay"
        }
    }
    set bound [expr {max($fraction * abs($playback), $floor)}]
    set error [expr {$value - $playback}]
    return [dict create error $error bound $bound pass [expr {abs($error) <= $bound}]]
}

# the playback decks run through the project's runner with its cache off, so that ngspice always
# writes the waveform; a reason per deck, empty when its waveform is there
proc yards::disable::run {decks jobs} {
    foreach deck $decks {
        file delete -force [dict get $deck wave]
        file mkdir [file dirname [dict get $deck wave]]
    }
    set runnable [lmap deck $decks {dict create name [dict get $deck name] text [dict get $deck text] includes {}}]
    set results [dict create]
    if {[catch {yards::runner::run $runnable -jobs $jobs -cache 0 -label "disable playback decks"} message]} {
        foreach deck $decks {
            dict set results [dict get $deck name] $message
        }
        return $results
    }
    foreach deck $decks {
        set reason ""
        if {![file exists [dict get $deck wave]]} {
            set reason "ngspice wrote no waveform at [dict get $deck wave]"
        }
        dict set results [dict get $deck name] $reason
    }
    return $results
}

# decks of one table at one point
proc yards::disable::plan {full netlist group table slew load} {
    if {$table ni {cell_rise cell_fall}} {
        yards::fail "[arc $full $group]: table $table is neither cell_rise nor cell_fall"
    }
    if {![file exists $netlist]} {
        yards::fail "[arc $full $group]: netlist $netlist is missing"
    }
    set short [yards::kit::short_name $full]
    set decks {}
    set index 0
    foreach when [dict get $group states] {
        set side [side $full $group $when]
        if {[table_of [dict get $side level]] eq $table} {
            set name $short.[dict get $group related_pin]-[dict get $group pin].$table.$index
            set wave [yards::build_dir disable $name.txt]
            lappend decks [dict replace [deck $name [fields $full $netlist $group $side $slew $load $wave]] when $when]
        }
        incr index
    }
    if {[llength $decks] == 0} {
        yards::fail "[arc $full $group]: no side state drives the level that $table leaves"
    }
    return [dict create full $full arc [arc $full $group] table $table slew $slew load $load decks $decks]
}

# slowest side state
proc yards::disable::measure {case results} {
    set vdd [yards::kit::record vdd]
    set arc "[dict get $case arc] [dict get $case table]"
    set wanted [expr {[dict get $case table] eq "cell_fall" ? "fall" : "rise"}]
    set slowest ""
    set states {}
    foreach deck [dict get $case decks] {
        set name [dict get $deck name]
        if {![dict exists $results $name]} {
            yards::fail "$arc: deck $name was not run"
        }
        if {[dict get $results $name] ne ""} {
            yards::fail "$arc: [dict get $results $name]"
        }
        set found [crossing [read_waveform [dict get $deck wave] $arc] $vdd $arc]
        if {[dict get $found edge] ne $wanted} {
            yards::fail "$arc: with [dict get $deck when] the output sits at [format %.4f [dict get $found driven]] V before the edge, not at the level that [dict get $case table] leaves"
        }
        lappend states [dict get $deck when] $found
        if {$slowest eq "" || [dict get $found delay] > $slowest} {
            set slowest [dict get $found delay]
        }
    }
    return [dict create playback $slowest states $states]
}

# one point outside a record
proc yards::disable::playback {full netlist group table slew load {jobs 1}} {
    set case [plan $full $netlist $group $table $slew $load]
    return [measure $case [run [dict get $case decks] $jobs]]
}

proc yards::disable::middle {values} {
    return [lindex $values [expr {([llength $values] - 1) / 2}]]
}

proc yards::disable::position {values value} {
    set index 0
    foreach entry $values {
        if {abs($entry - $value) <= 1e-6 * abs($value)} {
            return $index
        }
        incr index
    }
    return -1
}

proc yards::disable::ordinal {index} {
    set number [expr {$index + 1}]
    switch -- [expr {$number % 100 >= 11 && $number % 100 <= 13 ? 0 : $number % 10}] {
        1 { return ${number}st }
        2 { return ${number}nd }
        3 { return ${number}rd }
        default { return ${number}th }
    }
}

# cases of one record
proc yards::disable::cases {path} {
    if {![file exists $path]} {
        yards::fail "disable check: no characterisation record at $path"
    }
    set record [yards::lvf::read_record $path]
    set groups [groups $record]
    if {[llength $groups] == 0} {
        yards::fail "disable check: record $path has no three_state_disable group"
    }
    if {[dict get $record corner] ne [yards::kit::record corner]} {
        yards::fail "disable check: record $path is of corner [dict get $record corner], the kit is loaded at [yards::kit::record corner]"
    }
    set full [yards::kit::full_name [dict get $record cell]]
    if {![dict exists $record netlist] || [dict get $record netlist] eq ""} {
        yards::fail "disable check: record $path names no netlist"
    }
    set netlist [file join [yards::home] [dict get $record netlist]]

    set result {}
    foreach group $groups {
        set arc [arc $full $group]
        foreach table {cell_rise cell_fall} {
            set entry [dict create arc $arc table $table point "" value "" case "" problem ""]
            if {[catch {dict merge $entry [locate $full $netlist $group $table]} located]} {
                dict set entry problem [string map {"yards: " ""} $located]
                lappend result $entry
                continue
            }
            lappend result $located
        }
    }
    return $result
}

proc yards::disable::locate {full netlist group table} {
    set arc [arc $full $group]
    if {[dict get $group missing] ne ""} {
        yards::fail "$arc: the record holds no tables ([dict get $group missing])"
    }
    if {![dict exists $group $table]} {
        yards::fail "$arc: the record has no $table table"
    }
    set record [yards::kit::cell $full]
    set pin [dict get $group pin]
    set related [dict get $group related_pin]
    set indexes [dict get $record pins $pin indexes]
    if {![dict exists $indexes $related three_state_disable cell_rise]} {
        yards::fail "$arc: the kit has no three_state_disable index"
    }

    # middle of the kit index
    lassign [dict get $indexes $related three_state_disable cell_rise] kitSlews kitLoads
    set slew [middle $kitSlews]
    set load [middle $kitLoads]
    set row [position [dict get $group index_1] $slew]
    set column [position [dict get $group index_2] $load]
    if {$row < 0 || $column < 0} {
        yards::fail "$arc: slew $slew ns and load $load pF, the middle of the kit index, are not both in the record's index"
    }
    set value [lindex [dict get $group $table] $row $column]
    if {![string is double -strict $value]} {
        yards::fail "$arc: $table holds '$value' at slew $slew ns, load $load pF"
    }
    set point "slew [format %g $slew] ns ([ordinal $row]), load [format %g $load] pF ([ordinal $column])"
    return [dict create point $point value $value case [plan $full $netlist $group $table $slew $load]]
}

# every record in one pool
proc yards::disable::check {paths jobs} {
    set entries {}
    foreach path $paths {
        lappend entries {*}[cases $path]
    }
    set decks {}
    foreach entry $entries {
        if {[dict get $entry problem] eq ""} {
            lappend decks {*}[dict get $entry case decks]
        }
    }
    set results [expr {[llength $decks] ? [run $decks $jobs] : {}}]

    set rows {}
    foreach entry $entries {
        set row [dict create arc [dict get $entry arc] table [dict get $entry table] point [dict get $entry point] \
            value [dict get $entry value] playback "" error "" bound "" verdict "cannot be measured" reason [dict get $entry problem]]
        if {[dict get $entry problem] eq ""} {
            if {[catch {measure [dict get $entry case] $results} measured]} {
                dict set row reason [string map {"yards: " ""} $measured]
            } else {
                set playback [dict get $measured playback]
                set judged [agree [dict get $entry value] $playback]
                dict set row playback $playback
                dict set row error [dict get $judged error]
                dict set row bound [dict get $judged bound]
                dict set row verdict [expr {[dict get $judged pass] ? "pass" : "beyond bound"}]
            }
        }
        lappend rows $row
    }
    return $rows
}

proc yards::disable::line {row} {
    set text "[dict get $row arc]  [dict get $row table]  [dict get $row point]"
    if {[dict get $row value] ne ""} {
        append text "  table [format %.6f [dict get $row value]] ns"
    }
    if {[dict get $row playback] ne ""} {
        set percent [expr {100.0 * [dict get $row error] / [dict get $row playback]}]
        append text "  playback [format %.6f [dict get $row playback]] ns" \
            "  error [format %+.3f [expr {[dict get $row error] * 1000}]] ps ([format %+.2f $percent]%, bound [format %.2f [expr {[dict get $row bound] * 1000}]] ps)"
    }
    append text "  [dict get $row verdict]"
    if {[dict get $row reason] ne ""} {
        append text ": [dict get $row reason]"
    }
    return $text
}
