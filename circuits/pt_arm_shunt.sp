* polethrow shunt arm

.subckt pt_arm_shunt THROW DRIVE BODY VSS

* shunt device, 20 fingers of 6 um in deep n-well
* 120 um gives 15 to 20 ohm for isolation while adding little throw capacitance
XM1 THROW GATE VSS BODY sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=20
+ ad=17.4 as=19.14 pd=125.8 ps=138.38

* gate resistor, 15 kohm, Rg Cg near 2.5 ns
XRG DRIVE GATE VSS sky130_fd_pr__res_high_po W=0.35 L=16

* body resistor, 52 kohm
XRB BODY VSS VSS sky130_fd_pr__res_high_po W=0.35 L=56

.ends pt_arm_shunt
