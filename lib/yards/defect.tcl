namespace eval yards::defect {
    variable folds 10
    # the defect-free twin
    variable control_ohms 0.001
    # sweep grid between the kit's corner voltages, millivolts
    variable grid_mv 50
}

proc yards::defect_screen {args} {
    set options [yards::options [dict create \
        -cell "" -open "" -ohms {1k 3k 10k 30k} -vdd sweep -mc 100 -seed 11 -slew "" -load "" \
        -arcs "" -refine 2 -jobs 0 -launcher "" -out [yards::build_dir defect] -netlists ""] $args]
    set plan [yards::defect::check_options $options]
    yards::runner::claim
    try {
        return [yards::defect::run $plan]
    } finally {
        yards::runner::release
    }
}

# every option before any deck
proc yards::defect::check_options {options} {
    variable folds
    dict with options {}
    if {${-cell} eq ""} {
        yards::fail "defect_screen needs -cell"
    }
    if {${-open} eq "" || [llength ${-open}] != 1} {
        yards::fail "-open takes one net named as in the kit's CDL, not '${-open}'"
    }
    set ohms [ohms_list ${-ohms}]
    if {${-vdd} eq "sweep"} {
        set volts [sweep [file dirname [yards::kit::record liberty]] [yards::kit::record lib]]
    } else {
        set volts [volts_list ${-vdd}]
    }
    if {![string is integer -strict ${-mc}] || ${-mc} < $folds} {
        yards::fail "-mc takes at least $folds instances, one a fold of the cross-validation, not '${-mc}'"
    }
    if {![string is integer -strict ${-seed}] || ${-seed} < 0} {
        yards::fail "-seed takes a whole number, not '${-seed}'"
    }
    foreach key {-slew -load} {
        set value [set $key]
        if {$value ne "" && (![string is double -strict $value] || $value <= 0)} {
            yards::fail "$key takes a positive number in library units, not '$value'"
        }
    }
    if {![string is integer -strict ${-refine}] || ${-refine} < 0 || ${-refine} > 2} {
        yards::fail "-refine takes 0, 1 or 2 rounds, not '${-refine}'"
    }
    set jobs [yards::jobs ${-jobs}]
    if {${-launcher} ne "" && [auto_execok [lindex ${-launcher} 0]] eq ""} {
        yards::fail "-launcher: [lindex ${-launcher} 0] is not a command on PATH"
    }
    if {[file exists ${-out}] && ![file isdirectory ${-out}]} {
        yards::fail "-out ${-out} is a file, not a folder"
    }

    set full [yards::kit::full_name ${-cell}]
    set record [yards::kit::cell $full]
    if {[dict get $record sequential]} {
        yards::fail "[dict get $record short] is a sequential cell, and its arcs are not built yet (signoff/pending row statement:flip_flop_arcs)"
    }
    if {${-netlists} eq ""} {
        set -netlists [yards::build_dir extract]
    }
    set style $::yards::state(style)
    set netlist [file join ${-netlists} $full.$style.spice]
    set names [file join ${-netlists} $full.names]
    foreach {what path} [list "style $style netlist" $netlist "net names" $names] {
        if {![file exists $path]} {
            yards::fail "no $what for [dict get $record short] at $path: run yards::extract first"
        }
    }
    set net [layout_net $names ${-open}]

    set groups [yards::arcs::groups $full]
    set known [lmap group $groups {dict get $group name}]
    foreach name ${-arcs} {
        if {$name ni $known} {
            yards::fail "-arcs: [dict get $record short] has no arc $name (arcs: [join $known {, }])"
        }
    }
    return [dict create full $full short [dict get $record short] cdl_net ${-open} net $net \
        netlist $netlist ohms $ohms volts $volts samples ${-mc} seed ${-seed} slew ${-slew} load ${-load} \
        arcs ${-arcs} refine ${-refine} jobs $jobs launcher ${-launcher} out ${-out} style $style]
}

# resistances in ohms, ascending, each above the defect-free twin's
proc yards::defect::ohms_list {list} {
    variable control_ohms
    if {[llength $list] == 0} {
        yards::fail "-ohms takes at least one resistance"
    }
    set result {}
    foreach text $list {
        if {[catch {yards::netlist::value $text} value] || $value <= $control_ohms} {
            yards::fail "-ohms: '$text' is not a resistance above the defect-free $control_ohms ohms"
        }
        if {$value in $result} {
            yards::fail "-ohms: $text is given twice"
        }
        lappend result $value
    }
    return [lsort -real $result]
}

proc yards::defect::volts_list {list} {
    if {[llength $list] == 0} {
        yards::fail "-vdd takes sweep or a list of volts"
    }
    set result {}
    foreach text $list {
        if {![string is double -strict $text] || $text <= 0} {
            yards::fail "-vdd: '$text' is not a supply in volts"
        }
        if {$text in $result} {
            yards::fail "-vdd: $text is given twice"
        }
        lappend result $text
    }
    return [lsort -real $result]
}

# the kit's corner voltages and a grid between them
proc yards::defect::sweep {folder lib} {
    variable grid_mv
    set corners {}
    foreach path [glob -nocomplain -directory $folder ${lib}__*.lib] {
        if {![regexp {__([a-z]+_n?[0-9]+C_[0-9]v[0-9]+)\.lib$} [file tail $path] -> corner]} {
            continue
        }
        set millivolts [expr {round([dict get [yards::kit::parse_corner $corner] vdd] * 1000)}]
        if {$millivolts ni $corners} {
            lappend corners $millivolts
        }
    }
    if {[llength $corners] < 2} {
        yards::fail "the sweep needs two corner voltages at least, and $folder holds [llength $corners] corner file(s) of $lib"
    }
    set corners [lsort -integer $corners]
    set points $corners
    set low [lindex $corners 0]
    set high [lindex $corners end]
    for {set mv [expr {($low / $grid_mv + 1) * $grid_mv}]} {$mv < $high} {incr mv $grid_mv} {
        if {$mv ni $points} {
            lappend points $mv
        }
    }
    return [lmap mv [lsort -integer $points] {format %.2f [expr {$mv / 1000.0}]}]
}

# a CDL net through Netgen's node matching
proc yards::defect::layout_net {path net} {
    set map {}
    foreach line [split [string trim [yards::read_file $path]] \n] {
        if {[catch {llength $line} count] || $count != 2} {
            yards::fail "unparsed line '$line' in $path"
        }
        dict set map [lindex $line 0] [lindex $line 1]
    }
    if {![dict exists $map $net]} {
        yards::fail "net $net is not a net of the kit's CDL as $path maps it (nets: [join [lsort -dictionary [dict keys $map]] {, }])"
    }
    return [dict get $map $net]
}

# ten folds of instances 1 to COUNT, each instance in one fold with both its twins
proc yards::defect::folds {count seed} {
    variable folds
    set order {}
    for {set instance 1} {$instance <= $count} {incr instance} {
        lappend order $instance
    }
    # Fisher-Yates on the minimal standard generator, so that every platform gives the same folds
    set state [expr {($seed % 2147483646) + 1}]
    for {set last [expr {$count - 1}]} {$last > 0} {incr last -1} {
        set state [expr {($state * 16807) % 2147483647}]
        set pick [expr {$state % ($last + 1)}]
        set held [lindex $order $last]
        lset order $last [lindex $order $pick]
        lset order $pick $held
    }
    set result [lrepeat $count 0]
    set position 0
    foreach instance $order {
        lset result [expr {$instance - 1}] [expr {$position % $folds + 1}]
        incr position
    }
    return $result
}

# the run

proc yards::defect::run {plan} {
    variable control_ohms
    dict with plan {}
    set record [yards::kit::cell $full]
    set rails [dict keys [dict get $record pg_pins]]
    set original [yards::netlist::read $netlist $full]
    set opened [yards::netlist::open_net $original $net $rails]
    set folder [file join $out $short [file_safe $cdl_net]]
    file mkdir $folder
    set openPath [yards::netlist::write [dict get $opened netlist] [file join $folder open.$style.spice] \
        "$short with a series open on $cdl_net ($net, [dict get $opened style] open), written by yards::defect_screen"]
    yards::log "$short: open on $cdl_net (layout net $net) as a [dict get $opened style] open, [dict get $opened drive] to [dict get $opened receive]"

    # arcs whose stage chain crosses the net
    set stages [yards::netlist::stages $original $rails]
    set graphNet [graph_net $original $net]
    set refused {}
    set chained {}
    set groupIndex 0
    foreach group [yards::arcs::groups $full] {
        set name [dict get $group name]
        if {[llength $arcs] && $name ni $arcs} {
            incr groupIndex
            continue
        }
        if {[dict get $group timing_type] ne "combinational"} {
            lappend refused [list $name "a [dict get $group timing_type] arc, which the screen does not time"]
        } elseif {![yards::netlist::on_chain $stages [dict get $group related_pin] [dict get $group pin] $graphNet]} {
            lappend refused [list $name "$cdl_net lies on no chain of stages from [dict get $group related_pin] to [dict get $group pin]"]
        } else {
            lappend chained $groupIndex
        }
        incr groupIndex
    }

    # slowest side state of each edge at the operating point, at the accepted step
    set work [dict create $full [yards::char::prepare $full $netlist]]
    set points {}
    set corners {}
    set state [dict get $work $full]
    foreach groupIndex $chained {
        set group [lindex [dict get $state groups] $groupIndex]
        lassign [operating_point $group $slew $load] pointSlew pointLoad
        dict set points $full [dict get $group name] [list [list $pointSlew $pointLoad "" ""]]
        dict set corners $full [dict get $group name] [list $pointSlew $pointLoad]
    }
    set datasets {}
    if {[llength $chained]} {
        set work [yards::char::simulate $work [yards::char::requests_for $work $points ""] $jobs $launcher defect_point]
        lassign [yards::char::accept_steps $work $corners $jobs $launcher] work steps
        set state [dict get $work $full]
        foreach groupIndex $chained {
            set group [lindex [dict get $state groups] $groupIndex]
            set name [dict get $group name]
            lassign [dict get $corners $full $name] pointSlew pointLoad
            set outcome [dict get $steps $full $name]
            if {[lindex $outcome 0] ne "accept"} {
                yards::fail "$short $name: [lindex $outcome 1]"
            }
            set values [yards::char::slowest $state $group $pointSlew $pointLoad]
            if {[dict get $values failed] ne ""} {
                yards::fail "$short $name: no nominal result at the operating point: [dict get $values failed]"
            }
            foreach outEdge {rise fall} {
                lappend datasets [dict create group $group name $name edge $outEdge \
                    side [lindex [dict get $group states] [dict get $values state_$outEdge]] \
                    slew $pointSlew load $pointLoad tmax [dict get $values tmax] \
                    stretch [dict get $values stretch]]
            }
        }
    }

    # the net must move in the edge's own nominal run
    set nominals {}
    if {[llength $datasets]} {
        set nominals [nominal_run $full $openPath $opened $datasets $ohms $jobs $launcher]
    }
    set kept {}
    foreach dataset $datasets nominal $nominals {
        set swing [dict get $nominal swing]
        dict set dataset nominal_delays [dict get $nominal delays]
        foreach value [list $control_ohms {*}$ohms] delay [dict get $nominal delays] {
            dict set dataset nominal_at $value $delay
        }
        if {$swing < 0.5 * [yards::kit::record vdd]} {
            lappend refused [list [dataset_name $dataset] \
                "$cdl_net does not toggle in the nominal run (it moves [format %.3f $swing] V)"]
        } else {
            dict set dataset index [llength $kept]
            dict set dataset swing $swing
            lappend kept $dataset
        }
    }
    foreach entry $refused {
        yards::log "$short: [lindex $entry 0] refused: [lindex $entry 1]"
    }
    if {[llength $kept] == 0} {
        yards::fail "$short: $cdl_net lies on no arc that the screen times: [join [lmap entry $refused {join $entry {: }}] {; }]"
    }

    # the population and its twins, then the screens, with opens added between the smallest open
    # caught and the one below it
    set foldList [folds $samples $seed]
    set master $ohms
    set kept [lmap dataset $kept {dict set dataset ohms $ohms}]
    set delays [population $full $openPath $opened $kept $volts $master $samples $seed $jobs $launcher]
    for {set round 0} {1} {incr round} {
        set screens {}
        set index 0
        foreach dataset $kept {
            set path [file join $folder [dataset_name $dataset].csv]
            yards::write_file $path [csv_text $dataset $delays $volts $master $samples $foldList]
            dict set screens [dataset_name $dataset] [yards::screen::screens [read_csv $path] [yards::kit::record vdd]]
            incr index
        }
        if {$round >= $refine} {
            break
        }
        set wanted {}
        set added {}
        set index 0
        foreach dataset $kept {
            # the refinement serves both screens, so that the finding separates them
            set values {}
            dict for {kind entries} [dict get $screens [dataset_name $dataset]] {
                set value [yards::screen::refinement $entries]
                if {$value ne "" && $value ni [dict get $dataset ohms] && $value ni $values} {
                    lappend values $value
                }
            }
            foreach value $values {
                if {$value ni $master} {
                    lappend master $value
                }
                set ohmIndex [expr {[lsearch -exact $master $value] + 1}]
                for {set instance 1} {$instance <= $samples} {incr instance} {
                    for {set voltIndex 0} {$voltIndex < [llength $volts]} {incr voltIndex} {
                        dict set wanted $instance.$index.$voltIndex.$ohmIndex 1
                    }
                }
                dict lappend added [dataset_name $dataset] [ohms_text $value]
                set dataset [dict set dataset ohms [lsort -real [list {*}[dict get $dataset ohms] $value]]]
            }
            lset kept $index $dataset
            incr index
        }
        if {[dict size $added] == 0} {
            break
        }
        yards::log "$short: refinement round [expr {$round + 1}] adds [join [lmap {name values} $added {string cat $name " " [join $values {, }]}] {; }]"
        set delays [dict merge $delays [population $full $openPath $opened $kept $volts $master $samples $seed $jobs $launcher $wanted]]
    }

    set written {}
    foreach dataset $kept {
        set name [dataset_name $dataset]
        lappend written [file join $folder $name.csv]
        yards::write_file [file join $folder $name.labels.csv] [yards::screen::labels_text [dict get $screens $name]]
    }
    set report [file join $folder screen.txt]
    yards::write_file $report [summary_text $plan $opened $kept $refused $delays $volts $master $screens]
    yards::log "$short: [llength $kept] arc datasets of $samples instances at [llength $volts] voltages in $folder"
    return [dict create folder $folder datasets $written summary $report refused $refused screens $screens \
        nominal [lmap dataset $kept {dict create name [dataset_name $dataset] load [dict get $dataset load] \
            ohms $ohms delays [dict get $dataset nominal_delays]}]]
}

proc yards::defect::file_safe {name} {
    return [regsub -all {[^A-Za-z0-9_.-]} $name _]
}

proc yards::defect::dataset_name {dataset} {
    return "[dict get $dataset name].cell_[dict get $dataset edge]"
}

# the net's name in the collapsed topology
proc yards::defect::graph_net {netlist net} {
    set members [yards::netlist::members $netlist $net]
    if {[llength $members] == 0} {
        yards::fail "net $net is not in [dict get $netlist source]"
    }
    return [yards::netlist::base [lindex $members 0]]
}

proc yards::defect::operating_point {group slew load} {
    lassign [yards::mc::check_point $group] defaultSlew defaultLoad
    return [list [expr {$slew eq "" ? $defaultSlew : $slew}] [expr {$load eq "" ? $defaultLoad : $load}]]
}

# Window of one edge at a supply and an open. The nominal run takes the characterisation's window,
# which settles the output fully, with the open's time constant on the load five times over. The
# instances need only the delay, so their window ends 2.5 times the nominal delay at that open past
# the ramp, scaled by the square of the supply's drop, and an edge whose window proves too short
# runs again. Above the kit's supply the window keeps its nominal length, because an open's time
# constant does not shrink with the supply.
proc yards::defect::window {full dataset volts ohms {stretch 1}} {
    set group [dict get $dataset group]
    set load [dict get $dataset load]
    set window [yards::char::timing $full $group [dict get $dataset slew] $load [expr {[dict get $dataset stretch] * $stretch}]]
    set start [dict get $window start]
    set ramp [dict get $window ramp]
    set scale [expr {max(1.0, ([yards::kit::record vdd] / $volts) ** 2)}]
    if {[dict exists $dataset nominal_at $ohms]} {
        set stop [expr {$start + $ramp + 2.5 * $stretch * $scale * [dict get $dataset nominal_at $ohms] * 1e-3}]
    } else {
        set settle [expr {[dict get $window stop] - $start - 2.0 * $ramp}]
        set constant [expr {$ohms * ($load + 0.005) * 1e-3 * $stretch}]
        set stop [expr {$start + 2.0 * $ramp + $settle * $scale + 5.0 * $constant}]
    }
    return [dict create start $start ramp $ramp stop $stop end [expr {$stop - 0.001}]]
}

# One edge of a dataset at one supply and one open. Every source follows the supply, and so do
# the measure levels, which stay at their fraction of it.
proc yards::defect::edge_block {full dataset opened volts ohms id {stretch 1} {extra {}}} {
    set record [yards::kit::cell $full]
    set group [dict get $dataset group]
    set related [dict get $group related_pin]
    set pin [dict get $group pin]
    set side [dict get $dataset side]
    set positive [expr {[dict get $group sense] eq "positive"}]
    set outEdge [dict get $dataset edge]
    set inEdge [expr {($outEdge eq "rise") == $positive ? "rise" : "fall"}]
    set window [window $full $dataset $volts $ohms $stretch]
    set start [dict get $window start]
    set ramp [dict get $window ramp]
    set stop [dict get $window stop]
    set divisions [yards::char::divisions $group]
    set v0 [expr {$inEdge eq "rise" ? 0 : $volts}]
    set v1 [expr {$inEdge eq "rise" ? $volts : 0}]

    set lines [list "alter @r.xdut.[string tolower [dict get $opened resistor]]\[resistance\] = [yards::decks::number $ohms]" \
        "alter vpwr dc = [yards::decks::number $volts]"]
    foreach {name entry} [dict get $record pins] {
        if {[dict get $entry direction] ne "input"} {
            continue
        }
        set node [yards::char::node $name]
        if {$name eq $related} {
            set points [lmap value [list 0 $v0 {*}[yards::decks::ramp_points $v0 $v1 [expr {$start * 1e-9}] \
                [expr {$ramp * 1e-9}] $divisions] [expr {$stop * 1e-9}] $v1] {yards::decks::number $value}]
        } else {
            set points [yards::decks::level [expr {[dict exists $side $name] && [dict get $side $name] ? $volts : 0}]]
        }
        lappend lines "alter @v$node\[pwl\] = \[ [join $points { }] \]"
    }
    lappend lines {*}[yards::char::output_alters $full "" $pin [dict get $dataset load]]

    set in [yards::char::node $related]
    set out [yards::char::node $pin]
    set inLevel [expr {$volts * [yards::kit::header input_threshold_pct_$inEdge] / 100.0}]
    set outLevel [expr {$volts * [yards::kit::header output_threshold_pct_$outEdge] / 100.0}]
    set step [yards::decks::number [expr {[dict get $dataset tmax] * 1e-9}]]
    lappend lines "tran $step [yards::decks::number [expr {$stop * 1e-9}]] 0 $step" \
        "meas tran d trig v($in) val=[yards::decks::number $inLevel] $inEdge=1 targ v($out) val=[yards::decks::number $outLevel] $outEdge=1" \
        "meas tran v find v($out) at=[yards::decks::number [expr {[dict get $window end] * 1e-9}]]" \
        {*}$extra
    set names [list d v {*}[lmap line $extra {lindex $line 2}]]
    lappend lines {*}[yards::char::print_lines $id $names] "destroy all"
    return [join $lines \n]
}

# a deck of the defect template: nominal models without instances, else one section an instance
proc yards::defect::deck {name full openPath pass models sections} {
    set instance [yards::char::instance $full ""]
    set fields [dict create CELL $full CORNER [yards::kit::record corner] PASS $pass \
        MODELS [yards::decks::models_line $models] NETLIST [file normalize $openPath] \
        TEMP [yards::kit::record temp] VDD [yards::kit::record vdd] \
        SOURCES [join [dict get $instance sources] \n] CONNECTIONS [join [dict get $instance connections] " "] \
        LOADS [join [dict get $instance loads] \n] POINTS [join $sections \n\n]]
    return [yards::mc::refuse_seed [yards::decks::make $name defect.sp $fields [list $openPath]]]
}

# The nominal run at the kit's supply: the swing of the net in each dataset's defect-free edge,
# and the delay (ps) at every resistance, the defect-free one first
proc yards::defect::nominal_run {full openPath opened datasets ohms jobs launcher} {
    variable control_ohms
    # an open port is read at the cell's pin, where the receive side of the open sits
    if {[dict get $opened style] eq "port"} {
        set node [yards::char::node [dict get $opened net]]
    } else {
        set node xdut.[dict get $opened drive]
    }
    set vdd [yards::kit::record vdd]
    set blocks {}
    set datasetIndex 0
    foreach dataset $datasets {
        set ohmIndex 0
        foreach value [list $control_ohms {*}$ohms] {
            set extra {}
            if {$ohmIndex == 0} {
                set extra [list "meas tran high max v($node)" "meas tran low min v($node)"]
            }
            lappend blocks [edge_block $full $dataset $opened $vdd $value n$datasetIndex.$ohmIndex 1 $extra]
            incr ohmIndex
        }
        incr datasetIndex
    }
    set short [yards::kit::short_name $full]
    set decks [list [deck $short.defect_nominal $full $openPath "nominal run at [yards::kit::record vdd] V" \
        [yards::kit::record section] $blocks]]
    set results [dict get [yards::runner::run $decks -jobs $jobs -launcher $launcher -label "defect nominal deck"] $short.defect_nominal]
    set outcome {}
    set datasetIndex 0
    foreach dataset $datasets {
        foreach name {high low} {
            if {![dict exists $results n$datasetIndex.0 $name] || ![string is double -strict [dict get $results n$datasetIndex.0 $name]]} {
                yards::fail "$short [dataset_name $dataset]: the nominal run gave no $name for the net's swing"
            }
        }
        set delays {}
        set ohmIndex 0
        foreach value [list $control_ohms {*}$ohms] {
            set problem [edge_result $results n$datasetIndex.$ohmIndex $dataset $vdd]
            if {$problem ne ""} {
                yards::fail "$short [dataset_name $dataset] nominal run at [ohms_text $value]: $problem"
            }
            lappend delays [expr {[dict get $results n$datasetIndex.$ohmIndex d] * 1e12}]
            incr ohmIndex
        }
        lappend outcome [dict create swing [expr {[dict get $results n$datasetIndex.0 high] - [dict get $results n$datasetIndex.0 low]}] \
            delays $delays]
        incr datasetIndex
    }
    return $outcome
}

# every instance's section: its draws, every dataset at every supply and open, its draws again
proc yards::defect::instance_section {full devices opened datasets volts ohms instance seed stretches {only ""}} {
    variable control_ohms
    set number [expr {[yards::mc::sample_seed $seed $instance] + [yards::mc::cell_stream $full]}]
    set prints [lmap device $devices {string cat "print " [yards::mc::draw_vector xdut $device]}]
    set lines [list "setseed $number" "mc_source" "echo \"yards-point d$instance\"" {*}$prints "echo \"yards-point-end\""]
    set datasetIndex 0
    foreach dataset $datasets {
        set voltIndex 0
        foreach supply $volts {
            set ohmIndex 0
            foreach value [list $control_ohms {*}$ohms] {
                set id $instance.$datasetIndex.$voltIndex.$ohmIndex
                if {$only eq "" || [dict exists $only $id]} {
                    set stretch [expr {[dict exists $stretches $id] ? [dict get $stretches $id] : 1}]
                    lappend lines [edge_block $full $dataset $opened $supply $value $id $stretch]
                }
                incr ohmIndex
            }
            incr voltIndex
        }
        incr datasetIndex
    }
    lappend lines "echo \"yards-point e$instance\"" {*}$prints "echo \"yards-point-end\""
    return [join $lines \n]
}

# Monte Carlo instances with their twins. An edge whose window was too short for a slow tail runs
# again, longer, in its instance's section, which draws the instance afresh from its seed.
proc yards::defect::population {full openPath opened datasets volts ohms samples seed jobs launcher {wanted ""}} {
    set short [yards::kit::short_name $full]
    set devices [yards::mc::devices $openPath]
    set stretches {}
    set todo {}
    for {set instance 1} {$instance <= $samples} {incr instance} {
        lappend todo $instance
    }
    set delays {}
    set failures {}
    set only $wanted
    for {set attempt 0} {$attempt < 3 && [llength $todo]} {incr attempt} {
        # Loading the models takes about 8 s a session and a transient about 0.05 s, so a deck runs
        # several instances, about two decks a worker, each instance drawn afresh by setseed and mc_source
        set decks {}
        foreach positions [yards::mc::batches [llength $todo] [yards::jobs $jobs]] {
            set batch [lmap position $positions {lindex $todo [expr {$position - 1}]}]
            set sections [lmap instance $batch {
                instance_section $full $devices $opened $datasets $volts $ohms $instance $seed $stretches $only
            }]
            lappend decks [deck $short.defect.[lindex $batch 0]-[lindex $batch end] $full $openPath \
                "instances [lindex $batch 0] to [lindex $batch end] of seed $seed" \
                [yards::kit::record mm_section] $sections]
        }
        set results [yards::runner::run $decks -jobs $jobs -launcher $launcher -label "defect decks, attempt [expr {$attempt + 1}]"]
        set merged {}
        dict for {name deckResults} $results {
            set merged [dict merge $merged $deckResults]
        }
        set outcome [collect $short $merged $todo $devices $datasets $volts $ohms $only]
        set delays [dict merge $delays [dict get $outcome delays]]
        set failures [dict get $outcome failures]
        set todo {}
        set only {}
        foreach failure $failures {
            lassign $failure id message
            dict set only $id 1
            set instance [lindex [split $id .] 0]
            if {$instance ni $todo} {
                lappend todo $instance
            }
            set stretch [expr {[dict exists $stretches $id] ? [dict get $stretches $id] : 1}]
            dict set stretches $id [expr {$stretch * 3}]
        }
        if {[llength $todo]} {
            yards::log "$short: [llength $failures] edges of [llength $todo] instances run again with a window three times longer, first: [lindex $failures 0 1]"
        }
    }
    if {[llength $todo]} {
        yards::fail "$short: [llength $failures] edges failed after three attempts: [join [lmap failure [lrange $failures 0 4] {lindex $failure 1}] {; }]"
    }
    return $delays
}

# Delays in ps of the instances' edges, and the edges that failed. A draw that is missing, or that
# differs between the start and the end of an instance's section, fails the run.
proc yards::defect::collect {short results instances devices datasets volts ohms {only ""}} {
    variable control_ohms
    set delays {}
    set failures {}
    foreach instance $instances {
        foreach name [lmap device $devices {yards::mc::draw_vector xdut $device}] {
            foreach point [list d$instance e$instance] {
                if {![dict exists $results $point $name] || ![string is double -strict [dict get $results $point $name]]} {
                    yards::fail "$short instance $instance: no draw printed for $name"
                }
            }
            if {[dict get $results d$instance $name] != [dict get $results e$instance $name]} {
                yards::fail "$short instance $instance: $name changed within the instance's deck"
            }
        }
        set datasetIndex 0
        foreach dataset $datasets {
            set voltIndex 0
            foreach supply $volts {
                set ohmIndex 0
                foreach value [list $control_ohms {*}$ohms] {
                    set id $instance.$datasetIndex.$voltIndex.$ohmIndex
                    if {$only ne "" && ![dict exists $only $id]} {
                        incr ohmIndex
                        continue
                    }
                    set problem [edge_result $results $id $dataset $supply]
                    if {$problem eq ""} {
                        dict set delays $id [expr {[dict get $results $id d] * 1e12}]
                    } else {
                        lappend failures [list $id "instance $instance [dataset_name $dataset] at $supply V and [ohms_text $value]: $problem"]
                    }
                    incr ohmIndex
                }
                incr voltIndex
            }
            incr datasetIndex
        }
    }
    return [dict create delays $delays failures $failures]
}

# a delay must exist and the output must be past its far slew threshold by the window's end
proc yards::defect::edge_result {results id dataset volts} {
    foreach name {d v} {
        if {![dict exists $results $id $name]} {
            return "no $name printed"
        }
        if {![string is double -strict [dict get $results $id $name]]} {
            return "measure $name failed"
        }
    }
    if {[dict get $results $id d] <= 0} {
        return "delay [dict get $results $id d] s is not positive"
    }
    set edge [dict get $dataset edge]
    set level [expr {$volts * [yards::kit::header slew_[expr {$edge eq "rise" ? "upper" : "lower"}]_threshold_pct_$edge] / 100.0}]
    set end [dict get $results $id v]
    if {($edge eq "rise" && $end < $level) || ($edge eq "fall" && $end > $level)} {
        return "the output ends at [format %.3f $end] V, short of the [format %.3f $level] V slew threshold"
    }
    return ""
}

proc yards::defect::ohms_text {value} {
    if {$value < 1} {
        return "[format %g [expr {$value * 1000}]] mOhm"
    }
    if {$value < 1000} {
        return "[format %g $value] Ohm"
    }
    return "[format %g [expr {$value / 1000.0}]] kOhm"
}

# one row per instance and resistance, the defect-free twin first
proc yards::defect::csv_text {dataset delays volts ohms samples foldList} {
    variable control_ohms
    set datasetIndex [dict get $dataset index]
    set lines [list [join [list instance fold resistance label {*}[lmap value $volts {string cat delay_ $value}]] ,]]
    set own [expr {[dict exists $dataset ohms] ? [dict get $dataset ohms] : $ohms}]
    for {set instance 1} {$instance <= $samples} {incr instance} {
        foreach value [list $control_ohms {*}$own] {
            set ohmIndex [ohm_index $ohms $value]
            set row [list $instance [lindex $foldList [expr {$instance - 1}]] [format %g $value] [expr {$ohmIndex > 0}]]
            for {set voltIndex 0} {$voltIndex < [llength $volts]} {incr voltIndex} {
                lappend row [format %.4f [dict get $delays $instance.$datasetIndex.$voltIndex.$ohmIndex]]
            }
            lappend lines [join $row ,]
        }
    }
    return "[join $lines \n]\n"
}

# place of a resistance in the edges' ids: 0 for the defect-free twin, then the run's own order
proc yards::defect::ohm_index {ohms value} {
    variable control_ohms
    if {$value eq $control_ohms} {
        return 0
    }
    set index [lsearch -exact $ohms $value]
    if {$index < 0} {
        yards::fail "resistance $value is not one of the run's {$ohms}"
    }
    return [expr {$index + 1}]
}

proc yards::defect::mean_and_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        yards::fail "a spread needs two values at least, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# the voltages that the summary reports: the kit's own supply and the sweep's two ends
proc yards::defect::summary_volts {volts} {
    set result {}
    set nominal [yards::kit::record vdd]
    foreach value [list [lindex $volts 0] $nominal [lindex $volts end]] {
        set index [lsearch -real -exact $volts $value]
        if {$index >= 0 && $index ni $result} {
            lappend result $index
        }
    }
    return [lsort -integer $result]
}

proc yards::defect::summary_text {plan opened datasets refused delays volts master {screens {}}} {
    variable control_ohms
    dict with plan {}
    set lines [list "Defect screen of $short, open on $cdl_net (layout net $net, [dict get $opened style] open, [dict get $opened drive] to [dict get $opened receive])" \
        "Netlist: style $style, $samples instances of seed $seed, corner [yards::kit::record corner]" \
        "Supply sweep (V): [join $volts { }]" \
        "Opens: [join [lmap value $ohms {ohms_text $value}] {, }], against the defect-free twin at [ohms_text $control_ohms]" ""]
    if {[llength $refused]} {
        lappend lines "Arcs refused:"
        foreach entry $refused {
            lappend lines "  [lindex $entry 0]: [lindex $entry 1]"
        }
        lappend lines ""
    }
    set columns [summary_volts $volts]
    lappend lines "Delay mean and standard deviation (ps) over the instances; shift is the mean's rise over the defect-free twin in standard deviations of the defect-free instances"
    foreach dataset $datasets {
        set datasetIndex [dict get $dataset index]
        set side [yards::arcs::when [dict get $dataset side]]
        lappend lines "" "[dataset_name $dataset]: slew [dict get $dataset slew] ns, load [dict get $dataset load] pF, side state [expr {$side eq "" ? "none" : $side}], step [format %.3f [expr {[dict get $dataset tmax] * 1000}]] ps, net swing [format %.3f [dict get $dataset swing]] V"
        set nominal [dict get $dataset nominal_delays]
        set shifts {}
        foreach value $ohms delay [lrange $nominal 1 end] {
            lappend shifts "[ohms_text $value] +[format %.2f [expr {$delay - [lindex $nominal 0]}]] (0.69 R C [format %.2f [expr {0.69 * $value * [dict get $dataset load]}]])"
        }
        lappend lines "  nominal run at [yards::kit::record vdd] V: [format %.2f [lindex $nominal 0]] ps defect-free; shift (ps) against the load's 0.69 R C: [join $shifts {, }]"
        set header [format "  %-12s" resistance]
        foreach column $columns {
            append header [format " | %-27s" "[lindex $volts $column] V mean sigma shift"]
        }
        lappend lines $header
        set reference {}
        set own [expr {[dict exists $dataset ohms] ? [dict get $dataset ohms] : $master}]
        foreach value [list $control_ohms {*}$own] {
            set ohmIndex [ohm_index $master $value]
            set line [format "  %-12s" [ohms_text $value]]
            foreach column $columns {
                set list {}
                for {set instance 1} {$instance <= $samples} {incr instance} {
                    lappend list [dict get $delays $instance.$datasetIndex.$column.$ohmIndex]
                }
                lassign [mean_and_sigma $list] mean sigma
                if {$ohmIndex == 0} {
                    dict set reference $column [list $mean $sigma]
                }
                lassign [dict get $reference $column] baseMean baseSigma
                set shift [expr {$baseSigma > 0 ? ($mean - $baseMean) / $baseSigma : 0.0}]
                append line [format " | %8.2f %7.3f %9.2f  " $mean $sigma $shift]
            }
            lappend lines $line
        }
        if {[dict exists $screens [dataset_name $dataset]]} {
            lappend lines "" {*}[yards::screen::report_lines [dataset_name $dataset] [dict get $screens [dataset_name $dataset]]]
        }
    }
    return "[join $lines \n]\n"
}

# a dataset as written: every row complete, every instance with one row at every resistance
proc yards::defect::read_csv {path} {
    set text [yards::read_file $path]
    if {[string index $text end] ne "\n"} {
        yards::fail "$path is truncated: its last line has no end"
    }
    set lines [split [string trimright $text \n] \n]
    set header [split [lindex $lines 0] ,]
    if {[lrange $header 0 3] ne {instance fold resistance label} || [llength $header] < 5} {
        yards::fail "$path: header '[lindex $lines 0]' is not instance, fold, resistance, label and delays"
    }
    set volts {}
    foreach column [lrange $header 4 end] {
        if {![regexp {^delay_([0-9.]+)$} $column -> value] || ![string is double -strict $value]} {
            yards::fail "$path: column '$column' is not a delay at a voltage"
        }
        lappend volts $value
    }
    set rows {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            yards::fail "$path line $number: [llength $fields] fields, not [llength $header]"
        }
        lassign $fields instance fold resistance label
        if {![string is integer -strict $instance] || $instance < 1 || ![string is integer -strict $fold] || $fold < 1
                || ![string is double -strict $resistance] || $resistance <= 0 || $label ni {0 1}} {
            yards::fail "$path line $number: '$line' is garbled"
        }
        set delays [lrange $fields 4 end]
        foreach delay $delays {
            if {![string is double -strict $delay] || $delay <= 0} {
                yards::fail "$path line $number: delay '$delay' is not a positive number"
            }
        }
        if {[dict exists $seen $instance $resistance]} {
            yards::fail "$path line $number: instance $instance at $resistance ohms appears twice"
        }
        dict set seen $instance $resistance $fold
        lappend rows [dict create instance $instance fold $fold resistance $resistance label $label delays $delays]
    }
    if {[llength $rows] == 0} {
        yards::fail "$path holds no row"
    }
    set resistances {}
    dict for {instance entries} $seen {
        set list [lsort -real [dict keys $entries]]
        if {$resistances eq ""} {
            set resistances $list
        } elseif {$list ne $resistances} {
            yards::fail "$path: instance $instance has rows at {$list} ohms, not at {$resistances} as the first"
        }
        if {[llength [lsort -unique [dict values $entries]]] != 1} {
            yards::fail "$path: the twins of instance $instance lie in different folds"
        }
    }
    return [dict create volts $volts rows $rows resistances $resistances]
}
