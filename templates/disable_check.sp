* yards disable check: @CELL@ @ARC@, @TABLE@ with @WHEN@ at @CORNER@, slew @SLEW@ ns, load @LOAD@ pF
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option nopage

vsupply vpwr 0 @VDD@
vground vgnd 0 0
@INPUTS@
xcell @CONNECTIONS@ @CELL@
cload @OUTPUT@ 0 @LOAD_CAPACITANCE@
rpull @OUTPUT@ pull_rail @PULL_RESISTANCE@
vpull pull_rail 0 @PULL_LEVEL@

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @STEP@ @STOP@ 0 @STEP@
wrdata @WAVEFORM@ v(@OUTPUT@) v(@ENABLE@)
echo "yards-deck-end"
.endc
.end
