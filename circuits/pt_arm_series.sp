* polethrow series arm

.subckt pt_arm_series ANT THROW DRIVE BODY VSS

* switch device, 50 fingers of 6 um in deep n-well
* 300 um sets Ron near 4 ohm at ss_hot for the 1.5 dB loss row
XM1 ANT GATE THROW BODY sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=50
+ ad=43.5 as=45.24 pd=314.5 ps=327.08

* gate resistor, 6.3 kohm
* Rg Cg near 3 ns at the slow corners, and Rg well above 20 / (2 pi f Cg)
XRG DRIVE GATE VSS sky130_fd_pr__res_high_po W=0.35 L=6.5

* body resistor, 52 kohm to ground so the p-well follows the RF swing
XRB BODY VSS VSS sky130_fd_pr__res_high_po W=0.35 L=56

.ends pt_arm_series
