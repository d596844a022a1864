* polethrow bias

.subckt pt_bias IREF FAST FASTP FASTB VBNF VBPF VBNG VBPG VPRE VDD VSS

* reference diode, IREF of 10 uA sets VBNG
* long channel so the 2 uA gentle legs match in moderate inversion
XNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* gentle NMOS bias, filtered from the pin
* 50 kohm and 0.5 pF keep pin noise and kicks off the gentle legs
XRG IREF VBNG VSS sky130_fd_pr__res_high_po W=0.35 L=54
XCG VBNG VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* gentle PMOS root, 4 uA into PG
* L of 2 um matches the gentle make legs, so the mirror ratio holds across corners
XN1 VBPG IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.6
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
XPG VBPG VBPG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* fast PMOS root, 4 uA into a narrow diode
* W/L of 2 puts VBPF near 0.8 V below VDD so the wide driver legs carry about 100 times this current
XN2 VBPF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.6
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
XPF VBPF VBPF VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* fast NMOS root, 4 uA mirrored from PG
XP3 VBNF VBPG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XNF VBNF VBNF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias decoupling, 1 pF MIM on each fast root
* holds the roots while the driver legs switch and kick them through their gate capacitance
XCNF VBNF VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCPF VDD VBPF sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* gentle pre-charge level, one stack shared by the four series drivers
* Only one series driver makes at a time, so one replica serves all four and its mismatch is
* a single offset for every throw. VPRE sits one follower drop above the gate voltage at which
* the 216 um series arm starts to conduct, less the drop on XRPL.

* 1.0 uA from the gentle PMOS root, 0.08 to 0.1 uA/um in the 12 um replica over the corners
XPPR PTOP VBPG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1.2
+ ad=0.348 as=0.348 pd=2.98 ps=2.98

* about 37 kohm, a fixed 40 mV drop that puts the level below the 10% point at every corner
* The replica's offset and the follower's cancel in their temperature slope, not in their sum.
XRPL PTOP VPRE VSS sky130_fd_pr__res_high_po W=0.35 L=40

* level device, the same fingers and current density as each driver's follower
* L of 0.5 um keeps drain-induced barrier lowering from moving the copy with VDD.
XNLV VPRE PTOP PREP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* cascode of the replica, holds the replica's drain near 40 mV as the arm's channel is held
XNRC PREP PREP PRED VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* replica, two of the arm's 6 um fingers at L = 0.15 um for a threshold sigma near 4 mV
XNRP PRED PREP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* 1 pF MIM holds VPRE while a follower's gate is switched onto it
XCPR VPRE VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* range select buffers
* FASTP and FASTB drive the leg switches of four series drivers
XI1N FASTB FAST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P FASTB FAST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N FASTP FASTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2P FASTP FASTB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pt_bias
