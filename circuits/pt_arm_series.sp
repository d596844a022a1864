* polethrow series arm

.subckt pt_arm_series ANT THROW DRIVE BODY VSS

* switch device, 36 fingers of 6 um in deep n-well
* 216 um keeps the loss near 0.8 dB at ss_hot, and its smaller off capacitance keeps S11 at ANT under -12 dB
XM1 ANT GATE THROW BODY sky130_fd_pr__nfet_01v8 L=0.15 W=216 nf=36
+ ad=31.32 as=33.06 pd=226.44 ps=239.02

* gate resistor, 6.3 kohm
* Rg Cg near 2 ns at the slow corners, and Rg well above 20 / (2 pi f Cg)
XRG DRIVE GATE VSS sky130_fd_pr__res_high_po W=0.35 L=6.5

* body resistor, 52 kohm to ground so the p-well follows the RF swing
XRB BODY VSS VSS sky130_fd_pr__res_high_po W=0.35 L=56

.ends pt_arm_series
