package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set cases [file join [file dirname [file normalize [info script]]] cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-decks-[pid]]
file delete -force $tmp
file mkdir $tmp
set ::yards::state(build) [file join $tmp build]
yards::load_kit

# inv_1 and its support cell nand2_1 on a two-by-two grid
yards::extract -cells {inv_1} -out [file join $tmp build extract]
set slews {0.01 0.03}
set loads {0.005 0.01}
set inv [yards::kit::full_name inv_1]
set nand [yards::kit::full_name nand2_1]

set work {}
set points {}
foreach full [list $inv $nand] {
    set state [yards::char::prepare $full [file join $tmp build extract $full.$::yards::state(style).spice]]
    set groups {}
    foreach group [dict get $state groups] {
        dict set group index_1 $slews
        dict set group index_2 $loads
        lappend groups $group
        set list {}
        foreach slew $slews {
            foreach load $loads {
                lappend list [list $slew $load ""]
            }
        }
        dict set points $full [dict get $group name] $list
    }
    dict set state groups $groups
    dict set work $full $state
}
set work [yards::char::simulate $work [yards::char::requests_for $work $points ""] 2 "" grid]

# one deck a cell with every point, as simulate last ran them; in one point the delay
# target is moved to 5 V, which the output never reaches
proc patched_deck {full target} {
    set state [dict get $::work $full]
    set frame [yards::char::deck_frame $full [dict get $state netlist]]
    set blocks {}
    set plan {}
    set patched 0
    set groupIndex 0
    foreach group [dict get $state groups] {
        foreach slew $::slews {
            foreach load $::loads {
                set values [yards::char::measured $state $group 0 $slew $load]
                set id g${groupIndex}_[lsearch $::slews $slew][lsearch $::loads $load]
                set block [yards::char::point_block $full $group [lindex [dict get $group states] 0] \
                    $slew $load [dict get $values tmax] [dict get $values stretch] $id]
                if {$id eq $target} {
                    incr patched [regsub {(meas tran d1 [^\n]* targ v\(n_y\)) val=0\.9 } $block {\1 val=5 } block]
                }
                lappend blocks $block
                dict set plan $id [list $groupIndex $slew $load [dict get $values stretch]]
            }
        }
        incr groupIndex
    }
    dict set frame POINTS [join $blocks \n\n]
    dict set frame PASS "patched at $target"
    return [list [yards::decks::make [dict get $state short].patched nominal.sp $frame [list [dict get $state netlist]]] $plan $patched]
}

lassign [patched_deck $inv g0_11] invDeck invPlan invPatched
lassign [patched_deck $nand g0_01] nandDeck nandPlan nandPatched
set results [yards::runner::run [list $invDeck $nandDeck] -jobs 2 -label "patched decks"]

# converted points and the cell state with them in place of simulate's
proc converted {full deck plan} {
    set state [dict get $::work $full]
    set values {}
    dict for {id item} $plan {
        lassign $item groupIndex slew load stretch
        set group [lindex [dict get $state groups] $groupIndex]
        set raw {}
        if {[dict exists $::results [dict get $deck name] $id]} {
            set raw [dict get $::results [dict get $deck name] $id]
        }
        set point [yards::char::convert $full $group $slew $load $stretch $raw]
        dict set point tmax [dict get [yards::char::measured $state $group 0 $slew $load] tmax]
        dict set point stretch $stretch
        dict set values $id $point
        dict set state measured [yards::char::point_key $group 0 $slew $load] $point
    }
    return [list $values $state]
}

lassign [converted $inv $invDeck $invPlan] invValues invState
lassign [converted $nand $nandDeck $nandPlan] nandValues nandState

proc failures {values} {
    set result {}
    dict for {id point} $values {
        if {[dict get $point failed] ne ""} {
            lappend result $id [dict get $point failed]
        }
    }
    return $result
}

# differences from simulate's values, relative, beyond 1e-6
proc drift {full values} {
    set state [dict get $::work $full]
    set result {}
    dict for {id point} $values {
        if {[dict get $point failed] ne ""} {
            continue
        }
        scan $id g%d_%1d%1d groupIndex slewIndex loadIndex
        set group [lindex [dict get $state groups] $groupIndex]
        set before [yards::char::measured $state $group 0 [lindex $::slews $slewIndex] [lindex $::loads $loadIndex]]
        foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set a [dict get $point $name]
            set b [dict get $before $name]
            if {abs($a - $b) > 1e-6 * max(abs($b), 1e-3)} {
                lappend result "$id $name $a $b"
            }
        }
    }
    return $result
}

test decks-1 {simulate gives values at every point of every arc} -body {
    set result {}
    dict for {full state} $work {
        foreach group [dict get $state groups] {
            lappend result [dict get $state short] [dict get $group name] [yards::char::group_failure $state $group]
        }
    }
    set result
} -result {inv_1 A-Y-negative {} nand2_1 A-Y-negative {} nand2_1 B-Y-negative {}}

test decks-2 {the patch moved exactly one target in each deck} -body {
    list $invPatched $nandPatched [regexp -all {val=5 } [dict get $invDeck text]] [regexp -all {val=5 } [dict get $nandDeck text]]
} -result {1 1 1 1}

test decks-3 {inv_1: only the patched point fails, and it names its measure and point} -body {
    failures $invValues
} -result {g0_11 {measure d1 failed at slew 0.03, load 0.01}}

test decks-4 {inv_1: the other points keep every value, as simulate gave them} -body {
    list [dict size $invValues] [drift $inv $invValues]
} -result {4 {}}

test decks-5 {inv_1: the verdict names the arc and the point} -body {
    yards::char::group_failure $invState [lindex [dict get $invState groups] 0]
} -result {A to Y (negative): measure d1 failed at slew 0.03, load 0.01}

test decks-6 {nand2_1: only the patched point of A to Y fails} -body {
    list [failures $nandValues] [dict size $nandValues] [drift $nand $nandValues]
} -result {{g0_01 {measure d1 failed at slew 0.01, load 0.01}} 8 {}}

test decks-7 {nand2_1: A to Y is missing, B to Y keeps its tables} -body {
    lassign [dict get $nandState groups] groupA groupB
    list [yards::char::group_failure $nandState $groupA] [yards::char::group_failure $nandState $groupB] \
        [catch {yards::char::table $nandState $groupA cell_rise}] \
        [llength [concat {*}[yards::char::table $nandState $groupB cell_fall]]]
} -result {{A to Y (negative): measure d1 failed at slew 0.01, load 0.01} {} 1 4}

# the nand2_1 record with the failed arc, its pins measured, through write_lvf
dict set nandState pins {}
set pins [yards::char::run_pins [dict create $nand $nandState] 2 ""]
set nandState [dict get $pins $nand]
set groups {}
set missing {}
foreach group [dict get $nandState groups] {
    set failure [yards::char::group_failure $nandState $group]
    if {$failure eq ""} {
        foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            dict set group $name [yards::char::table $nandState $group $name]
        }
        foreach edge {rise fall} {
            dict set group state_$edge [lmap slew $slews {
                lmap load $loads {dict get [yards::char::slowest $nandState $group $slew $load] state_$edge}
            }]
        }
    } else {
        lappend missing $failure
    }
    dict set group missing $failure
    lappend groups $group
}
dict set nandState groups $groups
dict set nandState missing $missing
yards::write_file [file join $tmp records [yards::kit::record corner] $nand.json] [yards::char::record_json $nandState]

test decks-8 {without a pending row the missing arc is left out, listed, and the left-out check fails} -body {
    set folder [yards::write_lvf -out [file join $tmp lib] -pending [file join $cases pending_empty.txt] -records [file join $tmp records]]
    set top [yards::liberty::parse [yards::read_file [file join $folder cells $nand.lib]]]
    set pin [lindex [yards::liberty::groups [lindex [yards::liberty::groups $top cell] 0] pin Y] 0]
    set listed [yards::read_file [file join $folder missing.txt]]
    set check [catch {exec [info nameofexecutable] [file join [yards::home] flows left_out.tcl] \
        [file join $folder missing.txt] [file join $cases pending_empty.txt]} output]
    list [lmap group [yards::liberty::groups $pin timing] {yards::liberty::attr $group related_pin}] \
        [string match "$nand A Y negative combinational\t*\tnone\t*measure d1 failed at slew 0.01, load 0.01*" $listed] $check
} -result {B 1 1}

test decks-9 {with a pending row the cell keeps B to Y and drops A to Y} -body {
    set pending [file join $tmp pending]
    yards::write_file $pending "arc:$nand/A/Y/[yards::kit::record corner] delay target not reached in the patched deck\n"
    set folder [yards::write_lvf -out [file join $tmp lib] -pending $pending -records [file join $tmp records]]
    set top [yards::liberty::parse [yards::read_file [file join $folder cells $nand.lib]]]
    set cell [lindex [yards::liberty::groups $top cell] 0]
    set pin [lindex [yards::liberty::groups $cell pin Y] 0]
    set timing [lindex [yards::liberty::groups $pin timing] 0]
    list [lmap group [yards::liberty::groups $pin timing] {yards::liberty::attr $group related_pin}] \
        [lmap group [yards::liberty::groups $pin internal_power] {yards::liberty::attr $group related_pin}] \
        [expr {[dict get [yards::liberty::table [lindex [yards::liberty::groups $timing cell_rise] 0]] values]
            == [lmap row [yards::char::table $nandState [lindex $groups 1] cell_rise] {lmap value $row {format %.7g $value}}]}]
} -result {B B 1}

file delete -force $tmp
cleanupTests
