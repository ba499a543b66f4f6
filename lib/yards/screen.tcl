namespace eval yards::screen {
    # the costs of Statistical Analysis and Optimization of Parametric Delay Test, Section 6.4.5,
    # kept as integers so that no rounding decides a tie
    variable overkill_cost 1
    variable escape_cost 2
    # caught: recall of the opens at least 9 in 10, overkill at most 1 in 10
    variable recall_line {9 10}
    variable overkill_line {1 10}
    # 95 % two-sided normal quantile of the Wilson interval
    variable z 1.959963984540054
    variable neighbours 5
}

# threshold search

# The threshold that minimises C_overkill times overkills plus C_escape times escapes on the
# training rows, a row failing when its delay lies above it. Candidates lie below the least delay
# (every row fails), midway between adjacent distinct delays, and above the greatest (every row
# passes). Equal costs go to fewer overkills, then to the lower threshold.
proc yards::screen::threshold_fit {delays labels} {
    variable overkill_cost
    variable escape_cost
    if {[llength $delays] != [llength $labels] || [llength $delays] == 0} {
        yards::fail "a threshold needs one label a delay and one row at least, not [llength $delays] delays and [llength $labels] labels"
    }
    set goods 0
    set defects 0
    set rows {}
    foreach delay $delays label $labels {
        if {![string is double -strict $delay] || $label ni {0 1}} {
            yards::fail "threshold row '$delay $label' is garbled"
        }
        incr [expr {$label ? "defects" : "goods"}]
        lappend rows [list $delay $label]
    }
    set rows [lsort -real -index 0 $rows]

    # below the least every row fails
    set overkills $goods
    set escapes 0
    set best [list -Inf [expr {$overkill_cost * $overkills}] $overkills $escapes]
    set count [llength $rows]
    set index 0
    while {$index < $count} {
        set value [lindex $rows $index 0]
        while {$index < $count && [lindex $rows $index 0] == $value} {
            if {[lindex $rows $index 1]} {
                incr escapes
            } else {
                incr overkills -1
            }
            incr index
        }
        set threshold [expr {$index < $count ? ($value + [lindex $rows $index 0]) / 2.0 : "Inf"}]
        set cost [expr {$overkill_cost * $overkills + $escape_cost * $escapes}]
        if {$cost < [lindex $best 1] || ($cost == [lindex $best 1] && $overkills < [lindex $best 2])} {
            set best [list $threshold $cost $overkills $escapes]
        }
    }
    lassign $best threshold cost overkills escapes
    return [dict create threshold $threshold cost $cost overkills $overkills escapes $escapes]
}

proc yards::screen::threshold_label {threshold delay} {
    if {$threshold eq "-Inf"} {
        return 1
    }
    if {$threshold eq "Inf"} {
        return 0
    }
    return [expr {$delay > $threshold}]
}

# Each row as tested in its fold: trained on the other folds, labelled by the threshold found
# there. Returns the labels in row order and the threshold of every fold.
proc yards::screen::threshold_screen {rows feature} {
    set folds [lsort -integer -unique [lmap row $rows {dict get $row fold}]]
    if {[llength $folds] < 2} {
        yards::fail "cross-validation needs two folds at least, not [llength $folds]"
    }
    set thresholds {}
    foreach fold $folds {
        set delays {}
        set labels {}
        foreach row $rows {
            if {[dict get $row fold] != $fold} {
                lappend delays [lindex [dict get $row delays] $feature]
                lappend labels [dict get $row label]
            }
        }
        dict set thresholds $fold [dict get [threshold_fit $delays $labels] threshold]
    }
    set predicted [lmap row $rows {
        threshold_label [dict get $thresholds [dict get $row fold]] [lindex [dict get $row delays] $feature]
    }]
    return [dict create labels $predicted thresholds $thresholds]
}

# kNN screen

# A row is an open when C_overkill + C_escape times its defective votes exceeds C_overkill times k,
# that is when the share of defective votes exceeds beta
proc yards::screen::vote {votes} {
    variable overkill_cost
    variable escape_cost
    variable neighbours
    return [expr {($overkill_cost + $escape_cost) * $votes > $overkill_cost * $neighbours}]
}

# mean and population standard deviation of every feature over the rows, as StandardScaler takes them
proc yards::screen::scaling {vectors} {
    set count [llength $vectors]
    if {$count == 0} {
        yards::fail "scaling needs one defect-free training row at least"
    }
    set means {}
    set deviations {}
    for {set index 0} {$index < [llength [lindex $vectors 0]]} {incr index} {
        set sum 0.0
        foreach vector $vectors {
            set sum [expr {$sum + [lindex $vector $index]}]
        }
        set mean [expr {$sum / $count}]
        set squares 0.0
        foreach vector $vectors {
            set squares [expr {$squares + ([lindex $vector $index] - $mean) ** 2}]
        }
        set deviation [expr {sqrt($squares / $count)}]
        if {$deviation == 0} {
            yards::fail "feature $index has no spread over the defect-free training rows"
        }
        lappend means $mean
        lappend deviations $deviation
    }
    return [list $means $deviations]
}

proc yards::screen::scaled {vector means deviations} {
    lmap value $vector mean $means deviation $deviations {expr {($value - $mean) / $deviation}}
}

# The labels of the test vectors by the k nearest training vectors in Euclidean distance. Training
# rows at equal distance are taken in their order, which only the control's identical twins give.
proc yards::screen::nearest {training labels tests} {
    variable neighbours
    if {[llength $training] < $neighbours} {
        yards::fail "kNN needs $neighbours training rows at least, not [llength $training]"
    }
    set result {}
    foreach test $tests {
        set distances {}
        set index 0
        foreach vector $training {
            set sum 0.0
            foreach a $vector b $test {
                set sum [expr {$sum + ($a - $b) * ($a - $b)}]
            }
            lappend distances [list $sum $index]
            incr index
        }
        set votes 0
        foreach entry [lrange [lsort -real -index 0 $distances] 0 [expr {$neighbours - 1}]] {
            incr votes [lindex $labels [lindex $entry 1]]
        }
        lappend result [vote $votes]
    }
    return $result
}

# Each row as tested in its fold: the delays at every voltage, scaled by the mean and standard
# deviation of the fold's defect-free training rows, against the five nearest training rows
proc yards::screen::knn_screen {rows} {
    set folds [lsort -integer -unique [lmap row $rows {dict get $row fold}]]
    if {[llength $folds] < 2} {
        yards::fail "cross-validation needs two folds at least, not [llength $folds]"
    }
    set labels [lrepeat [llength $rows] ""]
    foreach fold $folds {
        set good {}
        foreach row $rows {
            if {[dict get $row fold] != $fold && ![dict get $row label]} {
                lappend good [dict get $row delays]
            }
        }
        lassign [scaling $good] means deviations
        set training {}
        set trainingLabels {}
        set tests {}
        set places {}
        set index 0
        foreach row $rows {
            set vector [scaled [dict get $row delays] $means $deviations]
            if {[dict get $row fold] != $fold} {
                lappend training $vector
                lappend trainingLabels [dict get $row label]
            } else {
                lappend tests $vector
                lappend places $index
            }
            incr index
        }
        foreach place $places label [nearest $training $trainingLabels $tests] {
            lset labels $place $label
        }
    }
    return $labels
}

# counts and figures

# the confusion counts of every fold: defects caught and escaped, overkills, defect-free passed
proc yards::screen::fold_counts {rows predicted} {
    if {[llength $rows] != [llength $predicted]} {
        yards::fail "[llength $rows] rows but [llength $predicted] labels"
    }
    set counts {}
    foreach row $rows label $predicted {
        set fold [dict get $row fold]
        if {![dict exists $counts $fold]} {
            dict set counts $fold [dict create tp 0 fn 0 fp 0 tn 0]
        }
        set key [expr {[dict get $row label] ? ($label ? "tp" : "fn") : ($label ? "fp" : "tn")}]
        dict set counts $fold $key [expr {[dict get $counts $fold $key] + 1}]
    }
    return $counts
}

# Wilson score interval of K successes in N trials
proc yards::screen::wilson {k n} {
    variable z
    if {![string is integer -strict $k] || ![string is integer -strict $n] || $n < 1 || $k < 0 || $k > $n} {
        yards::fail "a Wilson interval needs 0 <= k <= n and n >= 1, not k = $k, n = $n"
    }
    set p [expr {double($k) / $n}]
    set z2 [expr {$z * $z}]
    set centre [expr {($p + $z2 / (2.0 * $n)) / (1.0 + $z2 / $n)}]
    set half [expr {$z * sqrt($p * (1.0 - $p) / $n + $z2 / (4.0 * $n * $n)) / (1.0 + $z2 / $n)}]
    return [list [expr {max(0.0, $centre - $half)}] [expr {min(1.0, $centre + $half)}]]
}

# Recall, precision and F1 of both classes, per fold and averaged as Variation-Aware Defect
# Characterization at Cell Level, Section IV.B, defines them. A fold whose denominator is zero
# leaves that figure's average, and the figure keeps the number of folds it was averaged over.
proc yards::screen::figures {counts} {
    set pooled [dict create tp 0 fn 0 fp 0 tn 0]
    set sums {}
    dict for {fold entry} $counts {
        foreach key {tp fn fp tn} {
            dict incr pooled $key [dict get $entry $key]
        }
        dict with entry {}
        foreach {class positive negative missed} [list defect $tp $fp $fn free $tn $fn $fp] {
            set recall [expr {$positive + $missed ? double($positive) / ($positive + $missed) : ""}]
            set precision [expr {$positive + $negative ? double($positive) / ($positive + $negative) : ""}]
            set f1 ""
            if {$recall ne "" && $precision ne "" && $recall + $precision > 0} {
                set f1 [expr {2.0 * $recall * $precision / ($recall + $precision)}]
            }
            foreach name {recall precision f1} {
                set value [set $name]
                if {$value ne ""} {
                    dict lappend sums $class.$name $value
                }
            }
        }
    }
    set averages {}
    foreach class {defect free} {
        foreach name {recall precision f1} {
            set values [expr {[dict exists $sums $class.$name] ? [dict get $sums $class.$name] : {}}]
            set mean [expr {[llength $values] ? [tcl::mathop::+ {*}$values] / [llength $values] : ""}]
            dict set averages $class.$name [dict create mean $mean folds [llength $values]]
        }
    }
    return [dict create pooled $pooled averages $averages folds [dict size $counts]]
}

# Caught when the opens' recall is at least 90 % and the overkill at most 10 %, on the counts
# pooled over the folds. A verdict whose Wilson interval straddles its line is undecided.
proc yards::screen::verdict {pooled} {
    variable recall_line
    variable overkill_line
    dict with pooled {}
    if {$tp + $fn == 0 || $fp + $tn == 0} {
        yards::fail "a verdict needs rows of both classes, not $tp + $fn opens and $fp + $tn defect-free"
    }
    lassign $recall_line above below
    lassign [wilson $tp [expr {$tp + $fn}]] recallLow recallHigh
    lassign [wilson $fp [expr {$fp + $tn}]] overkillLow overkillHigh
    set recallLine [expr {double($above) / $below}]
    set overkillLine [expr {double([lindex $overkill_line 0]) / [lindex $overkill_line 1]}]
    set recallMet [expr {$below * $tp >= $above * ($tp + $fn)}]
    set overkillMet [expr {[lindex $overkill_line 1] * $fp <= [lindex $overkill_line 0] * ($fp + $tn)}]
    set recallDecided [expr {$recallLow >= $recallLine || $recallHigh < $recallLine}]
    set overkillDecided [expr {$overkillHigh <= $overkillLine || $overkillLow > $overkillLine}]
    if {($recallDecided && !$recallMet) || ($overkillDecided && !$overkillMet)} {
        set result "not caught"
    } elseif {$recallDecided && $overkillDecided} {
        set result caught
    } else {
        set result undecided
    }
    return [dict create verdict $result recall [list $tp [expr {$tp + $fn}] $recallLow $recallHigh] \
        overkill [list $fp [expr {$fp + $tn}] $overkillLow $overkillHigh]]
}

# screens of one dataset

# The rows of one open's screen: every defect-free row, and the rows of that open. The control
# labels the defect-free twins themselves as opens.
proc yards::screen::open_rows {data ohms} {
    set good {}
    set open {}
    foreach row [dict get $data rows] {
        if {![dict get $row label]} {
            lappend good $row
        } elseif {$ohms ne "control" && [dict get $row resistance] == $ohms} {
            lappend open $row
        }
    }
    if {$ohms eq "control"} {
        set open [lmap row $good {dict set row label 1; dict set row resistance control; set row}]
    }
    if {[llength $good] == 0 || [llength $open] == 0} {
        yards::fail "the screen of $ohms ohms has [llength $good] defect-free rows and [llength $open] rows of the open"
    }
    return [concat $good $open]
}

proc yards::screen::feature_index {volts nominal} {
    set index [lsearch -real -exact $volts $nominal]
    if {$index < 0} {
        yards::fail "the threshold screen needs the delay at the nominal $nominal V, which the sweep {$volts} lacks"
    }
    return $index
}

# every open of a dataset and the control, screened in its folds
proc yards::screen::dataset {data nominal} {
    set feature [feature_index [dict get $data volts] $nominal]
    set entries {}
    set controls [control_values $data]
    set opens [lmap value [dict get $data resistances] {expr {$value in $controls ? [continue] : $value}}]
    foreach ohms [list control {*}$opens] {
        set rows [open_rows $data $ohms]
        set tested [threshold_screen $rows $feature]
        set counts [fold_counts $rows [dict get $tested labels]]
        set figures [figures $counts]
        lappend entries [dict create ohms $ohms rows $rows labels [dict get $tested labels] \
            thresholds [dict get $tested thresholds] figures $figures verdict [verdict [dict get $figures pooled]]]
    }
    return $entries
}

# every open of a dataset and the control, screened by kNN in the same folds
proc yards::screen::knn_dataset {data} {
    set entries {}
    set controls [control_values $data]
    set opens [lmap value [dict get $data resistances] {expr {$value in $controls ? [continue] : $value}}]
    foreach ohms [list control {*}$opens] {
        set rows [open_rows $data $ohms]
        set labels [knn_screen $rows]
        set figures [figures [fold_counts $rows $labels]]
        lappend entries [dict create ohms $ohms rows $rows labels $labels figures $figures \
            verdict [verdict [dict get $figures pooled]]]
    }
    return $entries
}

# both screens of a dataset
proc yards::screen::screens {data nominal} {
    return [dict create threshold [dataset $data $nominal] knn [knn_dataset $data]]
}

# resistances of the defect-free rows
proc yards::screen::control_values {data} {
    set values {}
    foreach row [dict get $data rows] {
        if {![dict get $row label] && [dict get $row resistance] ni $values} {
            lappend values [dict get $row resistance]
        }
    }
    return $values
}

# the least open caught, or empty
proc yards::screen::smallest_caught {entries} {
    set least ""
    foreach entry $entries {
        if {[dict get $entry ohms] ne "control" && [dict get $entry verdict verdict] eq "caught"
                && ($least eq "" || [dict get $entry ohms] < $least)} {
            set least [dict get $entry ohms]
        }
    }
    return $least
}

# The geometric midpoint between the smallest open caught and the open below it, rounded to three
# digits, or nothing where no open is caught or the least open is.
proc yards::screen::refinement {entries} {
    set least [smallest_caught $entries]
    if {$least eq ""} {
        return ""
    }
    set below ""
    foreach entry $entries {
        set ohms [dict get $entry ohms]
        if {$ohms ne "control" && $ohms < $least && ($below eq "" || $ohms > $below)} {
            set below $ohms
        }
    }
    if {$below eq ""} {
        return ""
    }
    set middle [expr {sqrt(double($below) * $least)}]
    set scale [expr {10.0 ** (floor(log10($middle)) - 2)}]
    set value [expr {round($middle / $scale) * $scale}]
    if {$value <= $below || $value >= $least} {
        return ""
    }
    return [expr {double($value)}]
}

# labels file

# Both screens' label for every row of every open's screen, as tested in its fold. The two screens
# run on the same rows in the same order.
proc yards::screen::labels_text {screens} {
    set lines [list open,instance,fold,resistance,label,threshold,knn]
    foreach threshold [dict get $screens threshold] knn [dict get $screens knn] {
        if {[dict get $threshold ohms] ne [dict get $knn ohms] || [llength [dict get $threshold labels]] != [llength [dict get $knn labels]]} {
            yards::fail "the two screens did not run on the same rows"
        }
        foreach row [dict get $threshold rows] label [dict get $threshold labels] other [dict get $knn labels] {
            lappend lines [join [list [dict get $threshold ohms] [dict get $row instance] [dict get $row fold] \
                [dict get $row resistance] [dict get $row label] $label $other] ,]
        }
    }
    return "[join $lines \n]\n"
}

# report

proc yards::screen::percent {value} {
    return [format %.1f [expr {100.0 * $value}]]
}

proc yards::screen::average_text {averages key} {
    set entry [dict get $averages $key]
    if {[dict get $entry folds] == 0} {
        return "none (no fold)"
    }
    return "[format %.3f [dict get $entry mean]] ([dict get $entry folds])"
}

proc yards::screen::ohms_name {ohms} {
    return [expr {$ohms eq "control" ? "control" : [yards::defect::ohms_text $ohms]}]
}

proc yards::screen::report_lines {name screens} {
    set lines {}
    foreach {kind title} {threshold "threshold screen at the nominal supply" knn "kNN screen of the delays at every voltage"} {
        set entries [dict get $screens $kind]
        lappend lines "$name, $title:" \
            [format "  %-12s %-9s %-9s %-26s %-26s %-15s %-15s %-15s %-15s %-15s %-15s %s" open overkills escapes \
                "open recall (95 %)" "overkill (95 %)" "open recall" "open prec." "open F1" "free recall" "free prec." "free F1" verdict]
        foreach entry $entries {
            set pooled [dict get $entry figures pooled]
            set averages [dict get $entry figures averages]
            set verdict [dict get $entry verdict]
            lassign [dict get $verdict recall] caught opens recallLow recallHigh
            lassign [dict get $verdict overkill] overkills goods overkillLow overkillHigh
            lappend lines [format "  %-12s %-9s %-9s %-26s %-26s %-15s %-15s %-15s %-15s %-15s %-15s %s" \
                [ohms_name [dict get $entry ohms]] "$overkills/$goods" "[dict get $pooled fn]/$opens" \
                "[percent [expr {double($caught) / $opens}]] ([percent $recallLow]-[percent $recallHigh])" \
                "[percent [expr {double($overkills) / $goods}]] ([percent $overkillLow]-[percent $overkillHigh])" \
                [average_text $averages defect.recall] [average_text $averages defect.precision] [average_text $averages defect.f1] \
                [average_text $averages free.recall] [average_text $averages free.precision] [average_text $averages free.f1] \
                [dict get $verdict verdict]]
        }
        set undecided [lmap entry $entries {expr {[dict get $entry verdict verdict] eq "undecided" ? [ohms_name [dict get $entry ohms]] : [continue]}}]
        if {[llength $undecided]} {
            lappend lines "  undecided: [join $undecided {, }]"
        }
        lappend lines ""
    }

    # the two side by side
    lappend lines "$name, the screens compared (overkills and escapes, verdict):" \
        [format "  %-12s %-32s %s" open threshold kNN]
    foreach threshold [dict get $screens threshold] knn [dict get $screens knn] {
        set cells {}
        foreach entry [list $threshold $knn] {
            lappend cells "[dict get $entry figures pooled fp] + [dict get $entry figures pooled fn], [dict get $entry verdict verdict]"
        }
        lappend lines [format "  %-12s %-32s %s" [ohms_name [dict get $threshold ohms]] {*}$cells]
    }
    set least {}
    foreach kind {threshold knn} {
        set value [smallest_caught [dict get $screens $kind]]
        lappend least [expr {$value eq "" ? "none" : [yards::defect::ohms_text $value]}]
    }
    lappend lines "  smallest open caught: threshold [lindex $least 0], kNN [lindex $least 1]"
    return $lines
}

# Every dataset's verdict, in both screens, at each required open: pairs of a resistance (or
# control) and the verdict it must have. Returns the misses, one line each.
proc yards::screen::require {screens pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        yards::fail "requirements come as pairs of a resistance and a verdict, not '$pairs'"
    }
    foreach {ohms wanted} $pairs {
        if {$wanted ni {caught {not caught}}} {
            yards::fail "a required verdict is caught or not caught, not '$wanted'"
        }
    }
    set misses {}
    dict for {name kinds} $screens {
        foreach kind {threshold knn} {
            if {![dict exists $kinds $kind]} {
                lappend misses "$name: no $kind screen"
                continue
            }
            foreach {ohms wanted} $pairs {
                set value [expr {$ohms eq "control" ? "control" : [yards::netlist::value $ohms]}]
                set found ""
                foreach entry [dict get $kinds $kind] {
                    set own [dict get $entry ohms]
                    if {$own eq $value || ($value ne "control" && $own ne "control" && $own == $value)} {
                        set found [dict get $entry verdict verdict]
                    }
                }
                if {$found eq ""} {
                    lappend misses "$name $kind: no screen at $ohms"
                } elseif {$found ne $wanted} {
                    lappend misses "$name $kind: $ohms is $found, not $wanted"
                }
            }
        }
    }
    return $misses
}
