* yards pin capacitance from AC admittance at @FREQUENCY@ Hz: @CELL@ at @CORNER@, @STYLE@ netlist
@MODELS@
.include "@NETLIST@"
.temp @TEMP@

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
xdut @CONNECTIONS@ @CELL@
@LOADS@

.control
set noaskquit
@PROBES@
echo "yards-deck-end"
.endc
.end
