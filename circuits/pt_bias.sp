* polethrow bias

.subckt pt_bias IREF FAST FASTP FASTB VBNF VBPF VBNG VBPG VPRE VDD VSS

* Every matched device is drawn as separate unit fingers, each in its own diffusion, so the
* junction areas below are those of lone fingers (0.29 um of diffusion on each side).

* reference diode, IREF of 10 uA sets VBNG
* five 1 um by 1 um fingers, 2 uA each, the finger that the gentle legs copy
XNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=5
+ ad=1.45 as=1.45 pd=12.9 ps=12.9

* gentle NMOS bias, filtered from the pin
* 50 kohm and 0.5 pF keep pin noise and kicks off the gentle legs
XRG IREF VBNG VSS sky130_fd_pr__res_high_po W=0.35 L=54
XCG VBNG VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* gentle PMOS root, 4 uA into PG
* two reference fingers for 4 uA
XN1 VBPG IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
* eight 1 um by 2 um fingers, the finger of the gentle make legs, 0.5 uA each
XPG VBPG VBPG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8 nf=8
+ ad=2.32 as=2.32 pd=20.64 ps=20.64

* fast PMOS root, 4 uA into a narrow diode
* two reference fingers for 4 uA
XN2 VBPF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
* one 1 um by 0.5 um finger, so each finger of the fast driver legs carries this current
XPF VBPF VBPF VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* fast NMOS root, 4 uA mirrored from PG
* eight fingers of the gentle PMOS root, one to one
XP3 VBNF VBPG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8 nf=8
+ ad=2.32 as=2.32 pd=20.64 ps=20.64
* one 1 um by 0.5 um finger, so each finger of the fast driver legs carries this current
XNF VBNF VBNF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias decoupling, 1 pF MIM on each fast root
* holds the roots while the driver legs switch and kick them through their gate capacitance
XCNF VBNF VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCPF VDD VBPF sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* gentle pre-charge level, one stack shared by the four series drivers
* Only one series driver makes at a time, so one replica serves all four and its mismatch is
* a single offset for every throw. VPRE sits one level-device drop above the replica, so a
* follower at the make current lands 26 to 44 mV below the gate voltage at which the 216 um
* series arm reaches its 10% point.

* two fingers of the gentle PMOS root, about 1 uA, 0.08 to 0.1 uA/um in the 12 um replica
XPPR VPRE VBPG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=2
+ ad=0.58 as=0.58 pd=5.16 ps=5.16

* level device, diode connected, the same fingers as each driver's follower
* L of 0.5 um keeps drain-induced barrier lowering from moving the copy with VDD.
XNLV VPRE VPRE PREP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2
+ ad=3.48 as=3.48 pd=25.16 ps=25.16

* cascode of the replica, holds the replica's drain near 40 mV as the arm's channel is held
XNRC PREP PREP PRED VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2
+ ad=3.48 as=3.48 pd=25.16 ps=25.16

* replica, two of the arm's 6 um fingers at L = 0.15 um for a threshold sigma near 4 mV
XNRP PRED PREP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2
+ ad=3.48 as=3.48 pd=25.16 ps=25.16

* 1 pF MIM holds VPRE while a follower's gate is switched onto it
XCPR VPRE VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* range select buffers
* FASTP and FASTB drive the leg switches of four series drivers
* minimum first stage, a light load on FAST
XI1N FASTB FAST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P FASTB FAST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the first stage for the four drivers' switch gates
XI2N FASTP FASTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2P FASTP FASTB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pt_bias
