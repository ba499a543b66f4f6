drc off
load @MAG@
select top cell
extract path @WORK@
extract all

# devices only
ext2spice lvs
ext2spice -p @WORK@ -o @LVS@

# coupling capacitance
ext2spice cthresh 0
ext2spice -p @WORK@ -o @C@

# resistance on top of the coupling capacitance
extresist tolerance @TOLERANCE@
extresist all
ext2spice extresist on
ext2spice -p @WORK@ -o @RC@

quit -noprompt
