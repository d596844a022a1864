* two fingers of one series arm on a small wire network
.subckt pt_core ANT RF1 GS1 BS1 VSS
X0 ANT__a xs1_gate__g0 RF1__a BS1__b0 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=1.86 ps=12.62 w=6 l=0.15
X1 RF1__b xs1_gate__g1 ANT__b BS1__b1 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3
+ as=0.7 ps=4 w=6 l=0.15
X2 xs1_gate__g0 GS1__p VSS__r sky130_fd_pr__res_high_po_0p35 l=6.5
Rw0 ANT ANT__m 1
Rw1 ANT__m ANT__a 2
Rw2 ANT__m ANT__b 4
Rw3 ANT__a ANT__n 1
Rw4 RF1 RF1__a 3
Rw5 RF1 RF1__b 6
Rw6 xs1_gate__g0 xs1_gate__g1 20
Rw7 GS1 GS1__p 5
Rw8 BS1 BS1__b0 50
Rw9 BS1__b0 BS1__b1 100
Rw10 VSS VSS__r 2
Cw0 ANT__m VSS 1e-15
Cw1 ANT__a RF1__b 2e-15
Cw2 RF1__a ANT__b 3e-15
Cw3 ANT__m ANT 4e-15
Cw4 xs1_gate__g1 ANT__b 5e-16
Cw5 BS1__b1 VSS__r 6e-16
Cw6 ANT__n VSS 7e-16
.ends pt_core
