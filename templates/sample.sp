* yards Monte Carlo sample @SAMPLE@ of seed @SEED@: @CELLS@ at @CORNER@
@MODELS@
@INCLUDES@
.option seed=@OPTION_SEED@
.temp @TEMP@
.option nopage klu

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
