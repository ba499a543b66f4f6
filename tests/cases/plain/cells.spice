* small library written for the plain netlist tests

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=500000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=800000u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR
+ X
Xfirst A VGND VNB VPB VPWR mid sky130_fd_sc_hd__inv_1
Xsecond mid VGND VNB VPB VPWR X sky130_fd_sc_hd__inv_1
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
Xfirst A VGND VNB VPB VPWR mid sky130_fd_sc_hd__inv_1
Xsecond mid VGND VNB VPB VPWR X sky130_fd_sc_hd__inv_9
.ends

.subckt sky130_fd_sc_hd__nand2_1 B A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=800000u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=800000u l=150000u
X2 VGND B mid VNB sky130_fd_pr__nfet_01v8 w=500000u l=150000u
X3 mid A Y VNB sky130_fd_pr__nfet_01v8 w=500000u l=150000u
.ends
