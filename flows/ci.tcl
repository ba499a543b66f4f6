lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require yards

set jobs 0
if {[llength $argv] == 2 && [lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh flows/ci.tcl ?-jobs N?"
    exit 2
}

# fixed CI sample: nominal full grids of four cells, refined, and 50 Monte Carlo samples at the
# corners of every arc and the kit index middle point, at tt_025C_1v80. o311a_1, mux2i_2, fa_1 and
# ebufn_4 are left to make qa: with their side states their grids and samples exceed CI's budget
set cells {inv_1 nand2_1 buf_8 nor4b_1}
yards::load_kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt_025C_1v80
yards::extract -cells $cells -jobs $jobs
yards::characterize -cells $cells -mc 50 -seed 11 -points ci -jobs $jobs

# named apart from the release library, so that one session can read both
yards::write_lvf -corner tt_025C_1v80 -maker "make ci: tclsh flows/ci.tcl" \
    -name yards_ci_[yards::kit::record lib]__[yards::kit::record corner]
