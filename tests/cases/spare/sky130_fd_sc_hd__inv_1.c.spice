* inv_1 with a spare inverter on A, whose output gates a second spare inverter and never reaches Y

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X2 spare A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X3 spare A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X4 spare2 spare VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X5 spare2 spare VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 A VNB 0.13301f
C1 VGND A 0.04768f
C2 VGND VNB 0.24421f
C3 VGND VPB 0.01319f
C4 VGND VPWR 0.03401f
C5 VGND Y 0.09986f
C6 VPB A 0.04506f
C7 VPB VNB 0.33898f
C8 VPB VPWR 0.06649f
C9 VPB Y 0.01774f
C10 VPWR A 0.04571f
C11 VPWR VNB 0.20582f
C12 Y A 0.0476f
C13 Y VNB 0.0961f
C14 Y VPWR 0.12759f
C15 spare VNB 0.0961f
C16 spare VPWR 0.05f
C17 spare VGND 0.05f
.ends
