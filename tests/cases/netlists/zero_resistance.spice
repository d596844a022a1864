* a resistor of zero ohms
.subckt pt_core ANT RF1 BS1
X0 ANT xs1_gate RF1 BS1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
Rw0 ANT ANT__a 0
.ends pt_core
