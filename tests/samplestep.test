package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-samplestep-[pid]]
file delete -force $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit
set jobs [expr {[info exists env(JOBS)] && [string is integer -strict $env(JOBS)] && $env(JOBS) > 0 ? min(2, $env(JOBS)) : 2}]

# sigma moves within the step bound, scaled from the delay to its sigma
proc sigma_agrees {accepted finer nominal} {
    foreach value [list $accepted $finer $nominal] {
        if {![string is double -strict $value] || $value != $value} {
            error "value '$value' is not a number"
        }
    }
    set bound [expr {max(0.0002, 0.005 * abs($nominal)) * $finer / abs($nominal)}]
    expr {abs($accepted - $finer) <= $bound}
}

test samplestep-bound-1 {a sigma move just inside and just past the scaled bound, either side} -body {
    # 400 ps delay: bound 2 ps, scaled to a 24 ps sigma 0.12 ps
    list [sigma_agrees 0.02411 0.024 0.4] [sigma_agrees 0.02389 0.024 0.4] \
        [sigma_agrees 0.02413 0.024 0.4] [sigma_agrees 0.02387 0.024 0.4]
} -result {1 1 0 0}

test samplestep-bound-2 {a failed measure or a nan fails} -body {
    list [catch {sigma_agrees "" 0.024 0.4}] [catch {sigma_agrees 0.024 nan 0.4}] [catch {sigma_agrees 0.024 0.024 abc}]
} -result {1 1 1}

# fa_1 A to SUM (negative) at its check point, at the step that the group accepts at its extreme corners
yards::extract -cells fa_1 -support {} -out [file join $tmp build extract]
set full [yards::kit::full_name fa_1]
set state [yards::char::prepare $full [file join $tmp build extract $full.c.spice]]
set group [lindex [lmap group [dict get $state groups] {
    if {[dict get $group related_pin] ne "A" || [dict get $group pin] ne "SUM" || [dict get $group sense] ne "negative"} continue
    set group
}] 0]
dict set state groups [list $group]
lassign [yards::mc::check_point $group] slew load
set name [dict get $group name]
set corners [yards::char::extreme_corners $group]
set points [list [list $slew $load ""]]
foreach {cornerSlew cornerLoad} $corners {
    lappend points [list $cornerSlew $cornerLoad ""]
}
set work [yards::char::simulate [dict create $full $state] \
    [yards::char::requests_for [dict create $full $state] [dict create $full [dict create $name $points]] ""] \
    $jobs "" grid]
lassign [yards::char::accept_steps $work [dict create $full [dict create $name $corners]] $jobs ""] work steps
set state [dict get $work $full]
set group [lindex [dict get $state groups] 0]
set level [yards::char::step_level $group]
set nominal [yards::char::slowest $state $group $slew $load]
set items [yards::mc::items_of $state 0 $group $slew $load]
set plan [dict create $full $items]

# the same eight samples at the accepted step and at half of it
set samples {1 2 3 4 5 6 7 8}
set finer $work
dict set finer $full groups [list [dict replace $group step_level [expr {$level + 1}]]]
set accepted [yards::mc::sample_deck $work $plan $samples 11]
set halved [yards::mc::sample_deck $finer $plan $samples 11]
set halved [dict replace $halved name [dict get $halved name].finer]
set results [yards::runner::run [list $accepted $halved] -jobs $jobs -label "fa_1 sample decks at two steps"]

proc sample_sigma {results deck items state group slew load name} {
    set edge [expr {[string match *rise* $name] ? "rise" : "fall"}]
    set chosen [dict get [yards::char::slowest $state $group $slew $load] state_$edge]
    set step [lsearch -exact [lmap item $items {lindex $item 1}] $chosen]
    set values {}
    foreach sample $::samples {
        set raw {}
        dict for {key value} [dict get $results $deck $sample.c1.s$step] {
            dict set raw [string range $key 0 1] $value
        }
        set converted [yards::char::convert [dict get $state name] $group $slew $load [lindex $items $step 5] $raw timing \
            [yards::char::level_of $group $chosen]]
        if {[dict get $converted failed] ne ""} {
            error "sample $sample: [dict get $converted failed]"
        }
        lappend values [dict get $converted $name]
    }
    return [yards::mc::sigma $values]
}

foreach name {cell_rise cell_fall} {
    set sigma($name,accepted) [sample_sigma $results [dict get $accepted name] $items $state $group $slew $load $name]
    set sigma($name,finer) [sample_sigma $results [dict get $halved name] $items $state $group $slew $load $name]
    puts "fa_1 A to SUM (negative) $name at slew $slew ns, load $load pF, step halved $level time(s):\
        sample sigma [format %.3f [expr {$sigma($name,accepted) * 1e3}]] ps, at half that step\
        [format %.3f [expr {$sigma($name,finer) * 1e3}]] ps, nominal [format %.2f [expr {[dict get $nominal $name] * 1e3}]] ps"
}

test samplestep-fa-1 {fa_1 A to SUM (negative): the cell_rise sigma of eight samples at the accepted step and at half of it agree} -body {
    sigma_agrees $sigma(cell_rise,accepted) $sigma(cell_rise,finer) [dict get $nominal cell_rise]
} -result 1

test samplestep-fa-2 {fa_1 A to SUM (negative): the cell_fall sigma of eight samples at the accepted step and at half of it agree} -body {
    sigma_agrees $sigma(cell_fall,accepted) $sigma(cell_fall,finer) [dict get $nominal cell_fall]
} -result 1

# every sample's edge at the slowest slew and smallest load, where a sample's delay moves as far as
# the output's swing: the sample deck against the same samples run at half the step rule's step
# over the whole window
proc edge_agrees {value reference} {
    foreach number [list $value $reference] {
        if {![string is double -strict $number] || $number != $number} {
            error "value '$number' is not a number"
        }
    }
    expr {abs($value - $reference) <= max(0.0002, 0.005 * abs($reference))}
}

test samplestep-edge-1 {an edge move just inside and just past the step bound, either side} -body {
    # 100 ps: bound 0.5 ps; 20 ps: bound 0.2 ps
    list [edge_agrees 0.10049 0.1] [edge_agrees 0.09951 0.1] [edge_agrees 0.10051 0.1] [edge_agrees 0.09949 0.1] \
        [edge_agrees 0.02019 0.02] [edge_agrees 0.02021 0.02] [edge_agrees 0.01979 0.02]
} -result {1 1 0 0 1 0 0}

test samplestep-edge-2 {a failed measure or a nan fails} -body {
    list [catch {edge_agrees "" 0.1}] [catch {edge_agrees 0.1 nan}] [catch {edge_agrees abc 0.1}]
} -result {1 1 1}

# the same sample deck with every transient at one fixed step over its whole window
proc fixed_step_deck {deck step} {
    set text [regsub -all -line {^tran \S+ (\S+) 0 \S+$} [dict get $deck text] "tran $step \\1 0 $step"]
    return [dict replace $deck name [dict get $deck name].fixed text $text]
}

proc sample_edges {results deck items state group slew load samples} {
    set values {}
    foreach sample $samples {
        set step 0
        foreach item $items {
            set raw {}
            if {[dict exists $results $deck $sample.c1.s$step]} {
                dict for {key value} [dict get $results $deck $sample.c1.s$step] {
                    dict set raw [string range $key 0 1] $value
                }
            }
            set converted [yards::char::convert [dict get $state name] $group $slew $load [lindex $item 5] $raw timing]
            if {[dict get $converted failed] ne ""} {
                error "sample $sample: [dict get $converted failed]"
            }
            dict set values $sample $step $converted
            incr step
        }
    }
    return $values
}

# moves past the bound, the worst first, and the largest move of each table
proc edge_moves {product reference label} {
    set misses {}
    set worst {}
    dict for {sample steps} $reference {
        dict for {step values} $steps {
            foreach name {cell_rise cell_fall rise_transition fall_transition} {
                set fine [dict get $values $name]
                set value [dict get $product $sample $step $name]
                set move [expr {abs($value - $fine) * 1e3}]
                if {![dict exists $worst $name] || $move > [dict get $worst $name]} {
                    dict set worst $name $move
                }
                if {![edge_agrees $value $fine]} {
                    lappend misses [list $move "sample $sample state $step $name [format %.3f [expr {$value * 1e3}]] ps against [format %.3f [expr {$fine * 1e3}]] ps"]
                }
            }
        }
    }
    dict for {name move} $worst {
        puts "$label $name: largest move of a sample [format %.3f $move] ps"
    }
    puts "$label: [llength $misses] sample edges past the step bound"
    return [lmap miss [lsort -real -decreasing -index 0 $misses] {lindex $miss 1}]
}

proc slow_corner_moves {work full group samples label} {
    lassign [yards::char::extreme_corners $group] slew load
    set state [dict get $work $full]
    set items [yards::mc::items_of $state 0 $group $slew $load]
    set deck [yards::mc::sample_deck $work [dict create $full $items] $samples 11]
    set fixed [fixed_step_deck $deck [yards::decks::number [expr {[lindex $items 0 4] / 2.0 * 1e-9}]]]
    set results [yards::runner::run [list $deck $fixed] -jobs $::jobs -label "$label sample decks and fixed-step decks"]
    set product [sample_edges $results [dict get $deck name] $items $state $group $slew $load $samples]
    set reference [sample_edges $results [dict get $fixed name] $items $state $group $slew $load $samples]
    return [edge_moves $product $reference "$label at slew $slew ns, load $load pF"]
}

set edgeSamples {}
for {set sample 1} {$sample <= 20} {incr sample} {
    lappend edgeSamples $sample
}

test samplestep-slow-1 {fa_1 A to SUM (negative) at its slowest slew and smallest load: every sample's delay and transition within the step bound of a fixed half step} -body {
    lrange [slow_corner_moves $work $full $group $edgeSamples "fa_1 A to SUM (negative)"] 0 4
} -result {}

# buf_8 A to X at 5 ns and 0.5 fF, its step accepted at its extreme corners as in characterize
yards::extract -cells buf_8 -support {} -out [file join $tmp build extract]
set bufFull [yards::kit::full_name buf_8]
set bufState [yards::char::prepare $bufFull [file join $tmp build extract $bufFull.c.spice]]
set bufGroup [lindex [dict get $bufState groups] 0]
set bufCorners [yards::char::extreme_corners $bufGroup]
set bufPoints {}
foreach {cornerSlew cornerLoad} $bufCorners {
    lappend bufPoints [list $cornerSlew $cornerLoad ""]
}
set bufWork [dict create $bufFull $bufState]
set bufWork [yards::char::simulate $bufWork \
    [yards::char::requests_for $bufWork [dict create $bufFull [dict create [dict get $bufGroup name] $bufPoints]] ""] \
    $jobs "" grid]
lassign [yards::char::accept_steps $bufWork [dict create $bufFull [dict create [dict get $bufGroup name] $bufCorners]] $jobs ""] bufWork
set bufGroup [lindex [dict get $bufWork $bufFull groups] 0]

test samplestep-slow-2 {buf_8 A to X at its slowest slew and smallest load: every sample's delay and transition within the step bound of a fixed half step} -body {
    lrange [slow_corner_moves $bufWork $bufFull $bufGroup $edgeSamples "buf_8 A to X"] 0 4
} -result {}

file delete -force $tmp
cleanupTests
