* yards pin capacitance: sky130_fd_sc_hd__inv_1 at tt_025C_1v80, c netlist
@MODELS@
.include "@NETLIST@"
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vn_a n_a 0 pwl(0 0 1e-10 0 2e-10 0 1e-09 0 1.1e-09 0 2e-09 0)
xdut n_a vgnd vgnd vpwr vpwr n_y sky130_fd_sc_hd__inv_1
cn_y n_y 0 5e-16

.control
set noaskquit
* A at slew 0.0531329 ns
alter @vn_a[pwl] = [ 0 0 1e-10 0 1.88555e-10 1.8 1.27711e-09 1.8 1.36566e-09 0 2.45422e-09 0 ]
tran 4.42774e-12 2.45422e-09 0 4.42774e-12
meas tran rise_charge integ i(vn_a) from=1e-10 to=1.88555e-10
meas tran fall_charge integ i(vn_a) from=1.27711e-09 to=1.36566e-09
echo "yards A rise_charge $&rise_charge"
echo "yards A fall_charge $&fall_charge"
destroy all
echo "yards-deck-end"
.endc
.end
