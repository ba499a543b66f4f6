# Run as: tclsh flows/map.tcl -lib LIB [-out DIR] [-design FILE] [-top NAME],
# which runs yosys -c on this same file with YARDS_MAP_* settings in the
# environment.

if {[info commands yosys] eq ""} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root lib]
    package require yards
    set options [dict create -lib "" -out [yards::build_dir map] \
        -design [file join $root tests cases paths_design.v] -top paths_design]
    if {[llength $argv] % 2} {
        puts stderr "map: options come in pairs: $argv"
        exit 2
    }
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            puts stderr "map: unknown option $name"
            exit 2
        }
        dict set options $name $value
    }
    if {[dict get $options -lib] eq ""} {
        puts stderr "map: -lib is required"
        exit 2
    }
    if {[auto_execok yosys] eq ""} {
        puts stderr "map: FAIL: yosys is not on PATH"
        exit 1
    }
    foreach name {-lib -design} {
        if {![file readable [dict get $options $name]]} {
            puts stderr "map: FAIL: cannot read [dict get $options $name]"
            exit 1
        }
    }
    if {[catch {yards::merge::check [dict get $options -lib]} message]} {
        puts stderr "map: FAIL: [regsub {^yards: } $message {}]"
        exit 1
    }
    set out [file normalize [dict get $options -out]]
    file mkdir $out
    set log [file join $out map.log]
    set env(YARDS_MAP_LIB) [file normalize [dict get $options -lib]]
    set env(YARDS_MAP_RTL) [file normalize [dict get $options -design]]
    set env(YARDS_MAP_TOP) [dict get $options -top]
    set env(YARDS_MAP_NETLIST) [file join $out [dict get $options -top].v]
    set status [catch {exec yosys -q -c [file normalize [info script]] >& $log}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status || ![regexp {yards_map equivalence proved} $text]} {
        set reason [yards::paths::map_failure $text $env(YARDS_MAP_LIB)]
        puts stderr "map: FAIL: [expr {$reason eq "" ? "mapping or its checks failed" : $reason}], see $log"
        exit 1
    }
    regexp {yards_map cells: ([^\n]*)} $text -> cells
    puts "map: $env(YARDS_MAP_NETLIST) holds only library cells, uses every one ($cells), and is equivalent to [dict get $options -design]"
    exit 0
}

yosys -import

foreach name {LIB RTL TOP NETLIST} {
    if {![info exists ::env(YARDS_MAP_$name)]} {
        error "YARDS_MAP_$name is not set"
    }
}
set library $::env(YARDS_MAP_LIB)
set rtl $::env(YARDS_MAP_RTL)
set top $::env(YARDS_MAP_TOP)
set netlist $::env(YARDS_MAP_NETLIST)

# cell list from the library
set channel [open $library]
set text [read $channel]
close $channel
set cells [lsort -unique [regexp -all -inline -- {\mcell\s*\(\s*"?[A-Za-z0-9_]+"?\s*\)} $text]]
set cells [lsort -unique [lmap cell $cells {regsub -all {^cell\s*\(\s*"?|"?\s*\)$} $cell ""}]]
if {[llength $cells] == 0} {
    error "no cell in $library"
}
puts "yards_map cells: [join $cells { }]"

# Each cell of the library defines HAVE_<cell>, so the design can instantiate
# cells that ABC would not pick.
set defines [lmap cell $cells {string cat -D HAVE_ $cell}]

# mapping
read_liberty -lib $library
read_verilog {*}$defines $rtl
hierarchy -check -top $top
synth -flatten -top $top
abc -liberty $library
opt_clean
hierarchy -check -top $top
write_verilog -noattr -noexpr $netlist

# only library cells, and every one of them
select -assert-none $top/t:\$*
set other "$top/t:*"
foreach cell $cells {
    append other " $top/t:$cell %d"
}
select -assert-none {*}$other
foreach cell $cells {
    select -assert-min 1 $top/t:$cell
}
tee -o [file rootname $netlist].cells.txt stat -liberty $library

# equivalence of the mapped netlist with the RTL, cells read with functions
design -reset
read_liberty $library
read_verilog {*}$defines $rtl
yosys rename $top gold
read_verilog $netlist
yosys rename $top gate
hierarchy -check
flatten
tribuf -formal
opt_clean
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -show-inputs miter
puts "yards_map equivalence proved"
