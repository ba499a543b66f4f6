* yards Monte Carlo samples @SAMPLES@ of seed @SEED@: @CELLS@ at @CORNER@
@MODELS@
@INCLUDES@
.temp @TEMP@
* noopiter sends every operating point through gmin stepping, because direct Newton
* iteration settled a floating stack node of nor4b_1 at -1.87 V
.option nopage klu noopiter

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@INSTANCES@

.control
set noaskquit
set numdgt=12
@POINTS@
echo "yards-deck-end"
.endc
.end
