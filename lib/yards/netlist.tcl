namespace eval yards::netlist {}

# reading

proc yards::netlist::read {path {cell ""}} {
    return [parse [yards::read_file $path] $cell $path]
}

# a netlist is a dict of name, ports, elements (in file order) and source;
# an element is a dict of name, kind (device, resistor, capacitor or
# instance), nodes, model, value and params
proc yards::netlist::parse {text {cell ""} {source text}} {
    set lines [logical_lines $text]
    set found 0
    set inside 0
    set netlist {}
    set names {}
    foreach {number line} $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first ne ".subckt"} {
                continue
            }
            set name [lindex $words 1]
            if {$cell ne "" && $name ne $cell} {
                continue
            }
            if {$found} {
                yards::fail "$source holds more than one subcircuit, name the one to read"
            }
            if {[llength $words] < 2} {
                yards::fail "$source line $number: .subckt without a name"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            set netlist [dict create name $name ports $ports elements {} source $source]
            set elements {}
            set found 1
            set inside 1
            continue
        }
        if {$first in {.ends .end}} {
            dict set netlist elements $elements
            set inside 0
            if {$cell ne ""} {
                break
            }
            continue
        }
        set element [parse_element $words $source $number]
        set key [string tolower [dict get $element name]]
        if {[dict exists $names $key]} {
            yards::fail "$source line $number: element [dict get $element name] appears twice"
        }
        dict set names $key 1
        lappend elements $element
    }
    if {$inside} {
        yards::fail "$source: subcircuit [dict get $netlist name] has no .ends"
    }
    if {!$found} {
        if {$cell ne ""} {
            yards::fail "cell $cell not in $source"
        }
        yards::fail "$source holds no subcircuit"
    }
    return $netlist
}

# join continuation lines, drop comments; returns line number, text pairs
proc yards::netlist::logical_lines {text} {
    set result {}
    set current ""
    set start 0
    set number 0
    foreach line [split [string map {\r ""} $text] \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {$current eq ""} {
                yards::fail "line $number: continuation with nothing to continue"
            }
            append current " " [string range $trimmed 1 end]
            continue
        }
        if {$current ne ""} {
            lappend result $start $current
        }
        set current $trimmed
        set start $number
    }
    if {$current ne ""} {
        lappend result $start $current
    }
    return $result
}

proc yards::netlist::parse_element {words source number} {
    set name [lindex $words 0]
    set positional {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            if {$value eq ""} {
                yards::fail "$source line $number: parameter $key of $name has no value"
            }
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            yards::fail "$source line $number: '$word' after the parameters of $name"
        } else {
            lappend positional $word
        }
    }
    set element [dict create name $name kind "" nodes {} model "" value "" params $params]
    switch -- [string toupper [string index $name 0]] {
        M {
            if {[llength $positional] != 5} {
                yards::fail "$source line $number: transistor $name needs four nodes and a model"
            }
            dict set element kind device
            dict set element nodes [lrange $positional 0 3]
            dict set element model [lindex $positional 4]
        }
        X {
            if {[llength $positional] < 2} {
                yards::fail "$source line $number: instance $name has no nodes"
            }
            set model [lindex $positional end]
            dict set element nodes [lrange $positional 0 end-1]
            dict set element model $model
            if {[string match sky130_fd_pr__*fet* $model]} {
                if {[llength $positional] != 5} {
                    yards::fail "$source line $number: transistor $name needs four nodes"
                }
                dict set element kind device
            } else {
                dict set element kind instance
            }
        }
        R - C {
            if {[llength $positional] != 3} {
                yards::fail "$source line $number: $name needs two nodes and a value"
            }
            set value [lindex $positional 2]
            if {[catch {value $value}]} {
                yards::fail "$source line $number: value '$value' of $name is not a number"
            }
            dict set element kind [expr {[string toupper [string index $name 0]] eq "R" ? "resistor" : "capacitor"}]
            dict set element nodes [lrange $positional 0 1]
            dict set element value $value
        }
        default {
            yards::fail "$source line $number: element '$name' is of no kind this reader knows"
        }
    }
    return $element
}

# SPICE number with an optional scale suffix
proc yards::netlist::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set result [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set result [expr {$result * [dict get $scales [string tolower $suffix]]}]
    }
    return $result
}

# element lists

proc yards::netlist::elements {netlist kind} {
    set result {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq $kind} {
            lappend result $element
        }
    }
    return $result
}

# transistors with terminals d g s b, w and l in microns, and the model
proc yards::netlist::devices {netlist} {
    set result {}
    foreach element [elements $netlist device] {
        lassign [dict get $element nodes] drain gate source bulk
        set params [dict get $element params]
        set entry [dict create name [dict get $element name] model [dict get $element model] \
            d $drain g $gate s $source b $bulk params $params]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                yards::fail "[dict get $netlist source]: device [dict get $element name] has no $key"
            }
            dict set entry $key [value [dict get $params $key]]
        }
        lappend result $entry
    }
    return $result
}

proc yards::netlist::resistors {netlist} {
    return [two_terminal $netlist resistor]
}

proc yards::netlist::capacitors {netlist} {
    return [two_terminal $netlist capacitor]
}

proc yards::netlist::two_terminal {netlist kind} {
    set result {}
    foreach element [elements $netlist $kind] {
        lassign [dict get $element nodes] a b
        lappend result [dict create name [dict get $element name] a $a b $b \
            value [value [dict get $element value]]]
    }
    return $result
}

proc yards::netlist::nodes {netlist} {
    set seen [dict create]
    foreach port [dict get $netlist ports] {
        dict set seen $port 1
    }
    foreach element [dict get $netlist elements] {
        foreach node [dict get $element nodes] {
            dict set seen $node 1
        }
    }
    return [dict keys $seen]
}

# subnodes

# magic's resistance extraction splits a net into Y, Y.t0 (device
# terminals) and Y.n0 (branch points)
proc yards::netlist::base {node} {
    if {[regexp {^(.+)\.[tn][0-9]+$} $node -> bare]} {
        return $bare
    }
    return $node
}

# every node of the netlist that belongs to the net; a name from the
# coupling or LVS netlist may end in '#', which resistance extraction drops
proc yards::netlist::members {netlist net} {
    set names [list $net]
    if {[string index $net end] eq "#"} {
        lappend names [string range $net 0 end-1]
    }
    set result {}
    foreach node [nodes $netlist] {
        if {[base $node] in $names} {
            lappend result $node
        }
    }
    return [lsort -dictionary $result]
}

# topology only: every subnode renamed to its bare net
proc yards::netlist::collapse {netlist} {
    set map [dict create]
    foreach node [nodes $netlist] {
        dict set map $node [base $node]
    }
    return [rename_nodes $netlist $map]
}

# nodes are merged only where a parasitic resistor joins them, never by
# name, so a terminal left off the resistor tree stays a node of its own
proc yards::netlist::merge {netlist} {
    variable parent
    array unset parent
    foreach node [nodes $netlist] {
        set parent($node) $node
    }
    foreach resistor [resistors $netlist] {
        union [dict get $resistor a] [dict get $resistor b]
    }

    # a group takes the port name, else its bare name, else its first member
    set groups [dict create]
    foreach node [lsort -dictionary [array names parent]] {
        dict lappend groups [find $node] $node
    }
    set ports [dict get $netlist ports]
    set map [dict create]
    dict for {root members} $groups {
        set chosen ""
        foreach member $members {
            if {$member in $ports} {
                set chosen $member
                break
            }
        }
        if {$chosen eq ""} {
            foreach member $members {
                if {$member eq [base $member]} {
                    set chosen $member
                    break
                }
            }
        }
        if {$chosen eq ""} {
            set chosen [lindex $members 0]
        }
        foreach member $members {
            dict set map $member $chosen
        }
    }
    array unset parent
    return [rename_nodes [strip $netlist] $map]
}

# devices and instances only, parasitics dropped
proc yards::netlist::strip {netlist} {
    set kept {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ni {resistor capacitor}} {
            lappend kept $element
        }
    }
    dict set netlist elements $kept
    return $netlist
}

proc yards::netlist::find {node} {
    variable parent
    set root $node
    while {$parent($root) ne $root} {
        set root $parent($root)
    }
    while {$parent($node) ne $root} {
        set next $parent($node)
        set parent($node) $root
        set node $next
    }
    return $root
}

proc yards::netlist::union {a b} {
    variable parent
    set rootA [find $a]
    set rootB [find $b]
    if {$rootA ne $rootB} {
        set parent($rootB) $rootA
    }
}

proc yards::netlist::rename_nodes {netlist map} {
    set elements {}
    foreach element [dict get $netlist elements] {
        set renamed {}
        foreach node [dict get $element nodes] {
            lappend renamed [expr {[dict exists $map $node] ? [dict get $map $node] : $node}]
        }
        dict set element nodes $renamed
        lappend elements $element
    }
    dict set netlist elements $elements
    set ports {}
    foreach port [dict get $netlist ports] {
        lappend ports [expr {[dict exists $map $port] ? [dict get $map $port] : $port}]
    }
    dict set netlist ports $ports
    return $netlist
}

# opens

# a netlist handed in from outside must have the shape parse gives it
proc yards::netlist::check {netlist what} {
    if {[catch {dict size $netlist}] || ![dict exists $netlist name]
        || ![dict exists $netlist ports] || ![dict exists $netlist elements]} {
        yards::fail "$what: not a netlist (no name, ports and elements)"
    }
    set cell [dict get $netlist name]
    if {![llength [dict get $netlist elements]]} {
        yards::fail "$what: cell $cell has no elements"
    }
    foreach element [dict get $netlist elements] {
        if {[catch {dict size $element}] || ![dict exists $element name]
            || ![dict exists $element kind] || ![dict exists $element nodes]} {
            yards::fail "$what: cell $cell holds a garbled element '$element'"
        }
    }
}

# a series resistor of 1 mOhm on one net, appended after every other
# element so that the Monte Carlo draws of the twin match the intact cell
proc yards::netlist::open_net {netlist net rails} {
    check $netlist "cannot open net $net"
    set cell [dict get $netlist name]
    set where "cell $cell, net $net"
    if {[string trimright $net #] in [lmap rail $rails {string trimright $rail #}]} {
        yards::fail "$where: a supply rail is never opened"
    }
    foreach element [dict get $netlist elements] {
        if {[string equal -nocase [dict get $element name] Ropen]} {
            yards::fail "$where: the cell already holds an element named Ropen"
        }
    }

    if {$net in [dict get $netlist ports]} {
        set receive $net.open
        fresh_node $netlist $receive $where
        set ports [lmap port [dict get $netlist ports] {expr {$port eq $net ? $receive : $port}}]
        dict set netlist ports $ports
        return [opened $netlist port $net $net $receive [list $receive $net]]
    }

    set members [members $netlist $net]
    if {![llength $members]} {
        yards::fail "$where: no such net in the netlist"
    }

    # terminals on the net
    set sources {}
    set gates {}
    foreach element [dict get $netlist elements] {
        set kind [dict get $element kind]
        if {$kind eq "instance"} {
            foreach node [dict get $element nodes] {
                if {$node in $members} {
                    yards::fail "$where: instance [dict get $element name] is on it, and its pins have no known roles"
                }
            }
        }
        if {$kind ne "device"} {
            continue
        }
        lassign [dict get $element nodes] drain gate source
        foreach node [list $drain $source] {
            if {$node in $members && $node ni $sources} {
                lappend sources $node
            }
        }
        if {$gate in $members && $gate ni $gates} {
            lappend gates $gate
        }
    }
    if {![llength $gates]} {
        yards::fail "$where: no gate on it, so no cut separates drive from receive"
    }
    if {![llength $sources]} {
        yards::fail "$where: no drain or source on it, so nothing drives it"
    }

    set tree 0
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "resistor"} {
            lassign [dict get $element nodes] a b
            if {$a in $members && $b in $members} {
                set tree 1
                break
            }
        }
    }
    if {$tree} {
        return [open_tree $netlist $net $where $members $sources $gates]
    }

    # split: drains and sources leave the node, gates and capacitors stay
    if {[llength $members] > 1} {
        yards::fail "$where: its nodes [join $members {, }] are joined by no resistor"
    }
    set node [lindex $members 0]
    set drive $node.open
    fresh_node $netlist $drive $where
    set elements {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "device"} {
            set nodes [dict get $element nodes]
            foreach position {0 2} {
                if {[lindex $nodes $position] eq $node} {
                    lset nodes $position $drive
                }
            }
            dict set element nodes $nodes
        }
        lappend elements $element
    }
    dict set netlist elements $elements
    return [opened $netlist split $net $drive $node [list $drive $node]]
}

proc yards::netlist::open_tree {netlist net where members sources gates} {
    foreach node $sources {
        if {$node in $gates} {
            yards::fail "$where: node $node carries a gate and a drain or source, so no resistor lies between them"
        }
    }

    # branches: parallel resistors between one pair of nodes are one
    set branches [dict create]
    set neighbours [dict create]
    set index 0
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "resistor"} {
            lassign [dict get $element nodes] a b
            if {$a ne $b && $a in $members && $b in $members} {
                set pair [lsort [list $a $b]]
                if {![dict exists $branches $pair]} {
                    dict lappend neighbours $a $b
                    dict lappend neighbours $b $a
                }
                dict lappend branches $pair $index
            }
        }
        incr index
    }

    # bridges with every drain and source on one side, every gate on the other
    set chosen ""
    dict for {pair indices} $branches {
        lassign $pair a b
        set sideA [side $neighbours $a $pair]
        if {$b in $sideA} {
            continue
        }
        set sideB [side $neighbours $b $pair]
        foreach {drive near far} [list $a $sideA $sideB $b $sideB $sideA] {
            if {[subset $sources $near] && [subset $gates $far]} {
                if {$chosen eq "" || [llength $near] < [dict get $chosen size]} {
                    set chosen [dict create drive $drive size [llength $near] indices $indices]
                }
            }
        }
    }
    if {$chosen eq ""} {
        yards::fail "$where: no resistor branch of its tree has every drain and source on one side and every gate on the other"
    }

    # the branch keeps its resistors, with the drive end moved to the new node
    set drive [dict get $chosen drive]
    set receive [string trimright [base $net] #].open
    fresh_node $netlist $receive $where
    set elements [dict get $netlist elements]
    foreach index [dict get $chosen indices] {
        set element [lindex $elements $index]
        dict set element nodes [lmap node [dict get $element nodes] {
            expr {$node eq $drive ? $receive : $node}
        }]
        lset elements $index $element
    }
    dict set netlist elements $elements
    return [opened $netlist tree $net $drive $receive [list $receive $drive]]
}

# the nodes reached from start without crossing the branch between pair
proc yards::netlist::side {neighbours start pair} {
    set reached [list $start]
    set waiting [list $start]
    while {[llength $waiting]} {
        set node [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach next [dict get $neighbours $node] {
            if {[lsort [list $node $next]] eq $pair || $next in $reached} {
                continue
            }
            lappend reached $next
            lappend waiting $next
        }
    }
    return $reached
}

proc yards::netlist::subset {items set} {
    foreach item $items {
        if {$item ni $set} {
            return 0
        }
    }
    return 1
}

proc yards::netlist::fresh_node {netlist node where} {
    if {$node in [nodes $netlist]} {
        yards::fail "$where: node $node is already in the netlist"
    }
}

proc yards::netlist::opened {netlist style net drive receive nodes} {
    set resistor [dict create name Ropen kind resistor nodes $nodes model "" value 1m params {}]
    dict lappend netlist elements $resistor
    return [dict create netlist $netlist style $style resistor Ropen \
        drive $drive receive $receive net $net]
}

# stages

# channel-connected transistors on the collapsed topology, joined through
# drains and sources that are not rails
proc yards::netlist::stages {netlist rails} {
    variable parent
    check $netlist "no stages"
    set devices [elements [collapse $netlist] device]
    if {![llength $devices]} {
        yards::fail "no stages: cell [dict get $netlist name] has no transistors"
    }
    array unset parent
    foreach device $devices {
        set key [list device [dict get $device name]]
        set parent($key) $key
        lassign [dict get $device nodes] drain gate source
        foreach node [list $drain $source] {
            if {$node in $rails} {
                continue
            }
            if {![info exists parent([list net $node])]} {
                set parent([list net $node]) [list net $node]
            }
            union $key [list net $node]
        }
    }

    set groups [dict create]
    foreach device $devices {
        dict lappend groups [find [list device [dict get $device name]]] $device
    }
    array unset parent
    set result {}
    dict for {root members} $groups {
        set names {}
        set channel {}
        set gates {}
        foreach device $members {
            lappend names [dict get $device name]
            lassign [dict get $device nodes] drain gate source
            foreach node [list $drain $source] {
                if {$node ni $rails} {
                    lappend channel $node
                }
            }
            lappend gates $gate
        }
        lappend result [dict create devices $names \
            channel [lsort -dictionary -unique $channel] gates [lsort -dictionary -unique $gates]]
    }
    return $result
}

# nets from which a chain of stages leads from net 'from' to net 'to'
proc yards::netlist::chain_nets {stages from to} {
    set from [stage_net $stages $from]
    set to [stage_net $stages $to]

    # forward from 'from', through the stages each net gates
    set forward [list $from]
    set grown 1
    while {$grown} {
        set grown 0
        foreach stage $stages {
            if {![touches [dict get $stage gates] $forward]} {
                continue
            }
            foreach node [dict get $stage channel] {
                if {$node ni $forward} {
                    lappend forward $node
                    set grown 1
                }
            }
        }
    }

    # backward from 'to', through the gates of the stages that drive it
    set backward [list $to]
    set grown 1
    while {$grown} {
        set grown 0
        foreach stage $stages {
            if {![touches [dict get $stage channel] $backward]} {
                continue
            }
            foreach node [dict get $stage gates] {
                if {$node ni $backward} {
                    lappend backward $node
                    set grown 1
                }
            }
        }
    }

    set result {}
    foreach node $forward {
        if {$node in $backward} {
            lappend result $node
        }
    }
    return [lsort -dictionary $result]
}

proc yards::netlist::on_chain {stages from to net} {
    set net [stage_net $stages $net]
    return [expr {$net in [chain_nets $stages $from $to]}]
}

proc yards::netlist::touches {nodes set} {
    foreach node $nodes {
        if {$node in $set} {
            return 1
        }
    }
    return 0
}

# the stages' own spelling of a net, with or without the trailing '#'
proc yards::netlist::stage_net {stages net} {
    set known {}
    foreach stage $stages {
        if {[catch {dict get $stage channel} channel] || [catch {dict get $stage gates} gates]} {
            yards::fail "net $net: garbled stage '$stage' (no channel or gates)"
        }
        lappend known {*}$channel {*}$gates
    }
    if {![llength $stages]} {
        yards::fail "net $net: no stages to trace"
    }
    foreach name [list $net [string trimright $net #] $net#] {
        if {$name in $known} {
            return $name
        }
    }
    yards::fail "net $net is in no stage"
}

# writing

proc yards::netlist::text {netlist {title ""}} {
    set lines {}
    if {$title ne ""} {
        lappend lines "* $title" ""
    }
    lappend lines ".subckt [dict get $netlist name] [join [dict get $netlist ports] { }]"
    foreach element [dict get $netlist elements] {
        set words [list [dict get $element name] {*}[dict get $element nodes]]
        switch -- [dict get $element kind] {
            device - instance {
                lappend words [dict get $element model]
            }
            default {
                lappend words [dict get $element value]
            }
        }
        dict for {key value} [dict get $element params] {
            lappend words $key=$value
        }
        lappend lines [join $words " "]
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

proc yards::netlist::write {netlist path {title ""}} {
    yards::write_file $path [text $netlist $title]
    return $path
}
