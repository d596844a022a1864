* two fingers of one shunt arm, each through a 30 ohm contact onto a metal ladder to VSS
.subckt pt_core RF1 GH1 BH1 VSS
X0 RF1 xh1_gate VSS__t0 BH1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X1 VSS__t1 xh1_gate RF1 BH1 sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X2 GH1 xh1_gate VSS sky130_fd_pr__res_high_po_0p35 l=16
Rw0 VSS__t0 VSS__s0 30
Rw1 VSS__t1 VSS__s1 30
Rw2 VSS VSS__s0 1
Rw3 VSS__s0 VSS__s1 1
Cw0 RF1 VSS__s1 1e-15
.ends pt_core
