namespace eval yards::sigma {}

proc yards::sigma::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1.7976931348623157e308} {
        yards::fail "$what '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc yards::sigma::scales {sigmas} {
    set scales {}
    set device 0
    foreach sigma $sigmas {
        set sigma [number $sigma "the sigma of device $device"]
        if {$sigma <= 0} {
            yards::fail "the sigma of device $device is $sigma, not a positive number"
        }
        lappend scales $sigma
        incr device
    }
    return $scales
}

proc yards::sigma::dot {first second} {
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

# Each new column is orthogonalised twice against the basis, because a single Gram-Schmidt pass
# loses orthogonality on nearly dependent columns. A column that keeps less than 1e-9 of its
# length is a combination of the columns before it, and the fit fails rather than divide by it.
proc yards::sigma::add_column {basisName column name} {
    upvar 1 $basisName basis
    set length [expr {sqrt([dot $column $column])}]
    set weights [lrepeat [llength [dict get $basis q]] 0.0]
    foreach pass {1 2} {
        set index 0
        foreach q [dict get $basis q] {
            set weight [dot $q $column]
            set column [lmap x $column y $q {expr {$x - $weight * $y}}]
            lset weights $index [expr {[lindex $weights $index] + $weight}]
            incr index
        }
    }
    set left [expr {sqrt([dot $column $column])}]
    if {$length == 0 || $left <= 1e-9 * $length} {
        yards::fail "singular design: the term $name is a combination of the terms before it (two devices with the same draws, or a draw column that does not vary)"
    }
    set q [lmap x $column {expr {$x / $left}}]
    set weight [dot $q [dict get $basis residual]]
    dict lappend basis q $q
    dict lappend basis r [concat $weights [list $left]]
    dict lappend basis c $weight
    dict lappend basis names $name
    dict set basis residual [lmap x [dict get $basis residual] y $q {expr {$x - $weight * $y}}]
    return
}

proc yards::sigma::rss {basis} {
    set residual [dict get $basis residual]
    return [dot $residual $residual]
}

# back substitution of R b = Q'y
proc yards::sigma::coefficients {basis} {
    set columns [dict get $basis r]
    set right [dict get $basis c]
    set count [llength $right]
    set result [lrepeat $count 0.0]
    for {set j [expr {$count - 1}]} {$j >= 0} {incr j -1} {
        set value [lindex $right $j]
        for {set l [expr {$j + 1}]} {$l < $count} {incr l} {
            set value [expr {$value - [lindex $columns $l $j] * [lindex $result $l]}]
        }
        lset result $j [expr {$value / [lindex $columns $j $j]}]
    }
    return $result
}

# columns of R^-1, so that (X'X)^-1 = R^-1 R^-T
proc yards::sigma::inverse_columns {basis} {
    set columns [dict get $basis r]
    set count [llength $columns]
    set inverse {}
    for {set j 0} {$j < $count} {incr j} {
        set x [lrepeat $count 0.0]
        for {set i $j} {$i >= 0} {incr i -1} {
            set value [expr {$i == $j ? 1.0 : 0.0}]
            for {set l [expr {$i + 1}]} {$l <= $j} {incr l} {
                set value [expr {$value - [lindex $columns $l $i] * [lindex $x $l]}]
            }
            lset x $i [expr {$value / [lindex $columns $i $i]}]
        }
        lappend inverse $x
    }
    return $inverse
}

# a fit holds at most a third of its samples in terms, intercept aside
proc yards::sigma::least_samples {terms} {
    return [expr {3 * $terms}]
}

proc yards::sigma::terms {devices k} {
    return [expr {$devices + $k * ($k + 1) / 2}]
}

# the quadratic columns that device number t of K brings: its products with the devices before it, then its square
proc yards::sigma::add_device {basisName z order t} {
    upvar 1 $basisName basis
    set device [lindex $order $t]
    set own [lindex $z $device]
    for {set s 0} {$s < $t} {incr s} {
        set other [lindex $order $s]
        add_column basis [lmap a $own b [lindex $z $other] {expr {$a * $b}}] "z$device*z$other"
    }
    add_column basis [lmap a $own {expr {$a * $a}}] "z$device^2"
    return
}

proc yards::sigma::estimate {samples draws sigmas args} {
    set options [yards::options {-start 3 -level 0.01} $args]
    set start [dict get $options -start]
    set level [dict get $options -level]
    if {![string is integer -strict $start] || $start < 0} {
        yards::fail "-start takes a count of quadratic devices, not '$start'"
    }
    if {![string is double -strict $level] || $level < 0 || $level >= 1} {
        yards::fail "-level takes a probability from 0 up to 1, not '$level'"
    }

    # inputs
    set n [llength $samples]
    set m [llength $sigmas]
    if {$m == 0} {
        yards::fail "no device sigma given"
    }
    if {[llength $draws] != $n} {
        yards::fail "$n samples but [llength $draws] rows of draws"
    }
    set scales [scales $sigmas]
    set values {}
    set rows {}
    set sample 1
    foreach value $samples row $draws {
        lappend values [number $value "sample $sample: value"]
        if {[llength $row] != $m} {
            yards::fail "sample $sample holds [llength $row] draws, not $m as there are device sigmas"
        }
        set device 0
        lappend rows [lmap draw $row scale $scales {
            set draw [number $draw "sample $sample, device $device: draw"]
            incr device
            expr {$draw / $scale}
        }]
        incr sample
    }
    if {$n < [least_samples $m]} {
        yards::fail "$n samples allow p up to [expr {$n / 3}] (a third of them), but the linear terms alone are p = $m"
    }

    # spread of the samples
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set total 0.0
    foreach value $values {
        set total [expr {$total + ($value - $mean) ** 2}]
    }
    if {[llength [lsort -unique -real $values]] == 1} {
        yards::fail "all $n samples are equal, so there is no spread to fit"
    }
    set z {}
    for {set device 0} {$device < $m} {incr device} {
        lappend z [lmap row $rows {lindex $row $device}]
    }

    # linear fit
    set basis [dict create q {} r {} c {} names {} residual $values]
    add_column basis [lrepeat $n 1.0] intercept
    for {set device 0} {$device < $m} {incr device} {
        add_column basis [lindex $z $device] z$device
    }
    set linear [lrange [coefficients $basis] 1 end]
    set ranked {}
    set device 0
    foreach b $linear {
        lappend ranked [list $device [expr {abs($b)}]]
        incr device
    }
    set order [lmap entry [lsort -real -decreasing -index 1 $ranked] {lindex $entry 0}]

    # quadratic devices, then more while the F test finds them
    set k [expr {min($start, $m)}]
    while {$k > 0 && [least_samples [terms $m $k]] > $n} {
        incr k -1
    }
    for {set t 0} {$t < $k} {incr t} {
        add_device basis $z $order $t
    }
    package require math::statistics

    # A residual at rounding level is an exact fit, and its F ratio is noise over noise, so the
    # search stops there. The p-value comes from cdf-F; a device stays when it falls below -level.
    set floor [expr {1e-20 * $total}]
    while {$k < $m && [least_samples [terms $m [expr {$k + 1}]]] <= $n} {
        set before [rss $basis]
        if {$before <= $floor} {
            break
        }
        set trial $basis
        add_device trial $z $order $k
        set after [rss $trial]
        set added [expr {$k + 1}]
        set freedom [expr {$n - [terms $m $added] - 1}]
        if {$after <= 0} {
            set probability 0.0
        } else {
            set ratio [expr {(($before - $after) / $added) / ($after / $freedom)}]
            set probability [expr {$ratio <= 0 ? 1.0 : 1.0 - [::math::statistics::cdf-F $added $freedom $ratio]}]
        }
        if {$probability >= $level} {
            break
        }
        set basis $trial
        set k $added
    }

    # variance of the fitted form under standard normal draws
    set p [terms $m $k]
    set fitted [coefficients $basis]
    set form 0.0
    foreach b [lrange $fitted 1 $m] {
        set form [expr {$form + $b ** 2}]
    }
    foreach c [lrange $fitted [expr {$m + 1}] end] name [lrange [dict get $basis names] [expr {$m + 1}] end] {
        set form [expr {$form + ([string match *^2 $name] ? 2.0 : 1.0) * $c ** 2}]
    }
    set residualSquares [rss $basis]
    set residual [expr {$residualSquares / ($n - $p - 1)}]

    # Each squared coefficient also carries its own sampling variance, residual times its diagonal
    # entry of (X'X)^-1, which is taken off; uncorrected, pure noise of variance 1 read 1.46 at
    # n = 100 with 22 devices.
    set inverse [inverse_columns $basis]
    set count [llength $inverse]
    set weights [lmap name [dict get $basis names] {expr {[string match *^2 $name] ? 2.0 : 1.0}}]
    lset weights 0 0.0
    set bias 0.0
    for {set i 1} {$i < $count} {incr i} {
        set diagonal 0.0
        foreach x $inverse {
            set diagonal [expr {$diagonal + [lindex $x $i] ** 2}]
        }
        set bias [expr {$bias + [lindex $weights $i] * $residual * $diagonal}]
    }
    set variance [expr {$form - $bias + $residual}]
    if {$variance <= 0} {
        yards::fail "the fitted variance is not positive ([format %.4g $form] for the form, [format %.4g $bias] of it sampling noise, [format %.4g $residual] residual)"
    }

    # standard error of sigma by the delta method: the gradient of the form over the coefficient
    # covariance residual R^-1 R^-T, and the residual variance's own 2 s^4 / (n - p - 1)
    set gradient [lmap weight $weights c $fitted {expr {2.0 * $weight * $c}}]
    set spread 0.0
    foreach x $inverse {
        set spread [expr {$spread + [dot $x $gradient] ** 2}]
    }
    set error [expr {sqrt($residual * $spread + 2.0 * $residual ** 2 / ($n - $p - 1)) / (2.0 * sqrt($variance))}]
    return [dict create sigma [expr {sqrt($variance)}] error $error plain [expr {sqrt($total / ($n - 1))}] \
        k $k terms $p residual_share [expr {$residual / $variance}] \
        r2 [expr {1.0 - $residualSquares / $total}] quadratic [lrange $order 0 [expr {$k - 1}]]]
}

# z = draw / sigma pooled per model over its devices and samples; the mean is known to be zero
proc yards::sigma::draws_summary {draws sigmas models} {
    set m [llength $sigmas]
    if {$m == 0} {
        yards::fail "no device sigma given"
    }
    if {[llength $models] != $m} {
        yards::fail "[llength $models] device models for $m device sigmas"
    }
    if {[llength $draws] == 0} {
        yards::fail "no sample draws to check"
    }
    set scales [scales $sigmas]
    set squares {}
    set counts {}
    foreach model $models {
        dict set squares $model 0.0
        dict set counts $model 0
    }
    set sample 1
    foreach row $draws {
        if {[llength $row] != $m} {
            yards::fail "sample $sample holds [llength $row] draws, not $m as there are device sigmas"
        }
        set device 0
        foreach draw $row scale $scales model $models {
            set draw [number $draw "sample $sample, device $device: draw"]
            dict set squares $model [expr {[dict get $squares $model] + ($draw / $scale) ** 2}]
            dict incr counts $model
            incr device
        }
        incr sample
    }
    set summary {}
    dict for {model count} $counts {
        dict set summary $model [dict create variance [expr {[dict get $squares $model] / $count}] \
            values $count half [expr {3.0 * sqrt(2.0 / $count)}]]
    }
    return $summary
}

proc yards::sigma::draws_check {draws sigmas models} {
    set messages {}
    dict for {model figures} [draws_summary $draws $sigmas $models] {
        dict with figures {}
        if {$variance < 1.0 - $half || $variance > 1.0 + $half} {
            lappend messages [format "%s: pooled variance of draw/sigma %.4f from N = %d values, outside 1 +- %.4f (%.4f to %.4f)" \
                $model $variance $values $half [expr {1.0 - $half}] [expr {1.0 + $half}]]
        }
    }
    return [join $messages "; "]
}

# mean of the plain over control-variate sigma ratios of one arc class
proc yards::sigma::plain_ratio_check {ratios n} {
    if {![string is integer -strict $n] || $n < 2} {
        yards::fail "a sample count of two at least is needed, not '$n'"
    }
    if {[llength $ratios] == 0} {
        yards::fail "no sigma ratio to check"
    }
    set sum 0.0
    set index 0
    foreach ratio $ratios {
        set ratio [number $ratio "sigma ratio $index"]
        if {$ratio <= 0} {
            yards::fail "sigma ratio $index is $ratio, not a positive number"
        }
        set sum [expr {$sum + $ratio}]
        incr index
    }
    set mean [expr {$sum / [llength $ratios]}]
    set half [expr {3.0 / sqrt(2.0 * ($n - 1))}]
    if {$mean < 1.0 - $half || $mean > 1.0 + $half} {
        return [format "mean ratio of plain to control-variate sigma %.4f over %d entries at n = %d, outside 1 +- %.4f (%.4f to %.4f)" \
            $mean [llength $ratios] $n $half [expr {1.0 - $half}] [expr {1.0 + $half}]]
    }
    return ""
}

# the figures of the check above, for the record
proc yards::sigma::plain_ratio_summary {ratios n} {
    set verdict [plain_ratio_check $ratios $n]
    set mean [expr {[tcl::mathop::+ {*}$ratios] / double([llength $ratios])}]
    return [dict create mean $mean entries [llength $ratios] samples $n \
        half [expr {3.0 / sqrt(2.0 * ($n - 1))}] verdict $verdict]
}

# second method from central differences of one sigma each way
proc yards::sigma::central_rss {plus minus} {
    if {[llength $plus] == 0} {
        yards::fail "no device moved for the central differences"
    }
    if {[llength $plus] != [llength $minus]} {
        yards::fail "[llength $plus] values moved up but [llength $minus] moved down"
    }
    set sum 0.0
    set device 0
    foreach up $plus down $minus {
        set up [number $up "device $device moved up: value"]
        set down [number $down "device $device moved down: value"]
        set sum [expr {$sum + (($up - $down) / 2.0) ** 2}]
        incr device
    }
    return [expr {sqrt($sum)}]
}
