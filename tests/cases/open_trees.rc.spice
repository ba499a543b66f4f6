* hand-written resistor trees for the opens, each on the internal net n between two inverters

* the branch between n.n0 and n.n1 is two resistors in parallel
.subckt parallel A Y VGND VPWR
X0 n.t0 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n.t1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y n.t2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y n.t3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 n.t0 n.n0 12.5
R1 n.n0 n.t1 14
R2 n.n0 n.n1 80
R3 n.n1 n.n0 95
R4 n.n1 n.t2 20
R5 n.t3 n.n1 22
C0 n.n0 VGND 0.05f
C1 n.n1 VGND 0.07f
.ends

* two branches separate the drains from the gates, n.n0 to n.n1 lies nearer the drains
.subckt near_first A Y VGND VPWR
X0 n.t0 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n.t1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y n.t2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y n.t3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 n.t0 n.n0 12.5
R1 n.t1 n.n0 14
R2 n.n0 n.n1 60
R3 n.n1 n.n2 75
R4 n.n2 n.t2 20
R5 n.n2 n.t3 22
.ends

* the same tree with the far branch listed first and the near one written backwards
.subckt near_last A Y VGND VPWR
X0 n.t0 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n.t1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y n.t2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y n.t3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 n.n2 n.t2 20
R1 n.n2 n.t3 22
R2 n.n1 n.n2 75
R3 n.n1 n.n0 60
R4 n.t0 n.n0 12.5
R5 n.t1 n.n0 14
.ends

* drains and gates are joined by two paths through n.n2, so no branch is a bridge between them
.subckt loop A Y VGND VPWR
X0 n.t0 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n.t1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y n.t2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y n.t3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 n.t0 n.n0 12.5
R1 n.n0 n.t1 14
R2 n.n0 n.n1 80
R3 n.n0 n.n2 50
R4 n.n2 n.n1 45
R5 n.n1 n.t2 20
R6 n.t3 n.n1 22
.ends

* a gate hangs on each side of the drains, so no branch separates them
.subckt no_bridge A Y VGND VPWR
X0 n.t0 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n.t1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y n.t2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y n.t3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 n.t2 n.t0 15
R1 n.t0 n.n0 40
R2 n.n0 n.t1 14
R3 n.n0 n.t3 22
.ends

* n.t0 carries a drain and a gate
.subckt shared_node A Y VGND VPWR
X0 n.t0 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n.t1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y n.t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y n.t2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 n.t0 n.n0 12.5
R1 n.t1 n.n0 14
R2 n.n0 n.t2 60
.ends

* n gates two devices and nothing drives it
.subckt undriven A Y VGND VPWR
X0 Y n.t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y n.t1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 n.t0 n.n0 12.5
R1 n.n0 n.t1 14
.ends
