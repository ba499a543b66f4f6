package require tcltest
namespace import ::tcltest::*
set auto_path [linsert $auto_path 0 [file normalize [file join [file dirname [info script]] .. lib]]]
package require yards

set cases [file normalize [file join [file dirname [info script]] cases]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] yards-open-[pid]]
file mkdir $scratch
set rails {VPWR VGND VPB VNB}

# mux2i_2 from build/extract, extracted into scratch when that is missing
set extracted [yards::build_dir extract]
if {![file exists [file join $extracted sky130_fd_sc_hd__mux2i_2.rc.spice]]
    || ![file exists [file join $extracted sky130_fd_sc_hd__mux2i_2.c.spice]]} {
    set ::yards::state(build) [file join $scratch build]
    set extracted [file join $scratch extract]
    yards::load_kit
    yards::extract -cells mux2i_2 -support {} -out $extracted
}
set mux_c [yards::netlist::read [file join $extracted sky130_fd_sc_hd__mux2i_2.c.spice]]
set mux_rc [yards::netlist::read [file join $extracted sky130_fd_sc_hd__mux2i_2.rc.spice]]
set trees [file join $cases open_trees.rc.spice]
set spare [yards::netlist::read [file join $cases spare sky130_fd_sc_hd__inv_1.c.spice]]

proc tree {cell} {
    yards::netlist::read $::trees $cell
}

proc names {elements} {
    lmap element $elements {dict get $element name}
}

# the elements an open changed, as name and new nodes
proc changed {before after} {
    set result {}
    foreach old [dict get $before elements] new [lrange [dict get $after elements] 0 end-1] {
        if {$old ne $new} {
            lappend result [dict get $new name] [dict get $new nodes]
        }
    }
    return $result
}

proc summary {opened} {
    list [dict get $opened style] [dict get $opened drive] [dict get $opened receive] \
        [lindex [dict get $opened netlist elements] end]
}

proc refusal {netlist net} {
    catch {yards::netlist::open_net $netlist $net $::rails} message
    return $message
}

# port

test open-port-1 {Y of mux2i_2 style c: the port moves outside Ropen, every element stays in order} -body {
    set opened [yards::netlist::open_net $mux_c Y $rails]
    set netlist [dict get $opened netlist]
    list [dict get $netlist ports] [summary $opened] \
        [expr {[lrange [dict get $netlist elements] 0 end-1] eq [dict get $mux_c elements]}] \
        [expr {[names [yards::netlist::elements $netlist device]] eq [names [yards::netlist::elements $mux_c device]]}]
} -result {{A0 A1 S VGND VNB VPB VPWR Y.open} {port Y Y.open {name Ropen kind resistor nodes {Y.open Y} model {} value 1m params {}}} 1 1}

test open-port-2 {Y of mux2i_2 style rc: every subnode of Y stays behind Ropen} -body {
    set opened [yards::netlist::open_net $mux_rc Y $rails]
    set netlist [dict get $opened netlist]
    list [dict get $netlist ports] [summary $opened] \
        [expr {[lrange [dict get $netlist elements] 0 end-1] eq [dict get $mux_rc elements]}] \
        [expr {[names [yards::netlist::elements $netlist device]] eq [names [yards::netlist::elements $mux_rc device]]}]
} -result {{A0 A1 S VGND VNB VPB VPWR Y.open} {port Y Y.open {name Ropen kind resistor nodes {Y.open Y} model {} value 1m params {}}} 1 1}

test open-port-3 {an opened netlist is written and read back with Ropen last at 1 mOhm} -body {
    set opened [yards::netlist::open_net $mux_c Y $rails]
    set path [yards::netlist::write [dict get $opened netlist] [file join $scratch mux2i_2_open.spice] "Y opened"]
    set resistor [lindex [yards::netlist::resistors [yards::netlist::read $path]] end]
    list [dict get $resistor name] [dict get $resistor a] [dict get $resistor b] [dict get $resistor value]
} -result {Ropen Y.open Y 0.001}

# split

test open-split-1 {Sb of mux2i_2 style c: the two inverter drains move, four gates stay} -body {
    set opened [yards::netlist::open_net $mux_c a_27_47# $rails]
    set netlist [dict get $opened netlist]
    set gated {}
    foreach element [yards::netlist::elements $netlist device] {
        if {[lindex [dict get $element nodes] 1] eq "a_27_47#"} {
            lappend gated [dict get $element name]
        }
    }
    list [summary $opened] [changed $mux_c $netlist] $gated [dict get $netlist ports]
} -result {{split a_27_47#.open a_27_47# {name Ropen kind resistor nodes {a_27_47#.open a_27_47#} model {} value 1m params {}}} {X16 {VPWR S a_27_47#.open VPB} X17 {VGND S a_27_47#.open VNB}} {X2 X3 X9 X14} {A0 A1 S VGND VNB VPB VPWR Y}}

# tree

test open-tree-1 {Sb of mux2i_2 style rc: the branch from the drains' branch point to the gates is cut} -body {
    set opened [yards::netlist::open_net $mux_rc a_27_47# $rails]
    list [summary $opened] [changed $mux_rc [dict get $opened netlist]]
} -result {{tree a_27_47.n3 a_27_47.open {name Ropen kind resistor nodes {a_27_47.open a_27_47.n3} model {} value 1m params {}}} {R117 {a_27_47.open a_27_47.n2}}}

test open-tree-2 {two resistors in parallel form the branch, both move} -body {
    set opened [yards::netlist::open_net [tree parallel] n $rails]
    list [summary $opened] [changed [tree parallel] [dict get $opened netlist]]
} -result {{tree n.n0 n.open {name Ropen kind resistor nodes {n.open n.n0} model {} value 1m params {}}} {R2 {n.open n.n1} R3 {n.n1 n.open}}}

test open-tree-3 {of two separating branches the one nearer the drains is cut, in either netlist order} -body {
    set result {}
    foreach cell {near_first near_last} {
        set opened [yards::netlist::open_net [tree $cell] n $rails]
        lappend result [dict get $opened drive] [changed [tree $cell] [dict get $opened netlist]]
    }
    set result
} -result {n.n0 {R2 {n.open n.n1}} n.n0 {R3 {n.n1 n.open}}}

# refusals

test open-refuse-1 {the stack nodes of mux2i_2 are refused by name, in both styles} -body {
    set result {}
    foreach net {a_193_297# a_361_297# a_361_47# a_193_47#} {
        lappend result [refusal $mux_c $net] [regexp {no gate} [refusal $mux_rc $net]]
    }
    join $result \n
} -result {yards: cell sky130_fd_sc_hd__mux2i_2, net a_193_297#: no gate on it, so no cut separates drive from receive
1
yards: cell sky130_fd_sc_hd__mux2i_2, net a_361_297#: no gate on it, so no cut separates drive from receive
1
yards: cell sky130_fd_sc_hd__mux2i_2, net a_361_47#: no gate on it, so no cut separates drive from receive
1
yards: cell sky130_fd_sc_hd__mux2i_2, net a_193_47#: no gate on it, so no cut separates drive from receive
1}

test open-refuse-2 {a rail and an unknown net are refused} -body {
    list [refusal $mux_c VPWR] [refusal $mux_rc VNB] [refusal $mux_c Sb] [refusal $mux_rc Y.t0]
} -result {{yards: cell sky130_fd_sc_hd__mux2i_2, net VPWR: a supply rail is never opened} {yards: cell sky130_fd_sc_hd__mux2i_2, net VNB: a supply rail is never opened} {yards: cell sky130_fd_sc_hd__mux2i_2, net Sb: no such net in the netlist} {yards: cell sky130_fd_sc_hd__mux2i_2, net Y.t0: no such net in the netlist}}

test open-refuse-3 {a tree with no separating bridge, and one whose branches form a loop} -body {
    list [refusal [tree no_bridge] n] [refusal [tree loop] n]
} -result {{yards: cell no_bridge, net n: no resistor branch of its tree has every drain and source on one side and every gate on the other} {yards: cell loop, net n: no resistor branch of its tree has every drain and source on one side and every gate on the other}}

test open-refuse-4 {a node with a gate and a drain, and a net that nothing drives} -body {
    list [refusal [tree shared_node] n] [refusal [tree undriven] n]
} -result {{yards: cell shared_node, net n: node n.t0 carries a gate and a drain or source, so no resistor lies between them} {yards: cell undriven, net n: no drain or source on it, so nothing drives it}}

test open-refuse-5 {an opened netlist is not opened again} -body {
    refusal [dict get [yards::netlist::open_net $mux_c Y $rails] netlist] a_27_47#
} -result {yards: cell sky130_fd_sc_hd__mux2i_2, net a_27_47#: the cell already holds an element named Ropen}

test open-refuse-6 {an empty netlist, a garbled one and garbled text fail} -body {
    set empty [yards::netlist::parse ".subckt hollow A Y\n.ends\n"]
    set broken [dict replace $empty elements [list {name X0 kind}]]
    list [refusal {} Y] [refusal "three word list" Y] [refusal $empty Y] [refusal $broken Y] \
        [catch {yards::netlist::parse "X0 Y A VGND VGND nfet w=1 l=0.15\n.ends\n"} message] $message
} -result {{yards: cannot open net Y: not a netlist (no name, ports and elements)} {yards: cannot open net Y: not a netlist (no name, ports and elements)} {yards: cannot open net Y: cell hollow has no elements} {yards: cannot open net Y: cell hollow holds a garbled element 'name X0 kind'} 1 {yards: text holds no subcircuit}}

# stages

test open-stages-1 {mux2i_2 style c: the Y stage, then the inverter of S} -body {
    join [yards::netlist::stages $mux_c $rails] \n
} -result {devices {X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15} channel {a_193_47# a_193_297# a_361_47# a_361_297# Y} gates {A0 A1 a_27_47# S}
devices {X16 X17} channel a_27_47# gates S}

test open-stages-2 {mux2i_2 style rc collapses to the same stages under bare names} -body {
    lmap stage [yards::netlist::stages $mux_rc $rails] {dict get $stage channel}
} -result {{a_193_47 a_193_297 a_361_47 a_361_297 Y} a_27_47}

test open-stages-3 {a netlist with no transistors and a garbled one fail} -body {
    set passive [yards::netlist::parse ".subckt wire A Y\nR0 A Y 10\n.ends\n"]
    list [catch {yards::netlist::stages $passive $rails} message] $message \
        [catch {yards::netlist::stages {} $rails} message] $message
} -result {1 {yards: no stages: cell wire has no transistors} 1 {yards: no stages: not a netlist (no name, ports and elements)}}

# chains

test open-chain-1 {Sb lies on S to Y only, Y on every arc of mux2i_2} -body {
    set stages [yards::netlist::stages $mux_c $rails]
    list [lmap from {S A0 A1} {yards::netlist::on_chain $stages $from Y a_27_47#}] \
        [lmap from {S A0 A1} {yards::netlist::on_chain $stages $from Y Y}] \
        [yards::netlist::chain_nets $stages S Y] [yards::netlist::chain_nets $stages A0 Y] \
        [yards::netlist::on_chain $stages S Y a_193_297#]
} -result {{1 0 0} {1 1 1} {a_27_47# S Y} {A0 Y} 0}

test open-chain-2 {a name with or without the trailing # finds the net of either style} -body {
    set c [yards::netlist::stages $mux_c $rails]
    set rc [yards::netlist::stages $mux_rc $rails]
    list [yards::netlist::on_chain $c S Y a_27_47] [yards::netlist::on_chain $rc S Y a_27_47#] \
        [yards::netlist::chain_nets $rc S Y]
} -result {1 1 {a_27_47 S Y}}

test open-chain-3 {the spare inverter of inv_1 lies on no chain from A to Y} -body {
    set stages [yards::netlist::stages $spare $rails]
    list [yards::netlist::on_chain $stages A Y spare] [yards::netlist::on_chain $stages A Y Y] \
        [yards::netlist::on_chain $stages A spare spare] [yards::netlist::on_chain $stages Y A A]
} -result {0 1 1 0}

test open-chain-4 {a short and a long chain from A to Y both count, in either stage order} -body {
    set stages [list \
        {devices {X0 X1} channel Y gates {A q}} \
        {devices {X2 X3} channel p gates A} \
        {devices {X4 X5} channel q gates p} \
        {devices {X6 X7} channel r gates p}]
    list [yards::netlist::chain_nets $stages A Y] [yards::netlist::chain_nets [lreverse $stages] A Y] \
        [yards::netlist::on_chain $stages A Y r] [yards::netlist::on_chain [lreverse $stages] A Y r]
} -result {{A p q Y} {A p q Y} 0 0}

test open-chain-5 {an unknown net and garbled stages fail} -body {
    set stages [yards::netlist::stages $spare $rails]
    list [catch {yards::netlist::on_chain $stages A Y Sb} message] $message \
        [catch {yards::netlist::on_chain {{devices X0}} A Y Y} message] $message \
        [catch {yards::netlist::chain_nets {} A Y} message] $message
} -result {1 {yards: net Sb is in no stage} 1 {yards: net Y: garbled stage 'devices X0' (no channel or gates)} 1 {yards: net A: no stages to trace}}

file delete -force $scratch
cleanupTests
