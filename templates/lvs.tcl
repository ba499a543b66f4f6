# the CDL is circuit 1, so a net name given to matching is looked up there first
lvs {@CDL@ @CELL@} {@LAYOUT@ @CELL@} @SETUP@ @REPORT@ -json

set channel [open @NAMES@ w]
foreach net {@NETS@} {
    if {[catch {matching node $net} layout]} {
        puts $channel [list $net ?]
    } else {
        puts $channel [list $net $layout]
    }
}
close $channel
