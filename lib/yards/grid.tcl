namespace eval yards::grid {}

# interval of a sorted axis that holds x; x outside the axis fails
proc yards::grid::interval {axis x} {
    set count [llength $axis]
    if {$count < 2} {
        yards::fail "an index needs two points at least, not [llength $axis]"
    }
    set first [lindex $axis 0]
    set last [lindex $axis end]
    set tolerance [expr {1e-9 * max(abs($first), abs($last))}]
    if {$x < $first - $tolerance || $x > $last + $tolerance} {
        yards::fail "$x lies outside the index $first to $last"
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$x <= [lindex $axis [expr {$i + 1}]]} {
            return $i
        }
    }
    return [expr {$count - 2}]
}

proc yards::grid::bilinear {index1 index2 values x y} {
    set i [interval $index1 $x]
    set j [interval $index2 $y]
    set x0 [lindex $index1 $i]
    set x1 [lindex $index1 [expr {$i + 1}]]
    set y0 [lindex $index2 $j]
    set y1 [lindex $index2 [expr {$j + 1}]]
    set v00 [lindex $values $i $j]
    set v01 [lindex $values $i [expr {$j + 1}]]
    set v10 [lindex $values [expr {$i + 1}] $j]
    set v11 [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    foreach value [list $v00 $v01 $v10 $v11] {
        if {![string is double -strict $value]} {
            yards::fail "table entry '$value' near ($x, $y) is not a number"
        }
    }
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

# interpolation error beyond the refinement bound: 2% or 1 ps, whichever is larger
proc yards::grid::misleads {interpolated simulated {percent 2.0} {floor 0.001}} {
    set bound [expr {max($percent / 100.0 * abs($simulated), $floor)}]
    return [expr {abs($interpolated - $simulated) > $bound}]
}

proc yards::grid::midpoints {axis} {
    set result {}
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        lappend result [expr {([lindex $axis $i] + [lindex $axis [expr {$i + 1}]]) / 2.0}]
    }
    return $result
}

proc yards::grid::insert {axis values} {
    return [lsort -real -unique [concat $axis $values]]
}

proc yards::grid::key {value} {
    return [format %.9g $value]
}
