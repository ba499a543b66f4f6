* hand-written inverter with resistance-extraction subnodes; VPWR.t0 has no resistor to VPWR
.subckt tiny A Y VGND VPWR
X0 Y.t0 A.t0 VGND.t0 VGND sky130_fd_pr__nfet_01v8 ad=0.169 w=0.65
+ l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 a_5_5.t0 A.t0 VGND.t0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 Y Y.n0 10.5
R1 Y.n0 Y.t0 20
R2 Y.n0 Y.t1 30
R3 A A.t0 5
R4 A A.t1 5
R5 VGND VGND.t0 1k
R6 a_5_5.t0 a_5_5.t1 7
C0 Y VGND 1.5f
C1 Y.n0 VGND 0.2f
C2 a_5_5.t1 VGND 0.1f
.ends
