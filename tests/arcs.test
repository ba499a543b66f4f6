package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

proc ternary_rows {function pins rows} {
    lmap row $rows {
        set values {}
        foreach pin $pins level $row {
            dict set values $pin $level
        }
        yards::arcs::evaluate_ternary $function $values
    }
}

# operators the compiler reads

test arcs-compile-1 {postfix negation, juxtaposition and constants} -body {
    list [ternary_rows "A'" A {0 1}] [ternary_rows "A B" {A B} {{1 1} {1 0}}] \
        [ternary_rows "A (B)" {A B} {{1 1} {0 1}}] [ternary_rows "A & 1 | 0" A {0 1}] \
        [ternary_rows "A !B" {A B} {{1 0} {1 1}}]
} -result {{1 0} {1 0} {1 0} {0 1} {1 0}}

test arcs-compile-2 {negation binds before xor, xor before and, and before or} -body {
    list [ternary_rows "!A ^ B" {A B} {{1 1} {0 1}}] [ternary_rows "A ^ B & C" {A B C} {{1 1 0} {0 1 0}}] \
        [ternary_rows "A | B & C" {A B C} {{1 0 0} {0 1 0}}] [ternary_rows "A + B * C" {A B C} {{1 0 0} {0 1 0}}]
} -result {{1 0} {0 0} {1 0} {1 0}}

# three-valued evaluation

test arcs-ternary-1 {a known operand decides and and or in either order} -body {
    list [ternary_rows "A & B" {A B} {{x 0} {0 x} {x 1} {1 x} {x x}}] \
        [ternary_rows "A | B" {A B} {{x 1} {1 x} {x 0} {0 x} {x x}}]
} -result {{0 0 x x x} {1 1 x x x}}

test arcs-ternary-2 {xor and negation of an unknown stay unknown} -body {
    list [ternary_rows "A ^ B" {A B} {{x 0} {1 x} {1 0}}] [ternary_rows "!A" A {x}] [ternary_rows "A'" A {x}]
} -result {{x x 1} x x}

test arcs-ternary-3 {a hazard reads x, not its steady value} -body {
    list [ternary_rows "A | !A" A {x 0 1}] [ternary_rows "(A & B) | (!A & C)" {A B C} {{x 1 1} {x 0 0}}]
} -result {{x 1 1} {x 0}}

test arcs-ternary-4 {two-valued and three-valued evaluation agree without x} -body {
    set function "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"
    set differ 0
    foreach state [yards::arcs::states {A B CIN}] {
        if {[yards::arcs::evaluate $function $state] != [yards::arcs::evaluate_ternary $function $state]} {
            incr differ
        }
    }
    set differ
} -result 0

test arcs-ternary-8 {bus pin names are read as names} -body {
    ternary_rows {D[0] & D[1]} {D[0] D[1]} {{1 1} {1 0} {x 1} {0 x}}
} -result {1 0 x 0}

test arcs-ternary-5 {a missing value fails} -body {
    yards::arcs::evaluate_ternary "A & B" {A 1}
} -returnCodes error -match glob -result {*needs a 0, 1 or x for B*}

test arcs-ternary-6 {a value other than 0, 1 or x fails} -body {
    yards::arcs::evaluate_ternary "A & B" {A 1 B z}
} -returnCodes error -match glob -result {*needs a 0, 1 or x for B*}

test arcs-ternary-7 {a garbled function fails} -body {
    list [catch {yards::arcs::evaluate_ternary "A & # B" {A 1 B 1}} first] $first \
        [catch {yards::arcs::evaluate_ternary "A &" {A 1}} second] $second
} -match glob -result {1 {*not Liberty operators*} 1 {*unexpected ''*}}

cleanupTests
