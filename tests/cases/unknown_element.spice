* element of a kind the reader does not know
.subckt tiny A Y
X0 Y A A A sky130_fd_pr__nfet_01v8 w=1 l=0.15
D1 A Y diode
.ends
