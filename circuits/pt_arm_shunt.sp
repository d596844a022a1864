* polethrow shunt arm

.subckt pt_arm_shunt THROW DRIVE BODY VSS

* shunt device, 14 fingers of 6 um in deep n-well
* 84 um (about 25 ohm) keeps isolation above 30 dB at ss_hot with little throw capacitance
XM1 THROW GATE VSS BODY sky130_fd_pr__nfet_01v8 L=0.15 W=84 nf=14
+ ad=12.18 as=13.92 pd=88.06 ps=100.64

* gate resistor, 15 kohm, Rg Cg near 1.8 ns
XRG DRIVE GATE VSS sky130_fd_pr__res_high_po W=0.35 L=16

* body resistor, 52 kohm
XRB BODY VSS VSS sky130_fd_pr__res_high_po W=0.35 L=56

.ends pt_arm_shunt
