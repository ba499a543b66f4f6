* yards energy check: @CELL@ at @CORNER@, load charge through a 0 V source
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option nopage

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
vin n_in 0 pwl(@INPUT@)
@SIDES@
xdut @CONNECTIONS@ @CELL@
vsense n_out n_load 0
cload n_load 0 @LOAD@

.control
set noaskquit
tran @STEP@ @STOP@ 0 @STEP@
meas tran supply_rise integ i(vpwr) from=@RISE_FROM@ to=@RISE_TO@
meas tran quiet_rise integ i(vpwr) from=@RISE_TO@ to=@RISE_QUIET@
meas tran load_rise integ i(vsense) from=@RISE_FROM@ to=@RISE_TO@
meas tran high find v(n_out) at=@RISE_TO@
meas tran supply_fall integ i(vpwr) from=@FALL_FROM@ to=@FALL_TO@
meas tran quiet_fall integ i(vpwr) from=@FALL_TO@ to=@FALL_QUIET@
meas tran low find v(n_out) at=@FALL_TO@
echo "yards energy supply_rise $&supply_rise"
echo "yards energy quiet_rise $&quiet_rise"
echo "yards energy load_rise $&load_rise"
echo "yards energy high $&high"
echo "yards energy supply_fall $&supply_fall"
echo "yards energy quiet_fall $&quiet_fall"
echo "yards energy low $&low"
echo "yards-deck-end"
.endc
.end
