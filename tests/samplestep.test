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

file delete -force $tmp
cleanupTests
