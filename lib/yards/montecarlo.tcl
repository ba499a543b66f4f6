namespace eval yards::mc {}

# sigma points of a group
proc yards::mc::points {group mode} {
    set index1 [dict get $group kit_index_1]
    set index2 [dict get $group kit_index_2]
    if {$mode eq "full"} {
        set slews $index1
        set loads $index2
    } elseif {$mode eq "ci"} {
        set slews [list [lindex $index1 0] [lindex $index1 end]]
        set loads [list [lindex $index2 0] [lindex $index2 end]]
    } else {
        yards::fail "Monte Carlo points must be ci or full, not '$mode'"
    }
    return [dict create index_1 $slews index_2 $loads check [check_point $group]]
}

proc yards::mc::check_point {group} {
    set kit1 [dict get $group kit_index_1]
    set kit2 [dict get $group kit_index_2]
    return [list [lindex $kit1 [expr {min(2, [llength $kit1] - 1)}]] [lindex $kit2 [expr {min(3, [llength $kit2] - 1)}]]]
}

# nominal side states at one point
proc yards::mc::items_of {state groupIndex group slew load} {
    set values [yards::char::slowest $state $group $slew $load]
    if {[dict get $values failed] ne ""} {
        yards::fail "[dict get $state short] [dict get $group name]: no nominal result at slew $slew, load $load"
    }
    set items {}
    foreach index [lsort -unique [list [dict get $values state_rise] [dict get $values state_fall]]] {
        set nominal [yards::char::measured $state $group $index $slew $load]
        # a sample's slow tail may need more than the nominal window: twice it costs little at a coarse step
        lappend items [list $groupIndex $index $slew $load [dict get $values tmax] [expr {2 * [dict get $values stretch]}] $nominal]
    }
    return $items
}

# Where the input ramp is faster than the output, breakpoints every twentieth of the output's
# transition, across it, give the fine step where the output moves, so that the ramp's step does
# not hold over a long window. Each halving of the group's step halves their spacing. Where the
# ramp is the slower, the cell's inner nodes move through the ramp ahead of the output, where
# breakpoints around the output leave a coarse step, so such a point gets none and runs at its
# nominal step over the whole window.
proc yards::mc::marked_step {full group slew load stretch nominal edge} {
    if {[dict get $group timing_type] ne "combinational"} {
        return {}
    }
    set derate [yards::kit::header slew_derate_from_library]
    set span [expr {([yards::kit::header slew_upper_threshold_pct_rise] - [yards::kit::header slew_lower_threshold_pct_rise]) / 100.0}]
    set window [yards::char::timing $full $group $slew $load $stretch]
    set ramp [dict get $window ramp]
    set positive [expr {[dict get $group sense] eq "positive"}]
    set outEdge [expr {($edge == 1) == $positive ? "rise" : "fall"}]
    foreach name [list cell_$outEdge ${outEdge}_transition] {
        if {![dict exists $nominal $name] || ![string is double -strict [dict get $nominal $name]]} {
            return {}
        }
    }
    set fullSwing [expr {[dict get $nominal ${outEdge}_transition] * $derate / $span}]
    if {$ramp >= $fullSwing} {
        return {}
    }
    set crossing [expr {[dict get $window start] + $ramp / 2.0 + [dict get $nominal cell_$outEdge]}]
    set divisions [yards::char::divisions $group]
    set times {}
    for {set k [expr {-$divisions}]} {$k <= 2 * $divisions} {incr k} {
        set time [expr {$crossing + $k * $fullSwing / $divisions}]
        if {$time > 0 && $time < [dict get $window stop]} {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    # both slew thresholds of a sample must lie half a full swing inside the breakpoints
    set from [expr {max(0.0, $crossing - $fullSwing / 2.0)}]
    set until [expr {[lindex $times end] - $fullSwing / 2.0}]
    return [dict create step [expr {$fullSwing / $divisions}] times $times \
        edge $outEdge from $from until $until]
}

# A sample's delay can move as far as its output's swing, so its edge can fall outside the
# breakpoints, where the coarse step misplaces its threshold crossings. The control block finds
# both crossings of the sample and, when either lies outside, runs the edge again at the point's
# nominal step over the whole window. A failed crossing measure keeps its out-of-window default, so
# that edge runs again too.
proc yards::mc::edge_check {marked out id} {
    set vdd [yards::kit::record vdd]
    set edge [dict get $marked edge]
    set low [expr {$vdd * [yards::kit::header slew_lower_threshold_pct_$edge] / 100.0}]
    set high [expr {$vdd * [yards::kit::header slew_upper_threshold_pct_$edge] / 100.0}]
    set levels [expr {$edge eq "rise" ? [list $low $high] : [list $high $low]}]
    set lines [list "let e$id = -1" "let f$id = 1" "let r$id = 0"]
    foreach name [list e$id f$id] level $levels {
        lappend lines "meas tran $name when v($out)=$level $edge=1"
    }
    set from [yards::decks::number [expr {[dict get $marked from] * 1e-9}]]
    set until [yards::decks::number [expr {[dict get $marked until] * 1e-9}]]
    return [dict create lines $lines condition "(e$id lt $from) or (f$id gt $until)" flag r$id]
}

# the edges of a sample point that had breakpoints, and those of them that ran again
proc yards::mc::edge_flags {full group slew load stretch nominal raw} {
    set result [dict create checked 0 again 0 failed ""]
    foreach edge {1 2} {
        if {[dict size [marked_step $full $group $slew $load $stretch $nominal $edge]] == 0} {
            continue
        }
        dict incr result checked
        set flag [expr {[dict exists $raw r$edge] ? [dict get $raw r$edge] : ""}]
        if {![string is double -strict $flag] || ($flag != 0 && $flag != 1)} {
            if {[dict get $result failed] eq ""} {
                dict set result failed "the edge check of edge $edge printed no flag at slew $slew, load $load"
            }
            continue
        }
        if {$flag == 1} {
            dict incr result again
        }
    }
    return $result
}

# One ngspice session runs several samples: setseed and mc_source draw every instance afresh
# without loading the models again, exactly as a fresh deck with that seed would. The deck must
# carry no .option seed, which mc_source would apply to every sample.
proc yards::mc::sample_deck {work plan samples seed} {
    if {[dict size $plan] != 1} {
        yards::fail "a sample deck holds one cell, not [dict size $plan]"
    }
    set instances {}
    set includes {}
    set cellIndex 0
    set names {}
    set prints {}
    dict for {full items} $plan {
        incr cellIndex
        set prefix c${cellIndex}_
        set state [dict get $work $full]
        lappend includes [dict get $state netlist]
        lappend names [dict get $state short]
        foreach device [devices [dict get $state netlist]] {
            lappend prints "print [draw_vector x$prefix $device]"
        }
        set instance [yards::char::instance $full $prefix]
        lappend instances {*}[dict get $instance sources] {*}[dict get $instance loads] \
            "x$prefix [join [dict get $instance connections] { }] $full" \
            "vmark$prefix mark$prefix 0 pwl(0 0 1 0)" "rmark$prefix mark$prefix 0 1e12"
    }

    set steps 0
    dict for {full items} $plan {
        set steps [expr {max($steps, [llength $items])}]
    }
    set blocks {}
    for {set step 0} {$step < $steps} {incr step} {
        set parts {}
        set cellIndex 0
        dict for {full items} $plan {
            incr cellIndex
            set item [lindex $items $step]
            if {$item eq ""} {
                continue
            }
            lassign $item groupIndex stateIndex slew load itemStep stretch nominal
            set state [dict get $work $full]
            set group [lindex [dict get $state groups] $groupIndex]
            set side [lindex [dict get $group states] $stateIndex]
            dict set parts $cellIndex [list $full $group $slew $load $itemStep $stretch $nominal \
                [dict get [yards::char::point_parts $full $group $side $slew $load $itemStep $stretch \
                    c${cellIndex}_ _c$cellIndex timing [yards::char::divisions $group]] phases]]
        }

        set lines {}
        for {set phaseIndex 0} {$phaseIndex < 2} {incr phaseIndex} {
            set alters {}
            set measures {}
            set echoes {}
            set stop 0
            set tmax ""
            set coarse ""
            set checks {}
            set conditions {}
            set flags {}
            set fine ""
            dict for {cellIndex entry} $parts {
                lassign $entry full group slew load itemStep stretch nominal phases
                set phase [lindex $phases $phaseIndex]
                if {$phase eq ""} {
                    lappend alters "alter @vmarkc${cellIndex}_\[pwl\] = \[ 0 0 1 0 \]"
                    continue
                }
                lappend alters {*}[dict get $phase alters]
                set marked [marked_step $full $group $slew $load $stretch $nominal [expr {$phaseIndex + 1}]]
                set printed [dict get $phase names]
                if {[dict size $marked] > 0} {
                    set coarse [expr {$coarse eq "" ? [dict get $marked step] : max($coarse, [dict get $marked step])}]
                    set points {}
                    foreach time [dict get $marked times] {
                        lappend points [yards::decks::number [expr {$time * 1e-9}]] 0
                    }
                    lappend alters "alter @vmarkc${cellIndex}_\[pwl\] = \[ 0 0 [join $points { }] \]"
                    set check [edge_check $marked c${cellIndex}_[yards::char::node [dict get $group pin]] \
                        [expr {$phaseIndex + 1}]_c$cellIndex]
                    lappend checks {*}[dict get $check lines]
                    lappend conditions [dict get $check condition]
                    lappend flags [dict get $check flag]
                    lappend printed [dict get $check flag]
                    set fine [expr {$fine eq "" ? $itemStep : min($fine, $itemStep)}]
                } else {
                    lappend alters "alter @vmarkc${cellIndex}_\[pwl\] = \[ 0 0 1 0 \]"
                    set tmax [expr {$tmax eq "" ? $itemStep : min($tmax, $itemStep)}]
                }
                lappend measures {*}[dict get $phase measures]
                lappend echoes {*}[yards::char::print_lines c$cellIndex.s$step $printed]
                set stop [expr {max($stop, [dict get $phase stop])}]
            }
            if {[llength $measures] == 0} {
                continue
            }
            # every marked point has breakpoints where it moves, so the coarsest of their steps serves
            # the rest of the transient; a point without breakpoints keeps its own step
            if {$tmax eq ""} {
                set tmax $coarse
            } elseif {$coarse ne ""} {
                set tmax [expr {min($tmax, $coarse)}]
            }
            set stopText [yards::decks::number [expr {$stop * 1e-9}]]
            set stepText [yards::decks::number [expr {$tmax * 1e-9}]]
            lappend lines {*}$alters "tran $stepText $stopText 0 $stepText" {*}$measures
            if {[llength $checks] > 0} {
                set fineText [yards::decks::number [expr {min($fine, $tmax) * 1e-9}]]
                lappend lines {*}$checks "if [join $conditions { or }]" "tran $fineText $stopText 0 $fineText" \
                    {*}[lmap flag $flags {string cat "let $flag = 1"}] {*}$measures "end"
            }
            lappend lines {*}$echoes
        }
        lappend lines "destroy all"
        lappend blocks [join $lines \n]
    }
    set sections {}
    set stream [cell_stream [lindex [dict keys $plan] 0]]
    foreach sample $samples {
        set number [expr {[sample_seed $seed $sample] + $stream}]
        set section [list "setseed $number" "mc_source" "echo \"yards-point d$sample\"" {*}$prints "echo \"yards-point-end\""]
        foreach block $blocks {
            lappend section [string map [list "yards-point c" "yards-point $sample.c"] $block]
        }
        lappend sections [join $section \n]
    }
    set first [lindex $samples 0]
    set last [lindex $samples end]
    set fields [dict create SAMPLES "$first to $last" SEED $seed CORNER [yards::kit::record corner] \
        CELLS [join $names ", "] \
        MODELS [yards::decks::models_line [yards::kit::record mm_section]] \
        INCLUDES [join [lmap path $includes {format {.include "%s"} [file normalize $path]}] \n] \
        TEMP [yards::kit::record temp] \
        VDD [yards::kit::record vdd] INSTANCES [join $instances \n] POINTS [join $sections \n\n]]
    return [refuse_seed [yards::decks::make sample.$seed.[join $names -].$first-$last sample.sp $fields $includes]]
}

proc yards::mc::refuse_seed {deck} {
    if {[regexp -nocase {(^|\n)\s*\.option[^\n]*\mseed\s*=} [dict get $deck text]]} {
        yards::fail "sample deck [dict get $deck name] carries .option seed, which mc_source would apply to every sample"
    }
    return $deck
}

proc yards::mc::sample_seed {seed sample} {
    return [expr {$seed * 1000 + $sample}]
}

# Each cell has its own deck, and mc_source draws its devices in netlist order, so without an
# offset per cell the first devices of every cell would share their draws in a sample.
proc yards::mc::cell_stream {full} {
    return [expr {1000000 * ([zlib crc32 $full] % 1000)}]
}

# samples in batches, one ngspice session each, about two batches a worker
proc yards::mc::batches {samples jobs} {
    set size [expr {max(1, int(ceil($samples / (2.0 * $jobs))))}]
    set result {}
    for {set first 1} {$first <= $samples} {incr first $size} {
        set batch {}
        for {set sample $first} {$sample < $first + $size && $sample <= $samples} {incr sample} {
            lappend batch $sample
        }
        lappend result $batch
    }
    return $result
}

# transistors of a netlist with their kit sigma
proc yards::mc::devices {netlist} {
    set devices {}
    foreach line [logical_lines $netlist] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || ![string match sky130_fd_pr__* [lindex $words 5]]} {
            continue
        }
        set params {}
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            }
        }
        foreach key {w l} {
            if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
                yards::fail "device [lindex $words 0] of $netlist has no $key"
            }
        }
        set mult [expr {[dict exists $params mult] ? [dict get $params mult] : 1}]
        lappend devices [dict create name [lindex $words 0] model [lindex $words 5] \
            drain [lindex $words 1] gate [lindex $words 2] source [lindex $words 3] bulk [lindex $words 4] \
            w [dict get $params w] l [dict get $params l] mult $mult \
            sigma [device_sigma [lindex $words 5] [dict get $params w] [dict get $params l] $mult]]
    }
    if {[llength $devices] == 0} {
        yards::fail "$netlist holds no transistor"
    }
    return $devices
}

# Transistors of one model that share gate, bulk and the pair of drain and source act as one, so
# their draws enter the fit as one regressor: each draw weighted by its width times its sigma, the
# share of drain current that it moves, and scaled so the regressor stays a standard normal. This
# keeps buf_8's 22 transistors to four regressors, within a third of 50 samples.
proc yards::mc::parallel_groups {devices} {
    set groups {}
    set index 0
    foreach device $devices {
        set ends [lsort [list [dict get $device drain] [dict get $device source]]]
        set key [list [dict get $device model] [dict get $device gate] [dict get $device bulk] {*}$ends]
        set weight [expr {[dict get $device w] * [dict get $device mult] * [dict get $device sigma]}]
        dict lappend groups $key [list $index $weight]
        incr index
    }
    set result {}
    dict for {key members} $groups {
        set norm [expr {sqrt([tcl::mathop::+ {*}[lmap member $members {expr {[lindex $member 1] ** 2}}]])}]
        lappend result [lmap member $members {list [lindex $member 0] [expr {[lindex $member 1] / $norm}]}]
    }
    return $result
}

# one sample's draws as standard normal regressors, one a group of parallel transistors
proc yards::mc::regressors {row sigmas groups} {
    lmap group $groups {
        set sum 0.0
        foreach member $group {
            lassign $member index weight
            set sum [expr {$sum + $weight * [lindex $row $index] / [lindex $sigmas $index]}]
        }
        set sum
    }
}

# the instance parameter that holds a device's drawn threshold offset
proc yards::mc::draw_vector {instance device} {
    return "@m.[string tolower $instance].[string tolower [dict get $device name]].m[dict get $device model]\[delvto\]"
}

# every device's delvto without mismatch, from the nominal model section
proc yards::mc::nominal_draws {work jobs launcher} {
    set decks {}
    dict for {full state} $work {
        set frame [yards::char::deck_frame $full [dict get $state netlist]]
        set lines [list "op" "echo \"yards-point n\""]
        foreach device [devices [dict get $state netlist]] {
            lappend lines "print [draw_vector xdut $device]"
        }
        lappend lines "echo \"yards-point-end\""
        dict set frame POINTS [join $lines \n]
        dict set frame PASS "threshold offsets without mismatch"
        lappend decks [yards::decks::make [dict get $state short].nominal_draws nominal.sp $frame [list [dict get $state netlist]]]
    }
    set results [yards::runner::run $decks -jobs $jobs -launcher $launcher -label "nominal threshold decks"]
    set values {}
    dict for {full state} $work {
        set printed [dict get $results [dict get $state short].nominal_draws]
        set list {}
        foreach device [devices [dict get $state netlist]] {
            set name [draw_vector xdut $device]
            set value ""
            if {[dict exists $printed n $name]} {
                set value [dict get $printed n $name]
            }
            if {![string is double -strict $value]} {
                yards::fail "[dict get $state short]: no nominal delvto printed for [dict get $device name]"
            }
            lappend list $value
        }
        dict set values $full $list
    }
    return $values
}

# Items run longest window first, so that the cells of one transient have windows alike, because
# the transient runs the longest window at the smallest step of its cells.
proc yards::mc::order {full state items} {
    set keyed {}
    foreach item $items {
        lassign $item groupIndex stateIndex slew load tmax stretch
        set group [lindex [dict get $state groups] $groupIndex]
        set stop [dict get [yards::char::timing $full $group $slew $load $stretch] stop]
        lappend keyed [list $stop $tmax $item]
    }
    set sorted [lsort -real -decreasing -index 1 $keyed]
    return [lmap entry [lsort -real -decreasing -index 0 $sorted] {lindex $entry 2}]
}

# sample standard deviation, n - 1
proc yards::mc::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        yards::fail "a standard deviation needs two samples, not $count"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            yards::fail "sample value '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# no two samples of an arc equal, and none equal to the nominal: a sample of an arc is the vector
# of all its entries, because ngspice keeps a measure to seven digits and single entries of two
# samples then tie by chance; a reused seed makes every entry tie
proc yards::mc::population {samples nominal what} {
    set count [llength $samples]
    foreach sample $samples {
        if {[llength $sample] != [llength $nominal]} {
            yards::fail "$what: a sample holds [llength $sample] entries, the nominal [llength $nominal]"
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $samples $i] eq $nominal} {
            return "$what: sample [expr {$i + 1}] equals the nominal values"
        }
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[lindex $samples $i] eq [lindex $samples $j]} {
                return "$what: samples [expr {$i + 1}] and [expr {$j + 1}] are equal in every entry, so two samples are equal"
            }
        }
    }
    return ""
}

# samples 1 to N of one seed
proc yards::mc::run {work samples seed mode jobs launcher} {
    if {![string is integer -strict $samples] || $samples < 2} {
        yards::fail "-mc needs two samples at least, not '$samples'"
    }
    if {![string is integer -strict $seed] || $seed < 0} {
        yards::fail "-seed takes a whole number, not '$seed'"
    }
    set plan {}
    set layout {}
    dict for {full state} $work {
        set items {}
        set groupIndex 0
        foreach group [dict get $state groups] {
            if {[dict get $group missing] eq ""} {
                set chosen [points $group $mode]
                set pointList {}
                foreach slew [dict get $chosen index_1] {
                    foreach load [dict get $chosen index_2] {
                        lappend pointList [list $slew $load]
                    }
                }
                lassign [dict get $chosen check] checkSlew checkLoad
                if {[list $checkSlew $checkLoad] ni $pointList} {
                    lappend pointList [list $checkSlew $checkLoad]
                }
                foreach point $pointList {
                    lassign $point slew load
                    lappend items {*}[items_of $state $groupIndex $group $slew $load]
                }
                dict set layout $full $groupIndex $chosen
            }
            incr groupIndex
        }
        if {[llength $items] > 0} {
            dict set plan $full [order $full $state $items]
        }
    }
    if {[dict size $plan] == 0} {
        return $work
    }

    set nominalDraws [nominal_draws $work $jobs $launcher]

    # One cell a deck, because idle cells in a transient cost several times a lone cell's time.
    # The costliest decks go first, so that no worker is left with a long deck at the end.
    set weighted {}
    set deckOf {}
    foreach batch [batches $samples [yards::jobs $jobs]] {
        dict for {full items} $plan {
            set deck [sample_deck $work [dict create $full $items] $batch $seed]
            set devices [llength [devices [dict get $work $full netlist]]]
            lappend weighted [list [expr {[llength $items] * $devices * [llength $batch]}] $deck]
            foreach sample $batch {
                dict set deckOf $full $sample [dict get $deck name]
            }
        }
    }
    set decks [lmap entry [lsort -integer -decreasing -index 0 $weighted] {lindex $entry 1}]
    set results [yards::runner::run $decks -jobs $jobs -launcher $launcher -label "Monte Carlo sample decks"]

    # draws and values per cell, item and sample
    set allDraws [lrepeat $samples {}]
    set allSigmas {}
    set allModels {}
    dict for {full items} $plan {
        set state [dict get $work $full]
        set devices [devices [dict get $state netlist]]
        set sigmas [lmap device $devices {dict get $device sigma}]
        lappend allSigmas {*}$sigmas
        lappend allModels {*}[lmap device $devices {dict get $device model}]
        set parallel [parallel_groups $devices]
        set unit [lrepeat [llength $parallel] 1.0]
        set drawRows {}
        set perItem {}
        set failures {}
        set checked 0
        set again 0
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set deckResults [dict get $results [dict get $deckOf $full $sample]]
            set row {}
            foreach device $devices nominal [dict get $nominalDraws $full] {
                set name [draw_vector xc1_ $device]
                if {![dict exists $deckResults d$sample $name] || ![string is double -strict [dict get $deckResults d$sample $name]]} {
                    yards::fail "sample $sample of seed $seed printed no threshold draw for [dict get $state short] [dict get $device name]"
                }
                lappend row [expr {[dict get $deckResults d$sample $name] - $nominal}]
            }
            lappend drawRows [regressors $row $sigmas $parallel]
            lset allDraws [expr {$sample - 1}] [concat [lindex $allDraws [expr {$sample - 1}]] $row]
            set step 0
            foreach item $items {
                lassign $item groupIndex stateIndex slew load itemStep stretch nominal
                set group [lindex [dict get $state groups] $groupIndex]
                set raw {}
                set id $sample.c1.s$step
                if {[dict exists $deckResults $id]} {
                    dict for {name value} [dict get $deckResults $id] {
                        dict set raw [string range $name 0 1] $value
                    }
                }
                set values [yards::char::convert $full $group $slew $load $stretch $raw timing [yards::char::level_of $group $stateIndex]]
                set flags [edge_flags $full $group $slew $load $stretch $nominal $raw]
                incr checked [dict get $flags checked]
                incr again [dict get $flags again]
                if {[dict get $flags failed] ne ""} {
                    dict set values failed [dict get $flags failed]
                }
                if {[dict get $values failed] ne ""} {
                    dict set failures $groupIndex "sample $sample: [dict get $values failed]"
                }
                dict lappend perItem $step $values
                incr step
            }
        }

        yards::log "[dict get $state short]: $again of $checked sample edges with breakpoints fell outside them and ran again at the nominal step"

        # sigma tables and checks per group
        set groups {}
        set groupIndex 0
        foreach group [dict get $state groups] {
            if {![dict exists $layout $full $groupIndex]} {
                lappend groups $group
                incr groupIndex
                continue
            }
            set arc "[dict get $group related_pin] to [dict get $group pin] ([dict get $group sense])"
            if {[dict exists $failures $groupIndex]} {
                set failure "$arc: Monte Carlo [dict get $failures $groupIndex]"
                dict set group missing $failure
                dict lappend state missing $failure
                lappend groups $group
                incr groupIndex
                continue
            }
            set chosen [dict get $layout $full $groupIndex]
            set failure ""
            set vectors [lrepeat $samples {}]
            set nominalVector {}
            set entries {}
            foreach name [yards::char::group_tables $group] {
                set edge [expr {[string match *rise* $name] ? "rise" : "fall"}]
                foreach slew [dict get $chosen index_1] {
                    foreach load [dict get $chosen index_2] {
                        set samplesHere [sample_values $items $perItem $state $groupIndex $group $slew $load $edge $name]
                        lappend nominalVector [dict get [yards::char::slowest $state $group $slew $load] $name]
                        set k 0
                        foreach value $samplesHere {
                            lset vectors $k [concat [lindex $vectors $k] [list $value]]
                            incr k
                        }
                        dict lappend entries $name $samplesHere
                    }
                }
            }
            set verdict [population $vectors $nominalVector $arc]
            if {$verdict ne ""} {
                set failure "population check: $verdict"
            }

            # control-variate sigma of every entry, the plain deviation beside it
            set tables {}
            set plainTables {}
            set errorTables {}
            set meanTables {}
            if {$failure eq ""} {
                dict for {name list} $entries {
                    set position 0
                    foreach part {rows plainRows errorRows meanRows} {
                        set $part {}
                    }
                    foreach slew [dict get $chosen index_1] {
                        foreach part {row plainRow errorRow meanRow} {
                            set $part {}
                        }
                        foreach load [dict get $chosen index_2] {
                            set values [lindex $list $position]
                            set fit [yards::sigma::estimate $values $drawRows $unit]
                            lappend row [dict get $fit sigma]
                            lappend plainRow [dict get $fit plain]
                            lappend errorRow [dict get $fit error]
                            lappend meanRow [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
                            incr position
                        }
                        lappend rows $row
                        lappend plainRows $plainRow
                        lappend errorRows $errorRow
                        lappend meanRows $meanRow
                    }
                    dict set tables ocv_sigma_$name $rows
                    dict set plainTables $name $plainRows
                    dict set errorTables $name $errorRows
                    dict set meanTables $name $meanRows
                }
            }
            if {$failure ne ""} {
                dict set group missing "$arc: $failure"
                dict lappend state missing "$arc: $failure"
            } else {
                lassign [dict get $chosen check] checkSlew checkLoad
                set checkSigma {}
                foreach name [yards::char::group_tables $group] {
                    set edge [expr {[string match *rise* $name] ? "rise" : "fall"}]
                    set fit [yards::sigma::estimate [sample_values $items $perItem $state $groupIndex $group $checkSlew $checkLoad $edge $name] $drawRows $unit]
                    dict set checkSigma $name [dict get $fit sigma]
                }
                dict set group sigma [dict create index_1 [dict get $chosen index_1] index_2 [dict get $chosen index_2] \
                    samples $samples seed $seed mode $mode tables $tables plain $plainTables errors $errorTables \
                    mean $meanTables \
                    check [dict create slew $checkSlew load $checkLoad sigma $checkSigma]]
            }
            lappend groups $group
            incr groupIndex
        }
        dict set state groups $groups
        dict set work $full $state
    }

    # the draws against the kit's sigma, and the estimator against the plain deviation
    set verdict [population $allDraws [lrepeat [llength [lindex $allDraws 0]] 0.0] "threshold draws"]
    if {$verdict ne ""} {
        yards::fail $verdict
    }
    set verdict [yards::sigma::draws_check $allDraws $allSigmas $allModels]
    if {$verdict ne ""} {
        yards::fail "draws check: $verdict"
    }
    set draws [yards::sigma::draws_summary $allDraws $allSigmas $allModels]
    set ratios {}
    dict for {full state} $work {
        foreach group [dict get $state groups] {
            if {![dict exists $group sigma]} {
                continue
            }
            dict for {name rows} [dict get $group sigma plain] {
                foreach plainRow $rows row [dict get $group sigma tables ocv_sigma_$name] {
                    foreach plain $plainRow value $row {
                        if {![string is double -strict $value] || $value <= 0} {
                            yards::fail "[yards::kit::short_name $full] [dict get $group name] $name: sigma '$value' is not positive"
                        }
                        dict lappend ratios $name [expr {$plain / $value}]
                    }
                }
            }
        }
    }
    set summary {}
    dict for {name list} $ratios {
        dict set summary $name [yards::sigma::plain_ratio_summary $list $samples]
        set verdict [dict get $summary $name verdict]
        if {$verdict ne ""} {
            yards::fail "estimator against the plain deviation, $name: $verdict"
        }
    }
    dict for {full state} $work {
        dict set work $full estimator $summary
        dict set work $full draws $draws
    }
    return $work
}

# sample values of one entry
proc yards::mc::sample_values {items perItem state groupIndex group slew load edge name} {
    set chosenState [dict get [yards::char::slowest $state $group $slew $load] state_$edge]
    set step 0
    foreach item $items {
        lassign $item itemGroup itemState itemSlew itemLoad
        if {$itemGroup == $groupIndex && $itemState == $chosenState \
                && [yards::grid::key $itemSlew] eq [yards::grid::key $slew] \
                && [yards::grid::key $itemLoad] eq [yards::grid::key $load]} {
            return [lmap values [dict get $perItem $step] {dict get $values $name}]
        }
        incr step
    }
    yards::fail "[dict get $state short] [dict get $group name]: no sample item at slew $slew, load $load"
}

# threshold sigma of one device from the kit's mismatch expression: the coefficient of the
# AGAUSS draw in the delvto that the model's subcircuit gives its transistor
proc yards::mc::device_sigma {model w l {mult 1}} {
    variable expressions
    if {![info exists expressions($model)]} {
        set expressions($model) [model_expressions $model]
    }
    lassign $expressions($model) delvto swx mismatch
    set values [dict create l $l w $w mult $mult mismatch_factor 1 MC_MM_SWITCH 1 \
        sw_mm_vth0_$model $mismatch]
    set at {}
    foreach draw {0 1} {
        set local $values
        if {$swx ne ""} {
            dict set local swx_vth [evaluate $swx $local $draw]
        }
        lappend at [evaluate $delvto $local $draw]
    }
    set sigma [expr {abs([lindex $at 1] - [lindex $at 0])}]
    if {$sigma <= 0} {
        yards::fail "the mismatch expression of $model gives no threshold spread"
    }
    return $sigma
}

proc yards::mc::model_expressions {model} {
    set base [file join [file dirname [yards::kit::record models]] continuous]
    set text [yards::read_file [file join $base models_fet.spice]]
    if {![regexp -indices "\n\\.subckt\\s+$model\\s" $text where]} {
        yards::fail "no subcircuit $model in the kit's models"
    }
    set stop [string first "\n.ends" $text [lindex $where 1]]
    set lines {}
    foreach line [split [string range $text [lindex $where 0] $stop] \n] {
        if {[string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            append lines " [string range $line 1 end]"
        } else {
            append lines "\n$line"
        }
    }
    set delvto [braced $lines delvto]
    set swx [braced $lines swx_vth]
    if {$delvto eq ""} {
        yards::fail "the subcircuit $model has no delvto expression"
    }
    if {![regexp {AGAUSS} "$delvto $swx"]} {
        yards::fail "the delvto of $model holds no mismatch draw"
    }
    set globals [yards::read_file [file join $base models_global.spice]]
    if {![regexp "sw_mm_vth0_$model\\s*=\\s*(\[-+0-9.eE\]+)" $globals -> mismatch]} {
        yards::fail "no sw_mm_vth0_$model in the kit's models_global.spice"
    }
    return [list $delvto $swx $mismatch]
}

proc yards::mc::braced {text name} {
    if {![regexp -indices "\\m$name\\s*=\\s*\\x7b" $text where]} {
        return ""
    }
    set depth 0
    set start [lindex $where 1]
    for {set position $start} {$position < [string length $text]} {incr position} {
        set character [string index $text $position]
        if {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return [string range $text [expr {$start + 1}] [expr {$position - 1}]]
            }
        }
    }
    yards::fail "expression $name is not closed"
}

# a SPICE expression in Tcl, every name not given is zero; linear terms in the draw survive a difference
proc yards::mc::evaluate {expression values draw} {
    regsub -all -nocase {agauss\s*\([^)]*\)} $expression "($draw)" expression
    set tcl ""
    set position 0
    foreach {whole name} [regexp -all -inline -indices {([A-Za-z_][A-Za-z0-9_]*)} $expression] {
        lassign $name first last
        append tcl [string range $expression $position [expr {$first - 1}]]
        set word [string range $expression $first $last]
        set next [string trimleft [string range $expression [expr {$last + 1}] end]]
        if {[string index $next 0] eq "("} {
            if {[string tolower $word] ni {sqrt abs exp log min max pow}} {
                yards::fail "function $word in a model expression is not known"
            }
            append tcl [string tolower $word]
        } elseif {[dict exists $values $word]} {
            append tcl "([dict get $values $word])"
        } else {
            append tcl 0
        }
        set position [expr {$last + 1}]
    }
    append tcl [string range $expression $position end]
    if {[catch {expr $tcl} result]} {
        yards::fail "cannot evaluate the model expression '$expression': $result"
    }
    return $result
}

# One device's threshold moved by one sigma each way with an alter of its delvto, around the point,
# and set back to its nominal value after it. A source in series with the gate is not the same
# move, because delvto also enters the mobility degradation of these models.
proc yards::mc::offset_blocks {full group side slew load tmax stretch label devices nominals} {
    set blocks {}
    set index 0
    foreach device $devices nominal $nominals {
        set vector [draw_vector xdut $device]
        foreach sign {1 -1} name {p m} {
            set value [format %.12g [expr {$nominal + $sign * [dict get $device sigma]}]]
            lappend blocks [join [list "alter $vector = $value" \
                [yards::char::point_block $full $group $side $slew $load $tmax $stretch k$name$index.$label \
                    [yards::char::divisions $group]] \
                "alter $vector = [format %.12g $nominal]"] \n]
        }
        incr index
    }
    return $blocks
}

proc yards::mc::logical_lines {netlist} {
    set lines {}
    foreach line [split [yards::read_file $netlist] \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# second method at the check point: central differences of each threshold moved by one sigma
proc yards::mc::offset_check {work jobs launcher} {
    set decks {}
    set plans {}
    set nominals [nominal_draws $work $jobs $launcher]
    dict for {full state} $work {
        set netlist [dict get $state netlist]
        set devices [devices $netlist]
        set frame [yards::char::deck_frame $full $netlist]
        set blocks {}
        set groupIndex 0
        foreach group [dict get $state groups] {
            if {[dict exists $group sigma]} {
                lassign [check_point $group] slew load
                foreach item [items_of $state $groupIndex $group $slew $load] {
                    lassign $item itemGroup stateIndex itemSlew itemLoad tmax stretch
                    set side [lindex [dict get $group states] $stateIndex]
                    lappend blocks {*}[offset_blocks $full $group $side $slew $load $tmax $stretch \
                        $groupIndex.$stateIndex $devices [dict get $nominals $full]]
                }
            }
            incr groupIndex
        }
        if {[llength $blocks] == 0} {
            continue
        }
        dict set frame POINTS [join $blocks \n\n]
        dict set frame PASS "threshold offsets of one sigma"
        lappend decks [yards::decks::make [dict get $state short].offset nominal.sp $frame [list $netlist]]
        dict set plans $full $devices
    }
    if {[llength $decks] == 0} {
        return $work
    }
    set results [yards::runner::run $decks -jobs $jobs -launcher $launcher -label "threshold offset decks"]
    dict for {full devices} $plans {
        set state [dict get $work $full]
        set deckResults [dict get $results [dict get $state short].offset]
        set groups {}
        set groupIndex 0
        foreach group [dict get $state groups] {
            if {![dict exists $group sigma]} {
                lappend groups $group
                incr groupIndex
                continue
            }
            lassign [check_point $group] slew load
            set nominal [yards::char::slowest $state $group $slew $load]
            set rss {}
            set failure ""
            foreach name [yards::char::group_tables $group] {
                set edge [expr {[string match *rise* $name] ? "rise" : "fall"}]
                set stateIndex [dict get $nominal state_$edge]
                set plus {}
                set minus {}
                for {set index 0} {$index < [llength $devices]} {incr index} {
                    lappend plus [offset_value $deckResults kp$index.$groupIndex.$stateIndex $full $group $slew $load $nominal $name]
                    lappend minus [offset_value $deckResults km$index.$groupIndex.$stateIndex $full $group $slew $load $nominal $name]
                }
                dict set rss $name [yards::sigma::central_rss $plus $minus]
            }
            set arc "[dict get $group related_pin] to [dict get $group pin] ([dict get $group sense])"
            set ratios {}
            foreach name [yards::char::group_tables $group] {
                set monteCarlo [dict get $group sigma check sigma $name]
                set ratio [ratio $monteCarlo [dict get $rss $name]]
                dict set ratios $name $ratio
                set verdict [judge_ratio $ratio]
                if {$verdict ne "" && $failure eq ""} {
                    set failure "$arc: second method, $name: Monte Carlo sigma [format %.3f [expr {$monteCarlo * 1000}]] ps against a root sum of squares of [format %.3f [expr {[dict get $rss $name] * 1000}]] ps, $verdict"
                }
            }
            dict set group sigma check rss $rss
            dict set group sigma check ratio $ratios
            dict set group sigma check devices [llength $devices]
            if {$failure ne ""} {
                dict set group missing $failure
                dict lappend state missing $failure
            }
            lappend groups $group
            incr groupIndex
        }
        dict set state groups $groups
        dict set work $full $state
    }
    return $work
}

proc yards::mc::offset_value {results id full group slew load nominal name} {
    if {![dict exists $results $id]} {
        yards::fail "threshold offset run $id of [yards::kit::short_name $full] gave no result"
    }
    set stateIndex [lindex [split $id .] end]
    set values [yards::char::convert $full $group $slew $load [dict get $nominal stretch] [dict get $results $id] \
        all [yards::char::level_of $group $stateIndex]]
    if {[dict get $values failed] ne ""} {
        yards::fail "threshold offset run $id of [yards::kit::short_name $full]: [dict get $values failed]"
    }
    return [dict get $values $name]
}

proc yards::mc::ratio {monteCarlo rss} {
    if {![string is double -strict $rss] || $rss <= 0} {
        yards::fail "the root sum of squares '$rss' is not a positive number"
    }
    return [expr {$monteCarlo / $rss}]
}

# the Monte Carlo sigma must lie within 0.8 to 1.25 times the root sum of squares
proc yards::mc::judge_ratio {ratio {low 0.8} {high 1.25}} {
    if {![string is double -strict $ratio]} {
        return "ratio '$ratio' is not a number"
    }
    if {$ratio < $low} {
        return "ratio [format %.3f $ratio] below $low"
    }
    if {$ratio > $high} {
        return "ratio [format %.3f $ratio] above $high"
    }
    return ""
}

# smallest and largest entry of a set of sigma tables, with where they are
proc yards::mc::extremes {tables} {
    set least ""
    set most ""
    dict for {name rows} $tables {
        set i 0
        foreach row $rows {
            set j 0
            foreach value $row {
                if {![string is double -strict $value]} {
                    yards::fail "sigma entry '$value' of $name is not a number"
                }
                if {$least eq "" || $value < [lindex $least 0]} {
                    set least [list $value $name $i $j]
                }
                if {$most eq "" || $value > [lindex $most 0]} {
                    set most [list $value $name $i $j]
                }
                incr j
            }
            incr i
        }
    }
    if {$least eq ""} {
        yards::fail "no sigma entry to compare"
    }
    return [list $least $most]
}

# independent runs compared entry by entry, grouped by arc class
proc yards::mc::compare_runs {first second} {
    package require math::statistics
    set classes {}
    dict for {cell record} $first {
        if {![dict exists $second $cell]} {
            yards::fail "[yards::kit::short_name $cell] is in the first run only"
        }
        set others [dict get [dict get $second $cell] groups]
        foreach group [dict get $record groups] {
            set arc "[yards::kit::short_name $cell] [dict get $group related_pin] to [dict get $group pin] ([dict get $group sense])"
            set match ""
            foreach other $others {
                if {[dict get $other related_pin] eq [dict get $group related_pin] && [dict get $other pin] eq [dict get $group pin] \
                        && [dict get $other sense] eq [dict get $group sense]} {
                    set match $other
                }
            }
            foreach candidate [list $group $match] {
                if {$candidate eq "" || ![dict exists $candidate sigma]} {
                    yards::fail "$arc has no sigma tables in both runs"
                }
            }
            set a [dict get $group sigma]
            set b [dict get $match sigma]
            if {[dict get $a index_1] ne [dict get $b index_1] || [dict get $a index_2] ne [dict get $b index_2]} {
                yards::fail "$arc: the two runs have different sigma indexes"
            }
            foreach run {a b} label {A B} {
                if {![dict exists [set $run] errors]} {
                    yards::fail "$arc: a run's record holds no sampling errors of its sigma"
                }
                set errors$label [dict get [set $run] errors]
            }
            foreach name {cell_rise cell_fall rise_transition fall_transition} {
                set rowsA [dict get $a ocv_sigma_$name]
                set rowsB [dict get $b ocv_sigma_$name]
                set i 0
                foreach slew [dict get $a index_1] {
                    set j 0
                    foreach load [dict get $a index_2] {
                        set valueA [lindex $rowsA $i $j]
                        set valueB [lindex $rowsB $i $j]
                        if {![string is double -strict $valueA] || ![string is double -strict $valueB]} {
                            yards::fail "$arc $name at slew $slew, load $load: an entry is missing"
                        }
                        set error [expr {sqrt([lindex [dict get $errorsA $name] $i $j] ** 2 + [lindex [dict get $errorsB $name] $i $j] ** 2)}]
                        set ratios {}
                        foreach run [list $a $b] value [list $valueA $valueB] {
                            if {[dict exists $run plain $name] && $value > 0} {
                                lappend ratios [expr {[lindex [dict get $run plain $name] $i $j] / $value}]
                            }
                        }
                        dict lappend classes $name [dict create arc $arc slew $slew load $load \
                            first $valueA second $valueB difference [expr {$valueB - $valueA}] error $error ratios $ratios]
                        incr j
                    }
                    incr i
                }
            }
        }
    }
    set result {}
    dict for {name entries} $classes {
        set worst ""
        set chi 0.0
        foreach entry $entries {
            if {$worst eq "" || abs([dict get $entry difference]) > abs([dict get $worst difference])} {
                set worst $entry
            }
            if {[dict get $entry error] > 0} {
                set chi [expr {$chi + ([dict get $entry difference] / [dict get $entry error]) ** 2}]
            }
        }
        set freedom [llength $entries]
        set probability [expr {1.0 - [::math::statistics::cdf-chisquare $freedom $chi]}]
        set first {}
        set second {}
        foreach entry $entries {
            if {[llength [dict get $entry ratios]] == 2} {
                lappend first [lindex [dict get $entry ratios] 0]
                lappend second [lindex [dict get $entry ratios] 1]
            }
        }
        set plain [lmap list [list $first $second] {
            expr {[llength $list] ? [::math::statistics::mean $list] : ""}
        }]
        dict set result $name [dict create worst $worst entries $freedom chi $chi probability $probability plain $plain]
    }
    return $result
}

# the worst entry of each class against 1.5 ps
proc yards::mc::proof_verdict {difference {bound 0.0015}} {
    return [expr {abs($difference) <= $bound ? "within 1.5 ps" : "over 1.5 ps"}]
}

proc yards::mc::proof_report {comparison cells points commit jobs elapsed {command ""}} {
    set lines [list "Independent sigma run" "" \
        "Made by: tclsh flows/proof_sigma.tcl $command at commit $commit," \
        "on [join $cells {, }]: seed 11 with 100 samples against seed 23 with 200 samples, every sigma entry compared." \
        "Run time of both runs: $elapsed s with $jobs workers; the second takes the nominal tables from the cache." \
        "Sigma is the control-variate estimate on the recorded threshold draws. The chi-square sums each entry's" \
        "difference over the two runs' standard errors; plain/cv is the mean ratio of the plain standard deviation" \
        "to that estimate, seed 11 then seed 23." ""]
    lappend lines [format "%-16s %8s %8s %-34s %10s %10s %9s %7s %9s %13s" class "worst_ps" "entries" "arc" "slew_ns" "load_pf" "verdict" "chi2" "p" "plain/cv"]
    dict for {name figures} $comparison {
        set worst [dict get $figures worst]
        set plain [lmap value [dict get $figures plain] {expr {$value eq "" ? "-" : [format %.3f $value]}}]
        lappend lines [format "%-16s %8.3f %8d %-34s %10.5g %10.5g %9s %7.1f %9.3g %13s" $name \
            [expr {abs([dict get $worst difference]) * 1000}] [dict get $figures entries] [dict get $worst arc] \
            [dict get $worst slew] [dict get $worst load] \
            [expr {abs([dict get $worst difference]) <= 0.0015 ? "pass" : "miss"}] \
            [dict get $figures chi] [dict get $figures probability] [join $plain /]]
    }
    set chis {}
    dict for {name figures} $comparison {
        dict set chis $name [list [dict get $figures entries] [dict get $figures chi]]
    }
    lappend lines "" {*}[proof_notes $chis]
    return "[join $lines \n]\n"
}

proc yards::mc::wrap {text {width 110}} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return $lines
}

# The chi-square of a class over its entries is the square of the factor by which the differences
# exceed what the two standard errors predict, so it judges the errors, not the sampling.
proc yards::mc::proof_note {name entries chi} {
    set shown [format %.1f $chi]
    if {$chi == 0} {
        return "$name: the two runs agree in all $entries entries, so the chi-square says nothing of the standard errors."
    }
    set factor [expr {sqrt($chi / $entries)}]
    set text "$name: a chi-square of $shown on $entries entries means that the differences are"
    if {[format %.2f $factor] eq "1.00"} {
        return "$text about as large as the two standard errors predict, so the p-value can be read as a test of sampling error."
    }
    if {$factor > 1} {
        return [format "%s about %.2f times larger than the two standard errors predict. The standard errors that the runs\
            report are understated by that factor, and the p-value is not a test of sampling error until they are corrected." \
            $text $factor]
    }
    return [format "%s about %.2f times the size that the two standard errors predict. The standard errors that the runs\
        report are overstated by a factor of %.2f, and the p-value is not a test of sampling error until they are corrected." \
        $text $factor [expr {1.0 / $factor}]]
}

# pass rule and notes under the class table; CHIS gives entries and chi-square by class
proc yards::mc::proof_notes {chis} {
    set lines [list "Pass rule: a class passes when its worst difference between the two runs (worst_ps) is at most 1.5 ps." "" \
        "What the chi-square says of the standard errors:"]
    dict for {name values} $chis {
        lappend lines {*}[wrap [proof_note $name {*}$values]]
    }
    return $lines
}

# The class table of a proof report, which must end the report and hold the four classes. Each
# row's verdict must follow the 1.5 ps rule from its own worst_ps.
proc yards::mc::read_proof_table {path} {
    set text [yards::read_file $path]
    if {![string match "*\n" $text]} {
        yards::fail "$path is cut short: its last line has no end"
    }
    set lines [split [string range $text 0 end-1] \n]
    set header [lsearch -regexp $lines {^class\s+worst_ps\s+entries\s+arc\s+slew_ns\s+load_pf\s+verdict\s+chi2\s+p\s+plain/cv$}]
    if {$header < 0} {
        yards::fail "$path has no class table"
    }
    set names {cell_rise cell_fall rise_transition fall_transition}
    set classes {}
    set last $header
    foreach line [lrange $lines [expr {$header + 1}] end] {
        if {$line eq ""} {
            break
        }
        if {![regexp {^(\S+)\s+(\d+\.\d{3})\s+(\d+)\s+(\S.*?)\s+(\S+)\s+(\S+)\s+(pass|miss)\s+(\d+\.\d)\s+(\S+)\s+(\S+)$} $line \
                -> name worst entries arc slew load verdict chi p plain]
                || ![string is double -strict $slew] || ![string is double -strict $load] || ![string is double -strict $p]
                || $entries == 0} {
            yards::fail "$path: table row '$line' is garbled"
        }
        if {$name ni $names || [dict exists $classes $name]} {
            yards::fail "$path: table row '$line' is no class, or a class twice"
        }
        if {($worst < 1.5 && $verdict ne "pass") || ($worst > 1.5 && $verdict ne "miss")} {
            yards::fail "$path: $name gives $verdict at $worst ps, against the 1.5 ps rule"
        }
        dict set classes $name [dict create worst $worst entries $entries arc $arc chi $chi verdict $verdict]
        incr last
    }
    set absent [lmap name $names {expr {[dict exists $classes $name] ? [continue] : $name}}]
    if {[llength $absent]} {
        yards::fail "$path: its table is cut short, without [join $absent {, }]"
    }
    if {[string trim [join [lrange $lines [expr {$last + 1}] end] ""]] ne ""} {
        yards::fail "$path has lines after its table"
    }
    return [dict create classes $classes lines [lrange $lines 0 $last]]
}

# a committed proof report with the rule and notes added from its own table
proc yards::mc::add_proof_notes {path command commit} {
    set table [read_proof_table $path]
    set chis {}
    dict for {name figures} [dict get $table classes] {
        dict set chis $name [list [dict get $figures entries] [dict get $figures chi]]
    }
    set lines [dict get $table lines]
    lappend lines "" "The pass rule and the notes below were added by $command at commit $commit, from the table above. Nothing was simulated again." \
        "" {*}[proof_notes $chis]
    return "[join $lines \n]\n"
}
