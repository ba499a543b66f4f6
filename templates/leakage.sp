* yards leakage per input state: @CELL@ at @CORNER@, @STYLE@ netlist
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
* gmin and abstol are lowered because the default gmin of 1e-12 S passes 1.8 pA at 1.8 V,
* about 16 times what inv_1 leaks with A low
.option gmin=1e-18 abstol=1e-18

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
