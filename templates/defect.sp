* yards defect screen: @CELL@ at @CORNER@ with its open, @PASS@
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
* noopiter sends every operating point through gmin stepping, because direct Newton
* iteration settled a floating stack node of nor4b_1 at -1.87 V
.option nopage klu noopiter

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
