* yards nominal: @CELL@ at @CORNER@, @STYLE@ netlist, @PASS@
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option @OPTIONS@ klu

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
xdut @CONNECTIONS@ @CELL@
@LOADS@

.control
set noaskquit
set numdgt=12
@POINTS@
echo "yards-deck-end"
.endc
.end
