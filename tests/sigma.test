package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

# standard normals by Box-Muller from Tcl's own generator, so a seed gives the same draws everywhere
proc normal {} {
    expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}
}

proc draw_rows {count devices} {
    set rows {}
    for {set sample 0} {$sample < $count} {incr sample} {
        set row {}
        for {set device 0} {$device < $devices} {incr device} {
            lappend row [normal]
        }
        lappend rows $row
    }
    return $rows
}

# one sample value per row of draws, from an expression in z0, z1, ... and noise
proc response {rows formula} {
    lmap row $rows {
        set index 0
        foreach value $row {
            set z$index $value
            incr index
        }
        set noise [normal]
        expr $formula
    }
}

proc variance_of {result} {
    expr {[dict get $result sigma] ** 2}
}

# estimator

test sigma-estimate-1 {d = 2 z0 + z1^2 + 0.1 z2 with five idle devices, n = 100: variance 6.01} -body {
    expr {srand(11)}
    set rows [draw_rows 100 8]
    set result [yards::sigma::estimate [response $rows {2 * $z0 + $z1 ** 2 + 0.1 * $z2}] $rows [lrepeat 8 1.0]]
    # 4 + 2 + 0.01 by hand; the allowance is three standard errors of this estimator for this
    # case, 3 x 0.56, from its spread over seeds 1 to 200 (sigma-estimate-2 checks the spread)
    list [format %.4f [variance_of $result]] [expr {abs([variance_of $result] - 6.01) <= 3 * 0.56}] \
        plain [format %.3f [expr {[dict get $result plain] ** 2}]] \
        k [dict get $result k] terms [dict get $result terms] quadratic [dict get $result quadratic]
} -result {6.0100 1 plain 7.697 k 3 terms 14 quadratic {0 1 4}}

test sigma-estimate-2 {the same case over 50 seeds: mean within its error of 6.01, spread below the plain variance's} -body {
    set estimates {}
    set plains {}
    for {set seed 1} {$seed <= 50} {incr seed} {
        expr {srand($seed)}
        set rows [draw_rows 100 8]
        set result [yards::sigma::estimate [response $rows {2 * $z0 + $z1 ** 2 + 0.1 * $z2}] $rows [lrepeat 8 1.0]]
        lappend estimates [variance_of $result]
        lappend plains [expr {[dict get $result plain] ** 2}]
    }
    package require math::statistics
    set mean [::math::statistics::mean $estimates]
    set spread [::math::statistics::stdev $estimates]
    # the plain variance's standard error by hand: sqrt((mu4 - sigma^4) / n) = sqrt((156.36 - 36.12) / 100) = 1.10
    list [expr {abs($mean - 6.01) <= 3 * $spread / sqrt(50)}] [expr {$spread < [::math::statistics::stdev $plains]}] \
        [expr {$spread <= 0.56 * 1.5}]
} -result {1 1 1}

test sigma-estimate-3 {a quadratic device fifth by linear effect: residual share at k = 3, then the F test adds it} -body {
    # the search adds devices in order of linear effect, so z3 carries 0.2, above the idle devices'
    # chance effects of about 0.07 at n = 100
    expr {srand(23)}
    set rows [draw_rows 100 8]
    set samples [response $rows {$z0 + 0.9 * $z1 + 0.8 * $z2 + 0.2 * $z3 + 0.5 * $z3 ** 2 + 0.05 * $noise}]
    set fixed [yards::sigma::estimate $samples $rows [lrepeat 8 1.0] -level 0]
    set grown [yards::sigma::estimate $samples $rows [lrepeat 8 1.0]]
    list [dict get $fixed k] [expr {[dict get $fixed residual_share] > 0.1}] \
        [dict get $grown k] [lsort [dict get $grown quadratic]] \
        [expr {[dict get $grown residual_share] < 0.01 * [dict get $fixed residual_share]}]
} -result {3 1 4 {0 1 2 3} 1}

test sigma-estimate-4 {a residual of pure noise stops at k = 3} -body {
    expr {srand(31)}
    set rows [draw_rows 100 8]
    set result [yards::sigma::estimate [response $rows {$z0 + 0.8 * $z1 + 0.5 * $z2 + 0.3 * $z3 + 0.1 * $noise}] $rows [lrepeat 8 1.0]]
    list [dict get $result k] [dict get $result terms] [expr {[dict get $result r2] > 0.99}]
} -result {3 14 1}

test sigma-estimate-5 {standardising: draws in volts over their sigmas give the answer of the standard draws} -body {
    expr {srand(11)}
    set rows [draw_rows 100 8]
    set samples [response $rows {2 * $z0 + $z1 ** 2 + 0.1 * $z2}]
    set sigmas {0.032 0.014 0.02 0.01 0.011 0.05 0.03 0.025}
    set volts [lmap row $rows {lmap z $row sigma $sigmas {expr {$z * $sigma}}}]
    format %.4f [variance_of [yards::sigma::estimate $samples $volts $sigmas]]
} -result 6.0100

test sigma-estimate-6 {pure noise of variance 1, n = 100, m = 22: the mean over 20 seeds within three standard errors of 1} -body {
    set estimates {}
    for {set seed 1} {$seed <= 20} {incr seed} {
        expr {srand($seed)}
        set rows [draw_rows 100 22]
        lappend estimates [variance_of [yards::sigma::estimate [response $rows {$noise}] $rows [lrepeat 22 1.0]]]
    }
    package require math::statistics
    set mean [::math::statistics::mean $estimates]
    set error [expr {[::math::statistics::stdev $estimates] / sqrt(20)}]
    expr {abs($mean - 1.0) <= 3 * $error ? "within" : [format "mean %.3f, 1 +- %.3f" $mean [expr {3 * $error}]]}
} -result within

test sigma-error-1 {the reported standard error is within a factor of 1.5 of the spread over 40 seeds} -body {
    set estimates {}
    set errors {}
    for {set seed 1} {$seed <= 40} {incr seed} {
        expr {srand($seed)}
        set rows [draw_rows 100 5]
        set result [yards::sigma::estimate [response $rows {2 * $z0 + 0.5 * $z1 + 0.3 * $z0 * $z1 + 0.2 * $noise}] $rows [lrepeat 5 1.0]]
        lappend estimates [dict get $result sigma]
        lappend errors [dict get $result error]
    }
    package require math::statistics
    set ratio [expr {[::math::statistics::mean $errors] / [::math::statistics::stdev $estimates]}]
    expr {$ratio >= 1 / 1.5 && $ratio <= 1.5 ? "within" : [format "ratio %.3f" $ratio]}
} -result within

# term cap: five devices, so p = 5 + k(k + 1)/2 against n/3

proc capped {count} {
    expr {srand(7)}
    set rows [draw_rows $count 5]
    set result [yards::sigma::estimate [response $rows {$z0 + 0.5 * $z1 + 0.1 * $noise}] $rows [lrepeat 5 1.0]]
    list [dict get $result k] [dict get $result terms]
}

test sigma-cap-1 {n = 33 allows 11 terms: k = 3 just fits} -body {
    capped 33
} -result {3 11}

test sigma-cap-2 {n = 32 allows 10.7 terms: k falls to 2} -body {
    capped 32
} -result {2 8}

test sigma-cap-3 {n = 15: the five linear terms just fit, no quadratic device} -body {
    capped 15
} -result {0 5}

test sigma-cap-4 {n = 14: the linear terms alone exceed a third, and it fails naming n and p} -body {
    capped 14
} -returnCodes error -result {yards: 14 samples allow p up to 4 (a third of them), but the linear terms alone are p = 5}

test sigma-cap-5 {fewer samples than terms fails the same way} -body {
    capped 4
} -returnCodes error -result {yards: 4 samples allow p up to 1 (a third of them), but the linear terms alone are p = 5}

# inputs

proc small_case {} {
    expr {srand(5)}
    set rows [draw_rows 40 5]
    return [list [response $rows {$z0 + 0.5 * $z1 + 0.1 * $noise}] $rows]
}

test sigma-input-1 {a non-numeric sample fails by name} -body {
    lassign [small_case] samples rows
    yards::sigma::estimate [lreplace $samples 2 2 0.1x] $rows [lrepeat 5 1.0]
} -returnCodes error -result {yards: sample 3: value '0.1x' is not a number}

test sigma-input-2 {an empty sample fails by name} -body {
    lassign [small_case] samples rows
    yards::sigma::estimate [lreplace $samples 0 0 {}] $rows [lrepeat 5 1.0]
} -returnCodes error -result {yards: sample 1: value '' is not a number}

test sigma-input-3 {a garbled draw fails by name} -body {
    lassign [small_case] samples rows
    lset rows 1 1 abc
    yards::sigma::estimate $samples $rows [lrepeat 5 1.0]
} -returnCodes error -result {yards: sample 2, device 1: draw 'abc' is not a number}

test sigma-input-4 {a missing draw leaves a short row, which fails} -body {
    lassign [small_case] samples rows
    lset rows 3 [lrange [lindex $rows 3] 0 3]
    yards::sigma::estimate $samples $rows [lrepeat 5 1.0]
} -returnCodes error -result {yards: sample 4 holds 4 draws, not 5 as there are device sigmas}

test sigma-input-5 {a row too long fails as well} -body {
    lassign [small_case] samples rows
    lset rows 0 [concat [lindex $rows 0] 0.5]
    yards::sigma::estimate $samples $rows [lrepeat 5 1.0]
} -returnCodes error -result {yards: sample 1 holds 6 draws, not 5 as there are device sigmas}

test sigma-input-6 {draws and samples of different counts fail, either way round} -body {
    lassign [small_case] samples rows
    list [catch {yards::sigma::estimate [lrange $samples 1 end] $rows [lrepeat 5 1.0]} one] $one \
        [catch {yards::sigma::estimate $samples [lrange $rows 1 end] [lrepeat 5 1.0]} two] $two
} -result {1 {yards: 39 samples but 40 rows of draws} 1 {yards: 40 samples but 39 rows of draws}}

test sigma-input-7 {a zero and a negative sigma fail} -body {
    lassign [small_case] samples rows
    list [catch {yards::sigma::estimate $samples $rows {1 1 0 1 1}} one] $one \
        [catch {yards::sigma::estimate $samples $rows {1 1 1 -0.01 1}} two] $two
} -result {1 {yards: the sigma of device 2 is 0.0, not a positive number} 1 {yards: the sigma of device 3 is -0.01, not a positive number}}

test sigma-input-8 {a garbled sigma and no sigmas at all fail} -body {
    lassign [small_case] samples rows
    list [catch {yards::sigma::estimate $samples $rows {1 1 NaN 1 1}} one] $one \
        [catch {yards::sigma::estimate $samples $rows {}} two] $two
} -result {1 {yards: the sigma of device 2 'NaN' is not a number} 1 {yards: no device sigma given}}

test sigma-input-9 {two identical draw columns make a singular design, which fails} -body {
    lassign [small_case] samples rows
    set rows [lmap row $rows {lreplace $row 3 3 [lindex $row 1]}]
    yards::sigma::estimate $samples $rows [lrepeat 5 1.0]
} -returnCodes error -match glob -result {yards: singular design: the term z3 is a combination of the terms before it*}

test sigma-input-10 {a draw column that does not vary is singular with the intercept} -body {
    lassign [small_case] samples rows
    set rows [lmap row $rows {lreplace $row 4 4 0.002}]
    yards::sigma::estimate $samples $rows [lrepeat 5 1.0]
} -returnCodes error -match glob -result {yards: singular design: the term z4 is*}

test sigma-input-11 {equal samples leave nothing to fit and fail} -body {
    lassign [small_case] samples rows
    yards::sigma::estimate [lrepeat 40 0.123] $rows [lrepeat 5 1.0]
} -returnCodes error -result {yards: all 40 samples are equal, so there is no spread to fit}

test sigma-input-12 {options are checked} -body {
    lassign [small_case] samples rows
    list [catch {yards::sigma::estimate $samples $rows [lrepeat 5 1.0] -level 1.5} one] $one \
        [catch {yards::sigma::estimate $samples $rows [lrepeat 5 1.0] -start x} two] $two \
        [catch {yards::sigma::estimate $samples $rows [lrepeat 5 1.0] -depth 3} three] $three
} -result {1 {yards: -level takes a probability from 0 up to 1, not '1.5'} 1 {yards: -start takes a count of quadratic devices, not 'x'} 1 {yards: unknown option -depth (known: -start, -level)}}

# pooled draws per model

proc model_rows {count sigmas} {
    set rows {}
    for {set sample 0} {$sample < $count} {incr sample} {
        lappend rows [lmap sigma $sigmas {expr {$sigma * [normal]}}]
    }
    return $rows
}

# 22 devices by 200 samples pool N = 4400 values: the band is 1 +- 0.064, and a sigma 6.5 % off
# moves the variance to 0.882 or 1.144, some three standard errors past the band
test sigma-draws-1 {a sigma 6.5 % too large or too small fails at N = 4400, the right sigma passes} -body {
    expr {srand(13)}
    set sigmas [lrepeat 22 0.0322]
    set models [lrepeat 22 sky130_fd_pr__nfet_01v8]
    set rows [model_rows 200 $sigmas]
    set right [yards::sigma::draws_check $rows $sigmas $models]
    set large [yards::sigma::draws_check $rows [lmap sigma $sigmas {expr {$sigma * 1.065}}] $models]
    set small [yards::sigma::draws_check $rows [lmap sigma $sigmas {expr {$sigma * 0.935}}] $models]
    list $right [string match {sky130_fd_pr__nfet_01v8: pooled variance*N = 4400*} $large] \
        [string match {sky130_fd_pr__nfet_01v8: pooled variance*N = 4400*} $small]
} -result {{} 1 1}

test sigma-draws-2 {one model off among two is named, in either order} -body {
    expr {srand(17)}
    set sigmas [concat [lrepeat 11 0.0322] [lrepeat 11 0.0142]]
    set models [concat [lrepeat 11 sky130_fd_pr__nfet_01v8] [lrepeat 11 sky130_fd_pr__pfet_01v8_hvt]]
    set rows [model_rows 400 $sigmas]
    set wrong [concat [lrepeat 11 0.0322] [lrepeat 11 [expr {0.0142 * 1.065}]]]
    set first [yards::sigma::draws_check $rows $wrong $models]
    set flipped [lmap row $rows {concat [lrange $row 11 end] [lrange $row 0 10]}]
    set second [yards::sigma::draws_check $flipped [concat [lrange $wrong 11 end] [lrange $wrong 0 10]] \
        [concat [lrange $models 11 end] [lrange $models 0 10]]]
    list [lindex [split $first :] 0] [lindex [split $second :] 0]
} -result {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8_hvt}

# two models of two devices each over 50 samples, N = 100 each: the band is 1 +- 0.424264;
# model a draws +-1 (variance 1), model b draws +-sqrt(target)
proc edge_case {target order} {
    set b [expr {sqrt($target)}]
    set rows {}
    for {set sample 0} {$sample < 50} {incr sample} {
        set sign [expr {$sample % 2 ? 1 : -1}]
        lappend rows [list $sign [expr {-$sign}] [expr {$sign * $b}] [expr {-$sign * $b}]]
    }
    set models {a a b b}
    if {$order eq "reversed"} {
        set rows [lmap row $rows {concat [lrange $row 2 3] [lrange $row 0 1]}]
        set models {b b a a}
    }
    yards::sigma::draws_check $rows {1 1 1 1} $models
}

test sigma-draws-3 {the upper band edge just inside and just past, in both orders} -body {
    list [edge_case 1.424164 forward] [edge_case 1.424164 reversed] [edge_case 1.424364 forward] [edge_case 1.424364 reversed]
} -result {{} {} {b: pooled variance of draw/sigma 1.4244 from N = 100 values, outside 1 +- 0.4243 (0.5757 to 1.4243)} {b: pooled variance of draw/sigma 1.4244 from N = 100 values, outside 1 +- 0.4243 (0.5757 to 1.4243)}}

test sigma-draws-4 {the lower band edge just inside and just past, in both orders} -body {
    list [edge_case 0.575836 forward] [edge_case 0.575836 reversed] [edge_case 0.575636 forward] [edge_case 0.575636 reversed]
} -result {{} {} {b: pooled variance of draw/sigma 0.5756 from N = 100 values, outside 1 +- 0.4243 (0.5757 to 1.4243)} {b: pooled variance of draw/sigma 0.5756 from N = 100 values, outside 1 +- 0.4243 (0.5757 to 1.4243)}}

test sigma-draws-5 {two models off are both named, in the order they come} -body {
    set rows [lrepeat 50 {2 -2 0.3 -0.3}]
    yards::sigma::draws_check $rows {1 1 1 1} {a a b b}
} -result {a: pooled variance of draw/sigma 4.0000 from N = 100 values, outside 1 +- 0.4243 (0.5757 to 1.4243); b: pooled variance of draw/sigma 0.0900 from N = 100 values, outside 1 +- 0.4243 (0.5757 to 1.4243)}

test sigma-draws-6 {garbled and missing draws, models and sigmas fail} -body {
    list [catch {yards::sigma::draws_check {{0.01 x}} {0.03 0.01} {n p}} one] $one \
        [catch {yards::sigma::draws_check {{0.01}} {0.03 0.01} {n p}} two] $two \
        [catch {yards::sigma::draws_check {{0.01 0.02}} {0.03 0.01} {n}} three] $three \
        [catch {yards::sigma::draws_check {} {0.03 0.01} {n p}} four] $four \
        [catch {yards::sigma::draws_check {{0.01 0.02}} {0.03 0} {n p}} five] $five
} -result {1 {yards: sample 1, device 1: draw 'x' is not a number} 1 {yards: sample 1 holds 1 draws, not 2 as there are device sigmas} 1 {yards: 1 device models for 2 device sigmas} 1 {yards: no sample draws to check} 1 {yards: the sigma of device 1 is 0.0, not a positive number}}

# plain over control-variate ratios: n = 51 gives the band 1 +- 0.3

test sigma-ratio-1 {the lower edge just inside and just past, values in both orders} -body {
    list [yards::sigma::plain_ratio_check {0.6 0.8002} 51] [yards::sigma::plain_ratio_check {0.8002 0.6} 51] \
        [yards::sigma::plain_ratio_check {0.6 0.7998} 51] [yards::sigma::plain_ratio_check {0.7998 0.6} 51]
} -result {{} {} {mean ratio of plain to control-variate sigma 0.6999 over 2 entries at n = 51, outside 1 +- 0.3000 (0.7000 to 1.3000)} {mean ratio of plain to control-variate sigma 0.6999 over 2 entries at n = 51, outside 1 +- 0.3000 (0.7000 to 1.3000)}}

test sigma-ratio-2 {the upper edge just inside and just past} -body {
    list [yards::sigma::plain_ratio_check {1.2 1.3998} 51] [yards::sigma::plain_ratio_check {1.4002 1.2} 51]
} -result {{} {mean ratio of plain to control-variate sigma 1.3001 over 2 entries at n = 51, outside 1 +- 0.3000 (0.7000 to 1.3000)}}

test sigma-ratio-3 {garbled ratios and counts fail} -body {
    list [catch {yards::sigma::plain_ratio_check {0.9 abc} 51} one] $one \
        [catch {yards::sigma::plain_ratio_check {} 51} two] $two \
        [catch {yards::sigma::plain_ratio_check {0.9} 1} three] $three \
        [catch {yards::sigma::plain_ratio_check {0.9 -1} 51} four] $four
} -result {1 {yards: sigma ratio 1 'abc' is not a number} 1 {yards: no sigma ratio to check} 1 {yards: a sample count of two at least is needed, not '1'} 1 {yards: sigma ratio 1 is -1.0, not a positive number}}

# central differences

test sigma-central-1 {one device moved 0.3 each way, one not at all} -body {
    format %.6f [yards::sigma::central_rss {1.3 2.0} {0.7 2.0}]
} -result 0.300000

test sigma-central-2 {two devices add as a root sum of squares} -body {
    format %.6f [yards::sigma::central_rss {1.3 2.4} {0.7 1.6}]
} -result 0.500000

test sigma-central-3 {a side moved twice as far shows, on either side} -body {
    list [format %.6f [yards::sigma::central_rss {1.6 2.0} {0.7 2.0}]] [format %.6f [yards::sigma::central_rss {1.3 2.0} {0.4 2.0}]]
} -result {0.450000 0.450000}

test sigma-central-4 {garbled, unequal and empty lists fail} -body {
    list [catch {yards::sigma::central_rss {1.3 x} {0.7 2.0}} one] $one \
        [catch {yards::sigma::central_rss {1.3 2.0} {0.7}} two] $two \
        [catch {yards::sigma::central_rss {} {}} three] $three
} -result {1 {yards: device 1 moved up: value 'x' is not a number} 1 {yards: 2 values moved up but 1 moved down} 1 {yards: no device moved for the central differences}}

cleanupTests
