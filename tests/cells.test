package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards
yards::load_kit

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-cells-[pid]]
file delete -force $tmp
set ::yards::state(build) [file join $tmp build]

proc group_of {cell name} {
    foreach group [yards::arcs::groups $cell] {
        if {[dict get $group name] eq $name} {
            return $group
        }
    }
    error "no group $name in $cell"
}

# o311a_1: X = (A1 | A2 | A3) & B1 & C1, from a truth table written out here
proc o311a {a1 a2 a3 b1 c1} {
    expr {($a1 || $a2 || $a3) && $b1 && $c1}
}

test cells-o311a-1 {B1 to X: side states are every A1 A2 A3 with one high, and C1 high, all positive} -body {
    set expected {}
    foreach a1 {0 1} {
        foreach c1 {0 1} {
            foreach a2 {0 1} {
                foreach a3 {0 1} {
                    set low [o311a $a1 $a2 $a3 0 $c1]
                    set high [o311a $a1 $a2 $a3 1 $c1]
                    if {$low != $high} {
                        lappend expected [list A1 $a1 C1 $c1 A2 $a2 A3 $a3 [expr {$high ? "positive" : "negative"}]]
                    }
                }
            }
        }
    }
    set group [group_of o311a_1 B1-X-positive]
    set found [lmap state [dict get $group states] {list {*}$state positive}]
    list [llength $expected] [expr {[lsort $found] eq [lsort $expected]}] [dict get $group timing_sense] \
        [llength [lsearch -all [yards::arcs::groups o311a_1] *B1-X-negative*]]
} -result {7 1 positive_unate 0}

# fa_1: SUM = A ^ B ^ CIN
test cells-fa-1 {A to SUM: both senses, positive where B equals CIN, negative where they differ} -body {
    set positive {}
    set negative {}
    foreach b {0 1} {
        foreach cin {0 1} {
            set low [expr {0 ^ $b ^ $cin}]
            set high [expr {1 ^ $b ^ $cin}]
            if {$high > $low} {
                lappend positive [list B $b CIN $cin]
            } else {
                lappend negative [list B $b CIN $cin]
            }
        }
    }
    set plus [group_of fa_1 A-SUM-positive]
    set minus [group_of fa_1 A-SUM-negative]
    list [expr {[lsort [dict get $plus states]] eq [lsort $positive]}] \
        [expr {[lsort [dict get $minus states]] eq [lsort $negative]}] \
        [dict get $plus timing_sense] [dict get $minus timing_sense]
} -result {1 1 positive_unate negative_unate}

test cells-fa-2 {fa_1 has the arcs of both outputs} -body {
    lsort [lmap group [yards::arcs::groups fa_1] {dict get $group name}]
} -result {A-COUT-positive A-SUM-negative A-SUM-positive B-COUT-positive B-SUM-negative B-SUM-positive CIN-COUT-positive CIN-SUM-negative CIN-SUM-positive}

test cells-ebufn-1 {ebufn_4: A to Z enabled only, TE_B enables on its fall and releases on its rise} -body {
    set groups [yards::arcs::groups ebufn_4]
    lmap group $groups {list [dict get $group name] [dict get $group timing_type] [dict get $group timing_sense] [dict get $group states]}
} -result {{A-Z-positive combinational positive_unate {{TE_B 0}}} {TE_B-Z-enable three_state_enable negative_unate {{A 0} {A 1}}} {TE_B-Z-disable three_state_disable positive_unate {{A 0} {A 1}}}}

# mux2i_2: the sense of every arc against one simulated point
set full sky130_fd_sc_hd__mux2i_2
yards::extract -cells mux2i_2 -support {} -out [file join $tmp build extract]

proc simulated_sense {group} {
    # one point, one transient: does the output move with the input or against it
    set values [yards::arcs::sense_of_point $::full $group [file join $::tmp build extract $::full.c.spice]]
    return $values
}

test cells-mux-1 {each mux2i_2 group's sense is the one a simulation of its side state shows} -body {
    set result {}
    foreach group [yards::arcs::groups mux2i_2] {
        lappend result [list [dict get $group name] [dict get $group sense] [simulated_sense $group]]
    }
    set result
} -result {{A0-Y-negative negative negative} {S-Y-positive positive positive} {S-Y-negative negative negative} {A1-Y-negative negative negative}}

test cells-mux-2 {a group with its sense swapped fails the check} -body {
    set group [group_of mux2i_2 S-Y-positive]
    dict set group sense negative
    yards::arcs::check_sense $full $group [file join $tmp build extract $full.c.spice]
} -returnCodes error -match glob -result {*S to Y is labelled negative, and a simulation of its side state gives positive*}

test cells-mux-3 {a group whose sense agrees passes the check} -body {
    yards::arcs::check_sense $full [group_of mux2i_2 S-Y-negative] [file join $tmp build extract $full.c.spice]
} -result {}

file delete -force $tmp
cleanupTests
