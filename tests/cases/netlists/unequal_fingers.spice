* an arm of three fingers and an arm of two sharing ANT
.subckt pt_core ANT RF1 RF2 GS1 GS2 BS1 BS2 VSS
X0 ANT__a xs1_gate RF1__a BS1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=1.86 ps=12.62 w=6 l=0.15
X1 RF2__a xs2_gate ANT__c BS2 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X2 RF1__b xs1_gate ANT__b BS1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X3 ANT__d xs2_gate RF2__b BS2 sky130_fd_pr__nfet_01v8 ad=1.86 pd=12.62 as=0.99 ps=6.33 w=6 l=0.15
X4 ANT__b xs1_gate RF1__c BS1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X5 xs1_gate GS1 VSS sky130_fd_pr__res_high_po_0p35 l=6.5
X6 xs2_gate GS2 VSS sky130_fd_pr__res_high_po_0p35 l=6.5
Rw0 ANT ANT__a 2
Rw1 ANT ANT__b 2
Rw2 ANT ANT__c 1
Rw3 ANT__c ANT__d 1
Rw4 ANT__a ANT__c 8
Rw5 RF1 RF1__a 1
Rw6 RF1__a RF1__b 1
Rw7 RF1__b RF1__c 1
Rw8 RF2 RF2__a 3
Rw9 RF2 RF2__b 3
Cw0 ANT__a VSS 1e-15
Cw1 ANT__d RF2__a 2e-15
Cw2 RF1__c VSS 3e-15
Cw3 ANT__c RF1__b 4e-15
.ends pt_core
