# Run as: yosys -c flows/map.tcl, with YARDS_MAP_* settings in the
# environment (see flows/paths.tcl).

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
