namespace eval yards::paths {
    variable limit_inputs 16
    variable power_nets {VGND vgnd VNB vgnd VPB vpwr VPWR vpwr}
}

# liberty reading

proc yards::paths::liberty_tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    return [regexp -all -inline {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
}

proc yards::paths::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Each statement becomes {group NAME ARGS BODY}, {simple NAME VALUE} or
# {complex NAME ARGS}.
proc yards::paths::liberty_statements {tokens indexVar} {
    upvar 1 $indexVar i
    set statements {}
    set count [llength $tokens]
    while {$i < $count} {
        set name [lindex $tokens $i]
        if {$name eq "\}"} {
            return $statements
        }
        if {[string match {[(){}:;,]} $name]} {
            error "liberty: unexpected '$name' at token $i"
        }
        incr i
        set next [lindex $tokens $i]
        if {$next eq ":"} {
            incr i
            set value {}
            while {$i < $count && [lindex $tokens $i] ne ";"} {
                set token [lindex $tokens $i]
                if {$token in {"\{" "\}"}} {
                    error "liberty: attribute $name not closed by ';'"
                }
                lappend value [unquote $token]
                incr i
            }
            if {$i >= $count} {
                error "liberty: attribute $name runs past the end"
            }
            incr i
            lappend statements [list simple $name [join $value " "]]
        } elseif {$next eq "("} {
            incr i
            set arguments {}
            while {$i < $count && [lindex $tokens $i] ne ")"} {
                set token [lindex $tokens $i]
                if {$token ni {,}} {
                    lappend arguments [unquote $token]
                }
                incr i
            }
            if {$i >= $count} {
                error "liberty: group or attribute $name has no ')'"
            }
            incr i
            if {[lindex $tokens $i] eq "\{"} {
                incr i
                set body [liberty_statements $tokens i]
                if {[lindex $tokens $i] ne "\}"} {
                    error "liberty: group $name ([join $arguments ,]) is not closed"
                }
                incr i
                lappend statements [list group $name $arguments $body]
            } else {
                if {[lindex $tokens $i] eq ";"} {
                    incr i
                }
                lappend statements [list complex $name $arguments]
            }
        } else {
            error "liberty: cannot read statement '$name' at token $i"
        }
    }
    return $statements
}

proc yards::paths::read_liberty {path} {
    if {![file readable $path]} {
        error "liberty: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set tokens [liberty_tokens $text]
    set i 0
    set top [liberty_statements $tokens i]
    if {$i != [llength $tokens]} {
        error "liberty: unbalanced '\}' in $path"
    }
    if {[llength $top] != 1 || [lindex $top 0 0] ne "group" || [lindex $top 0 1] ne "library"} {
        error "liberty: $path does not hold one library group"
    }

    set header {}
    set cells {}
    foreach statement [lindex $top 0 3] {
        lassign $statement kind name
        if {$kind eq "simple"} {
            dict set header $name [lindex $statement 2]
        } elseif {$kind eq "group" && $name eq "cell"} {
            set cell [lindex $statement 2 0]
            set pins {}
            foreach item [lindex $statement 3] {
                if {[lindex $item 0] ne "group" || [lindex $item 1] ne "pin"} {
                    continue
                }
                set pin [lindex $item 2 0]
                set record {direction "" function "" three_state "" capacitance ""}
                foreach attribute [lindex $item 3] {
                    if {[lindex $attribute 0] eq "simple" && [dict exists $record [lindex $attribute 1]]} {
                        dict set record [lindex $attribute 1] [lindex $attribute 2]
                    }
                }
                dict set pins $pin $record
            }
            if {[dict size $pins] == 0} {
                error "liberty: cell $cell has no pin"
            }
            dict set cells $cell $pins
        }
    }
    if {[dict size $cells] == 0} {
        error "liberty: $path holds no cell"
    }
    return [dict create header $header cells $cells]
}

proc yards::paths::header_number {library name} {
    set header [dict get $library header]
    if {![dict exists $header $name]} {
        error "liberty: header has no $name"
    }
    set value [dict get $header $name]
    if {![string is double -strict $value]} {
        error "liberty: header $name is '$value', not a number"
    }
    return $value
}

# Full-swing time of a linear ramp whose threshold-to-threshold time, divided
# by the slew derate, is the given slew.
proc yards::paths::ramp_time {library slew edge} {
    set lower [header_number $library slew_lower_threshold_pct_$edge]
    set upper [header_number $library slew_upper_threshold_pct_$edge]
    set derate [header_number $library slew_derate_from_library]
    if {$upper <= $lower} {
        error "liberty: slew thresholds $lower and $upper for $edge are not ordered"
    }
    return [expr {$slew * $derate * 100.0 / ($upper - $lower)}]
}

proc yards::paths::input_pins {library cell} {
    set pins {}
    dict for {pin record} [dict get $library cells $cell] {
        if {[dict get $record direction] eq "input"} {
            lappend pins $pin
        }
    }
    return $pins
}

proc yards::paths::output_pins {library cell} {
    set pins {}
    dict for {pin record} [dict get $library cells $cell] {
        if {[dict get $record direction] eq "output"} {
            lappend pins $pin
        }
    }
    return $pins
}

# boolean functions

proc yards::paths::function_tokens {text} {
    set tokens {}
    set rest $text
    while {[regexp {^\s*(\S)} $rest -> first]} {
        set rest [string trimleft $rest]
        if {[regexp {^([A-Za-z_][A-Za-z0-9_\[\]]*)(.*)$} $rest -> word rest]} {
            lappend tokens [list name $word]
        } elseif {[string first $first "01"] >= 0} {
            lappend tokens [list const $first]
            set rest [string range $rest 1 end]
        } elseif {[string first $first "!'&*|+^()"] >= 0} {
            lappend tokens [list op $first]
            set rest [string range $rest 1 end]
        } else {
            error "function '$text': cannot read '$first'"
        }
    }
    return $tokens
}

# Liberty precedence, high to low: negation, xor, and (with juxtaposition),
# or.
proc yards::paths::parse_function {text} {
    set tokens [function_tokens $text]
    if {[llength $tokens] == 0} {
        error "function is empty"
    }
    set i 0
    set tree [parse_or $tokens i $text]
    if {$i != [llength $tokens]} {
        error "function '$text': unexpected [lindex $tokens $i 1]"
    }
    return $tree
}

proc yards::paths::parse_or {tokens indexVar text} {
    upvar 1 $indexVar i
    set tree [parse_and $tokens i $text]
    while {[lindex $tokens $i] in {{op |} {op +}}} {
        incr i
        set tree [list or $tree [parse_and $tokens i $text]]
    }
    return $tree
}

proc yards::paths::parse_and {tokens indexVar text} {
    upvar 1 $indexVar i
    set tree [parse_xor $tokens i $text]
    while {1} {
        set token [lindex $tokens $i]
        if {$token in {{op &} {op *}}} {
            incr i
        } elseif {!([lindex $token 0] in {name const} || $token in {{op !} {op (}})} {
            break
        }
        set tree [list and $tree [parse_xor $tokens i $text]]
    }
    return $tree
}

proc yards::paths::parse_xor {tokens indexVar text} {
    upvar 1 $indexVar i
    set tree [parse_not $tokens i $text]
    while {[lindex $tokens $i] eq {op ^}} {
        incr i
        set tree [list xor $tree [parse_not $tokens i $text]]
    }
    return $tree
}

proc yards::paths::parse_not {tokens indexVar text} {
    upvar 1 $indexVar i
    set token [lindex $tokens $i]
    if {$token eq {op !}} {
        incr i
        set tree [list not [parse_not $tokens i $text]]
    } elseif {$token eq {op (}} {
        incr i
        set tree [parse_or $tokens i $text]
        if {[lindex $tokens $i] ne {op )}} {
            error "function '$text': missing ')'"
        }
        incr i
    } elseif {[lindex $token 0] eq "name"} {
        incr i
        set tree [list var [lindex $token 1]]
    } elseif {[lindex $token 0] eq "const"} {
        incr i
        set tree [list const [lindex $token 1]]
    } else {
        error "function '$text': operand expected"
    }
    while {[lindex $tokens $i] eq {op '}} {
        incr i
        set tree [list not $tree]
    }
    return $tree
}

# Three-valued evaluation over 0, 1 and x.
proc yards::paths::evaluate {tree values} {
    switch -- [lindex $tree 0] {
        const {
            return [lindex $tree 1]
        }
        var {
            set name [lindex $tree 1]
            if {![dict exists $values $name]} {
                error "function variable $name has no value"
            }
            return [dict get $values $name]
        }
        not {
            set a [evaluate [lindex $tree 1] $values]
            return [expr {$a eq "x" ? "x" : 1 - $a}]
        }
        and {
            set a [evaluate [lindex $tree 1] $values]
            if {$a eq "0"} {
                return 0
            }
            set b [evaluate [lindex $tree 2] $values]
            if {$b eq "0"} {
                return 0
            }
            return [expr {$a eq "1" && $b eq "1" ? 1 : "x"}]
        }
        or {
            set a [evaluate [lindex $tree 1] $values]
            if {$a eq "1"} {
                return 1
            }
            set b [evaluate [lindex $tree 2] $values]
            if {$b eq "1"} {
                return 1
            }
            return [expr {$a eq "0" && $b eq "0" ? 0 : "x"}]
        }
        xor {
            set a [evaluate [lindex $tree 1] $values]
            set b [evaluate [lindex $tree 2] $values]
            if {$a eq "x" || $b eq "x"} {
                return x
            }
            return [expr {$a ^ $b}]
        }
    }
    error "function tree [lindex $tree 0] is unknown"
}

# mapped netlist

proc yards::paths::read_netlist {path} {
    if {![file readable $path]} {
        error "netlist: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse_netlist $text $path]
}

proc yards::paths::parse_netlist {text {source netlist}} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set identifier {[A-Za-z_][A-Za-z0-9_$]*}

    set module ""
    set inputs {}
    set outputs {}
    set wires {}
    set instances {}
    set assigns {}
    set ended 0
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {$ended} {
            if {$statement eq "endmodule"} {
                error "$source: more than one module"
            }
            error "$source: text after endmodule: '$statement'"
        }
        if {[string match "endmodule*" $statement]} {
            set ended 1
            set statement [string trim [string range $statement 9 end]]
            if {$statement ne ""} {
                error "$source: more than one module"
            }
            continue
        }
        if {[regexp "^module ($identifier) ?\\((.*)\\)$" $statement -> name ports]} {
            if {$module ne ""} {
                error "$source: more than one module"
            }
            set module $name
            continue
        }
        if {$module eq ""} {
            error "$source: statement before module: '$statement'"
        }
        if {[regexp "^(input|output|wire|inout) (.*)$" $statement -> kind names]} {
            foreach name [split $names ,] {
                set name [string trim $name]
                if {![regexp "^$identifier$" $name]} {
                    error "$source: cannot read $kind '$name' (only scalar plain names are read)"
                }
                switch -- $kind {
                    input {lappend inputs $name}
                    output {lappend outputs $name}
                    wire {lappend wires $name}
                    inout {error "$source: inout $name is not supported"}
                }
            }
            continue
        }
        if {[regexp "^assign ($identifier) ?= ?($identifier|1'\[bhd\]\[01\])$" $statement -> left right]} {
            lappend assigns $left $right
            continue
        }
        if {[regexp "^($identifier) ($identifier) ?\\((.*)\\)$" $statement -> cell name body]} {
            set connections {}
            set rest [string trim $body]
            while {$rest ne ""} {
                if {![regexp "^\\.($identifier) ?\\( ?($identifier|1'\[bhd\]\[01\]) ?\\) ?(,|$)(.*)$" $rest -> pin net comma rest]} {
                    error "$source: cannot read connections of $name: '$rest'"
                }
                set rest [string trim $rest]
                if {[dict exists $connections $pin]} {
                    error "$source: pin $pin of $name connected twice"
                }
                dict set connections $pin $net
            }
            if {[dict exists $instances $name]} {
                error "$source: instance $name appears twice"
            }
            dict set instances $name [dict create cell $cell pins $connections]
            continue
        }
        error "$source: cannot read '$statement'"
    }
    if {$module eq ""} {
        error "$source: no module"
    }
    if {!$ended} {
        error "$source: no endmodule"
    }
    if {[llength $inputs] == 0 || [llength $outputs] == 0} {
        error "$source: module $module needs inputs and outputs"
    }
    return [resolve_nets [dict create module $module inputs $inputs outputs $outputs \
        wires $wires instances $instances assigns $assigns] $source]
}

# Assigns join nets. Each group is named after its port if it has one, so
# every pin connection is rewritten to the group's name.
proc yards::paths::resolve_nets {netlist source} {
    set parent {}
    set constants {}
    foreach {left right} [dict get $netlist assigns] {
        if {[string match "1'*" $right]} {
            dict set constants $left [string index $right end]
            continue
        }
        dict set parent $left $right
    }
    set ports [concat [dict get $netlist inputs] [dict get $netlist outputs]]
    set declared [concat $ports [dict get $netlist wires]]
    foreach {left right} [dict get $netlist assigns] {
        foreach net [list $left $right] {
            if {![string match "1'*" $net] && $net ni $declared} {
                error "$source: net $net of an assign is not declared"
            }
        }
    }
    set groups {}
    foreach net [lsort -unique [concat $ports [dict get $netlist wires] [dict keys $parent] [dict values $parent]]] {
        set root $net
        set seen {}
        while {[dict exists $parent $root]} {
            if {$root in $seen} {
                error "$source: assigns form a loop at $root"
            }
            lappend seen $root
            set root [dict get $parent $root]
        }
        dict lappend groups $root $net
    }
    set rename {}
    dict for {root members} $groups {
        set named {}
        foreach member $members {
            if {$member in $ports} {
                lappend named $member
            }
        }
        if {[llength $named] > 1} {
            error "$source: ports [join $named {, }] are joined by assigns"
        }
        set name [expr {[llength $named] ? [lindex $named 0] : $root}]
        foreach member $members {
            dict set rename $member $name
        }
    }
    set nodes {}
    foreach net [dict values $rename] {
        dict set nodes [string tolower $net] $net
    }
    foreach net [dict values $rename] {
        if {[dict get $nodes [string tolower $net]] ne $net} {
            error "$source: nets $net and [dict get $nodes [string tolower $net]] differ only in case"
        }
    }

    set instances {}
    dict for {name instance} [dict get $netlist instances] {
        set pins {}
        dict for {pin net} [dict get $instance pins] {
            if {[string match "1'*" $net]} {
                dict set pins $pin [string index $net end]
            } elseif {[dict exists $rename $net]} {
                dict set pins $pin [dict get $rename $net]
            } else {
                error "$source: net $net of $name/$pin is not declared"
            }
        }
        dict set instances $name [dict create cell [dict get $instance cell] pins $pins]
    }
    set tied {}
    dict for {net value} $constants {
        if {![dict exists $rename $net]} {
            error "$source: assigned net $net is not declared"
        }
        dict set tied [dict get $rename $net] $value
    }
    dict set netlist instances $instances
    dict set netlist constants $tied
    dict unset netlist assigns
    return $netlist
}

# Checks the netlist against the library and orders its instances so each
# one follows the drivers of its inputs.
proc yards::paths::bind {library netlist} {
    set drivers {}
    foreach net [dict get $netlist inputs] {
        dict set drivers $net [list port $net]
    }
    dict for {net value} [dict get $netlist constants] {
        if {[dict exists $drivers $net]} {
            error "netlist: net $net is tied and also driven"
        }
        dict set drivers $net [list tie $value]
    }
    dict for {name instance} [dict get $netlist instances] {
        set cell [dict get $instance cell]
        if {![dict exists $library cells $cell]} {
            error "netlist: instance $name is a $cell, which the library does not hold"
        }
        set pins [dict get $instance pins]
        foreach pin [concat [input_pins $library $cell] [output_pins $library $cell]] {
            if {![dict exists $pins $pin]} {
                error "netlist: pin $pin of $name ($cell) is not connected"
            }
        }
        dict for {pin net} $pins {
            if {![dict exists $library cells $cell $pin]} {
                error "netlist: $cell has no pin $pin (instance $name)"
            }
            set direction [dict get $library cells $cell $pin direction]
            if {$direction eq "output"} {
                if {$net in {0 1}} {
                    error "netlist: output $name/$pin is tied to a constant"
                }
                if {[dict exists $drivers $net]} {
                    error "netlist: net $net has two drivers"
                }
                if {[dict get $library cells $cell $pin function] eq ""} {
                    error "liberty: $cell/$pin has no function"
                }
                dict set drivers $net [list pin $name $pin]
            } elseif {$direction ne "input"} {
                error "netlist: $cell/$pin is $direction, which is not supported"
            }
        }
    }
    foreach net [dict get $netlist outputs] {
        if {![dict exists $drivers $net]} {
            error "netlist: output $net has no driver"
        }
    }

    set order {}
    set done {}
    foreach net [dict get $netlist inputs] {
        dict set done $net 1
    }
    dict for {net value} [dict get $netlist constants] {
        dict set done $net 1
    }
    set pending [dict keys [dict get $netlist instances]]
    while {[llength $pending]} {
        set waiting {}
        foreach name $pending {
            set cell [dict get $netlist instances $name cell]
            set ready 1
            foreach pin [input_pins $library $cell] {
                set net [dict get $netlist instances $name pins $pin]
                if {$net ni {0 1} && ![dict exists $done $net]} {
                    if {![dict exists $drivers $net]} {
                        error "netlist: net $net at $name/$pin has no driver"
                    }
                    set ready 0
                }
            }
            if {$ready} {
                lappend order $name
                foreach pin [output_pins $library $cell] {
                    dict set done [dict get $netlist instances $name pins $pin] 1
                }
            } else {
                lappend waiting $name
            }
        }
        if {[llength $waiting] == [llength $pending]} {
            error "netlist: combinational loop through [join $waiting {, }]"
        }
        set pending $waiting
    }

    set trees {}
    dict for {cell pins} [dict get $library cells] {
        dict for {pin record} $pins {
            foreach key {function three_state} {
                if {[dict get $record $key] ne ""} {
                    dict set trees $cell $pin $key [parse_function [dict get $record $key]]
                }
            }
        }
    }
    dict set netlist order $order
    dict set netlist drivers $drivers
    dict set netlist trees $trees
    return $netlist
}

# Values of every net for one assignment of the primary inputs (0, 1 or x).
# An output whose three-state enable is not definitely off reads x.
proc yards::paths::simulate {library netlist inputs} {
    set values {0 0 1 1}
    foreach net [dict get $netlist inputs] {
        if {![dict exists $inputs $net]} {
            error "simulate: input $net has no value"
        }
        dict set values $net [dict get $inputs $net]
    }
    dict for {net value} [dict get $netlist constants] {
        dict set values $net $value
    }
    foreach name [dict get $netlist order] {
        set instance [dict get $netlist instances $name]
        set cell [dict get $instance cell]
        set local {}
        foreach pin [input_pins $library $cell] {
            dict set local $pin [dict get $values [dict get $instance pins $pin]]
        }
        foreach pin [output_pins $library $cell] {
            set trees [dict get $netlist trees $cell $pin]
            set value [evaluate [dict get $trees function] $local]
            if {[dict exists $trees three_state] && [evaluate [dict get $trees three_state] $local] ne "0"} {
                set value x
            }
            dict set values [dict get $instance pins $pin] $value
        }
    }
    return $values
}

# sta path list

proc yards::paths::read_sta_paths {path} {
    if {![file readable $path]} {
        error "sta paths: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse_sta_paths $text $path]
}

proc yards::paths::parse_sta_paths {text {source "sta paths"}} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "yards_paths 1"} {
        error "$source: first line is not 'yards_paths 1'"
    }
    set paths {}
    set closed 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$closed} {
            error "$source: line $number follows the count line"
        }
        if {[catch {llength $line}]} {
            error "$source: line $number is not a list"
        }
        switch -- [lindex $line 0] {
            path {
                if {[llength $line] < 9} {
                    error "$source: line $number has too few fields"
                }
                lassign $line - index launch launchEdge endpoint endEdge delay
                set points [lrange $line 7 end]
                if {$index != [llength $paths] + 1} {
                    error "$source: line $number holds path $index out of order"
                }
                if {![string is double -strict $delay] || $delay <= 0} {
                    error "$source: path $index delay '$delay' is not a positive number"
                }
                foreach edge [list $launchEdge $endEdge] {
                    if {$edge ni {rise fall}} {
                        error "$source: path $index edge '$edge' is not rise or fall"
                    }
                }
                foreach point $points {
                    if {[llength $point] != 3 || [lindex $point 1] ni {rise fall}
                            || ![string is double -strict [lindex $point 2]]} {
                        error "$source: path $index point '$point' is not 'pin edge arrival'"
                    }
                }
                if {[lindex $points 0 0] ne $launch || [lindex $points 0 1] ne $launchEdge
                        || [lindex $points end 0] ne $endpoint || [lindex $points end 1] ne $endEdge} {
                    error "$source: path $index points do not run from $launch to $endpoint"
                }
                lappend paths [dict create index $index launch $launch launch_edge $launchEdge \
                    endpoint $endpoint end_edge $endEdge delay $delay points $points]
            }
            count {
                if {[llength $line] != 2 || [lindex $line 1] != [llength $paths]} {
                    error "$source: count line '$line' does not match [llength $paths] paths"
                }
                set closed 1
            }
            default {
                error "$source: cannot read line $number: '$line'"
            }
        }
    }
    if {!$closed} {
        error "$source: no count line, the list is cut short"
    }
    if {[llength $paths] == 0} {
        error "$source: no path"
    }
    return $paths
}

# Turns a path's pins into hops {instance in-pin out-pin in-edge out-edge}
# and checks that each hop follows the netlist.
proc yards::paths::path_hops {library netlist path} {
    set points [dict get $path points]
    set launch [dict get $path launch]
    set endpoint [dict get $path endpoint]
    set index [dict get $path index]
    if {$launch ni [dict get $netlist inputs]} {
        error "path $index starts at $launch, which is no primary input"
    }
    if {$endpoint ni [dict get $netlist outputs]} {
        error "path $index ends at $endpoint, which is no primary output"
    }
    set inner [lrange $points 1 end-1]
    if {[llength $inner] % 2} {
        error "path $index has an odd count of cell pins"
    }
    set hops {}
    set net $launch
    foreach {in out} $inner {
        lassign $in inPin inEdge
        lassign $out outPin outEdge
        if {![regexp {^(.+)/([^/]+)$} $inPin -> instance pin] || ![regexp {^(.+)/([^/]+)$} $outPin -> other outName]
                || $instance ne $other} {
            error "path $index: $inPin and $outPin are not pins of one instance"
        }
        if {![dict exists $netlist instances $instance]} {
            error "path $index: instance $instance is not in the netlist"
        }
        set cell [dict get $netlist instances $instance cell]
        if {$pin ni [input_pins $library $cell] || $outName ni [output_pins $library $cell]} {
            error "path $index: $inPin to $outPin is no input-to-output arc of $cell"
        }
        if {[dict get $netlist instances $instance pins $pin] ne $net} {
            error "path $index: $inPin is not on net $net"
        }
        set net [dict get $netlist instances $instance pins $outName]
        lappend hops [list $instance $pin $outName $inEdge $outEdge]
    }
    if {$net ne $endpoint} {
        error "path $index: last net $net is not the output $endpoint"
    }
    if {[llength $hops] == 0} {
        error "path $index passes no cell"
    }
    return $hops
}

proc yards::paths::vector_inputs {netlist launch bits} {
    set vector {}
    set bit 0
    foreach net [dict get $netlist inputs] {
        if {$net eq $launch} {
            continue
        }
        dict set vector $net [expr {($bits >> $bit) & 1}]
        incr bit
    }
    return $vector
}

# Finds a vector of the side inputs that sensitises exactly this path: with
# the launch input unknown, every side pin along the path must be known, so
# no hazard can reach it, and each hop must pass the change with the edges
# that the path names. Among such vectors the one that leaves the fewest nets
# unknown is taken, the lowest vector first on ties. Returns an empty list
# when no vector works.
proc yards::paths::sensitise {library netlist path {cacheVar ""}} {
    variable limit_inputs
    if {$cacheVar ne ""} {
        upvar 1 $cacheVar cache
    }
    set hops [path_hops $library $netlist $path]
    set launch [dict get $path launch]
    set sides [expr {[llength [dict get $netlist inputs]] - 1}]
    if {$sides + 1 > $limit_inputs} {
        error "sensitise: [expr {$sides + 1}] inputs, more than the $limit_inputs that the search covers"
    }
    set first [expr {[dict get $path launch_edge] eq "rise" ? 0 : 1}]

    set best {}
    for {set bits 0} {$bits < (1 << $sides)} {incr bits} {
        set key [list $launch $bits]
        if {![info exists cache] || ![dict exists $cache $key]} {
            set vector [vector_inputs $netlist $launch $bits]
            set states {}
            foreach value {x 0 1} {
                dict set states $value [simulate $library $netlist [dict replace $vector $launch $value]]
            }
            dict set cache $key [list $vector $states]
        }
        lassign [dict get $cache $key] vector states
        set unknown [dict get $states x]
        set before [dict get $states $first]
        set after [dict get $states [expr {1 - $first}]]

        set good 1
        foreach hop $hops {
            lassign $hop instance pin outPin inEdge outEdge
            set pins [dict get $netlist instances $instance pins]
            foreach side [input_pins $library [dict get $netlist instances $instance cell]] {
                if {$side ne $pin && [dict get $unknown [dict get $pins $side]] eq "x"} {
                    set good 0
                    break
                }
            }
            if {!$good} {
                break
            }
            foreach {net edge} [list [dict get $pins $pin] $inEdge [dict get $pins $outPin] $outEdge] {
                set expected [expr {$edge eq "rise" ? {0 1} : {1 0}}]
                if {[list [dict get $before $net] [dict get $after $net]] ne $expected} {
                    set good 0
                    break
                }
            }
            if {!$good} {
                break
            }
        }
        if {!$good} {
            continue
        }
        set activity 0
        dict for {net value} $unknown {
            if {$value eq "x"} {
                incr activity
            }
        }
        if {$best eq "" || $activity < [dict get $best activity]} {
            set best [dict create vector $vector activity $activity]
        }
    }
    return $best
}

# ngspice deck

proc yards::paths::read_subckt_ports {path cell} {
    if {![file readable $path]} {
        error "netlist of $cell: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+(\\S+)\\s+(.*)$" $line -> name ports]} {
            if {$name eq $cell} {
                set ports [regsub {\s+\S+=.*$} [string trim $ports] ""]
                return [regexp -all -inline {\S+} $ports]
            }
        }
    }
    error "netlist of $cell: $path has no .subckt $cell"
}

proc yards::paths::node {net} {
    if {$net eq "0"} {
        return vgnd
    }
    if {$net eq "1"} {
        return vpwr
    }
    return n_$net
}

proc yards::paths::seconds {value} {
    return [format %.6e $value]
}

# Builds the deck text. Every path gets its own transient in the control
# loop, with all inputs altered to its vector and its launch input ramped.
proc yards::paths::build_deck {template library netlist runs settings} {
    variable power_nets
    foreach key {models section netlists load vdd temperature ramp_rise ramp_fall step start} {
        if {![dict exists $settings $key]} {
            error "deck: setting $key is missing"
        }
        set $key [dict get $settings $key]
    }

    set includes {}
    set cells [lsort -unique [lmap name [dict get $netlist order] {dict get $netlist instances $name cell}]]
    set ports {}
    foreach cell $cells {
        set path [file join $netlists $cell.spice]
        dict set ports $cell [read_subckt_ports $path $cell]
        lappend includes ".include \"[file normalize $path]\""
    }

    set instances {}
    foreach name [dict get $netlist order] {
        set instance [dict get $netlist instances $name]
        set cell [dict get $instance cell]
        set nodes {}
        foreach port [dict get $ports $cell] {
            if {[dict exists $instance pins $port]} {
                lappend nodes [node [dict get $instance pins $port]]
            } elseif {[dict exists $power_nets $port]} {
                lappend nodes [dict get $power_nets $port]
            } else {
                error "deck: port $port of $cell is neither a library pin nor a supply"
            }
        }
        foreach pin [dict keys [dict get $instance pins]] {
            if {$pin ni [dict get $ports $cell]} {
                error "deck: $cell netlist has no port $pin"
            }
        }
        lappend instances "x$name [join $nodes] $cell"
    }

    set sources {}
    foreach net [dict get $netlist inputs] {
        lappend sources "v_$net [node $net] 0 pwl(0 0 1e-9 0 2e-9 0 3e-9 0)"
    }
    set loads {}
    foreach net [dict get $netlist outputs] {
        lappend loads "c_$net [node $net] 0 [seconds [expr {$load * 1e-12}]]"
    }

    set control {}
    foreach run $runs {
        set index [dict get $run index]
        set launch [dict get $run launch]
        set edge [dict get $run launch_edge]
        set ramp [set ramp_$edge]
        set stop [expr {$start + $ramp + 5e-10 + 3.0 * [dict get $run delay]}]
        foreach net [dict get $netlist inputs] {
            if {$net eq $launch} {
                set low [expr {$edge eq "rise" ? 0.0 : $vdd}]
                set high [expr {$edge eq "rise" ? $vdd : 0.0}]
            } else {
                set low [expr {[dict get $run vector $net] * $vdd}]
                set high $low
            }
            lappend control "alter @v_$net\[pwl\] = \[ 0 $low [seconds $start] $low [seconds [expr {$start + $ramp}]] $high [seconds $stop] $high \]"
        }
        set trigger [expr {[dict get $run trigger_pct] * $vdd / 100.0}]
        set target [expr {[dict get $run target_pct] * $vdd / 100.0}]
        lappend control "tran [seconds $step] [seconds $stop] 0 [seconds $step]"
        lappend control "meas tran yards_$index trig v([node $launch]) val=$trigger $edge=1 targ v([node [dict get $run endpoint]]) val=$target [dict get $run end_edge]=1"
        lappend control "echo \"yards_path $index \$&yards_$index\""
        lappend control "destroy all"
    }

    return [string map [list \
        @MODELS@ "\"$models\"" @SECTION@ $section @TEMPERATURE@ $temperature @VDD@ $vdd \
        @INCLUDES@ [join $includes \n] @INSTANCES@ [join $instances \n] @SOURCES@ [join $sources \n] \
        @LOADS@ [join $loads \n] @CONTROL@ [join $control \n]] $template]
}

# Reads 'yards_path N value' lines. A path whose line is missing or carries
# no number gets an error text in place of its delay.
proc yards::paths::parse_spice_delays {text indices} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*yards_path\s+(\d+)\s*(.*)$} $line -> index value]} {
            continue
        }
        set value [string trim $value]
        if {[dict exists $found $index]} {
            error "ngspice output: path $index reported twice"
        }
        dict set found $index $value
    }
    set delays {}
    foreach index $indices {
        if {![dict exists $found $index]} {
            dict set delays $index [list error "no result line"]
        } elseif {![string is double -strict [dict get $found $index]]} {
            dict set delays $index [list error "measure failed ([dict get $found $index])"]
        } elseif {[dict get $found $index] <= 0} {
            dict set delays $index [list error "measured delay [dict get $found $index] is not positive"]
        } else {
            dict set delays $index [list delay [dict get $found $index]]
        }
        dict unset found $index
    }
    if {[dict size $found]} {
        error "ngspice output: unexpected paths [join [dict keys $found] {, }]"
    }
    return $delays
}

# comparison

# Each row is {name sta spice}, with spice either a delay or {error text}.
# Error is (sta - spice) / spice in percent. A row passes when its magnitude
# is at most the limit.
proc yards::paths::compare {rows limit} {
    set results {}
    set worst ""
    set failures 0
    foreach row $rows {
        lassign $row name sta spice
        if {![string is double -strict $sta] || $sta <= 0} {
            error "compare: STA delay '$sta' of $name is not a positive number"
        }
        if {[llength $spice] == 2 && [lindex $spice 0] eq "error"} {
            lappend results [dict create name $name sta $sta spice "" error "" pass 0 note [lindex $spice 1]]
            incr failures
            continue
        }
        if {![string is double -strict $spice] || $spice <= 0} {
            error "compare: ngspice delay '$spice' of $name is not a positive number"
        }
        set error [expr {100.0 * ($sta - $spice) / $spice}]
        set pass [expr {abs($error) <= $limit}]
        if {!$pass} {
            incr failures
        }
        set result [dict create name $name sta $sta spice $spice error $error pass $pass note ""]
        lappend results $result
        if {$worst eq "" || abs($error) > abs([dict get $worst error])} {
            set worst $result
        }
    }
    if {[llength $results] == 0} {
        error "compare: no path to compare"
    }
    return [dict create results $results worst $worst failures $failures]
}

proc yards::paths::path_name {path} {
    set pins [lmap point [dict get $path points] {
        format "%s%s" [lindex $point 0] [expr {[lindex $point 1] eq "rise" ? "^" : "v"}]
    }]
    return [join $pins " "]
}
