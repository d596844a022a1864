* three fingers of one shunt arm along a ladder to VSS
.subckt pt_core RF1 GH1 BH1 VSS
X0 RF1 xh1_gate VSS__a BH1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X1 VSS__b xh1_gate RF1 BH1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X2 RF1 xh1_gate VSS__c BH1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X3 GH1 xh1_gate VSS sky130_fd_pr__res_high_po_0p35 l=16
Rw0 VSS VSS__a 1
Rw1 VSS__a VSS__b 1
Rw2 VSS__b VSS__c 1
Rw3 VSS__c VSS__d 10
Cw0 RF1 VSS__d 1e-15
.ends pt_core
