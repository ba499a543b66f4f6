* yards single device @NAME@ (@MODEL@) at @CORNER@
@MODELS@
.temp @TEMP@
* the same lowered gmin and abstol as the cell's leakage deck
.option gmin=1e-18 abstol=1e-18

vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
@DEVICE@

.control
set noaskquit
@PROBES@
echo "yards-deck-end"
.endc
.end
