* two series arms and a shunt arm extracted without wire resistance
.subckt pt_core ANT RF1 RF2 GS1 GS2 GH1 BS1 BS2 BH1 VDD VSS
X0 ANT xs1_gate RF1 BS1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X1 RF2 xs2_gate ANT BS2 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X2 RF1 xs1_gate ANT BS1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=1.86 ps=12.62 w=6 l=0.15
X3 VSS xh1_gate RF1 BH1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=1.86 ps=12.62 w=6 l=0.15
X4 xh1_gate GH1 VSS sky130_fd_pr__res_high_po_0p35 l=16
X5 ANT xs2_gate RF2 BS2 sky130_fd_pr__nfet_01v8 ad=1.86 pd=12.62 as=0.99 ps=6.33 w=6 l=0.15
X6 RF1 xh1_gate VSS BH1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X7 ANT xs1_gate RF1 BS1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X8 GS1 xs1_gate VSS sky130_fd_pr__res_high_po_0p35 l=6.5
X9 GS2 xs2_gate VSS sky130_fd_pr__res_high_po_0p35 l=6.5
X10 VSS RF1 VSS sky130_fd_pr__res_high_po_0p35 l=33
Cw0 ANT RF1 2.08329e-14
Cw1 ANT RF2 2.08329e-14
Cw2 ANT VSS 5.34355e-15
Cw3 RF1 xh1_gate 3.2e-15
Cw4 BS1 VDD 1.3e-14
Cw5 VDD VSS 2.48e-13
.ends pt_core
