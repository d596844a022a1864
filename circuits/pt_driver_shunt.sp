* polethrow shunt arm driver

.subckt pt_driver_shunt IN OUT VBNF VBPF VDD VSS

* input inverter, minimum devices, a light load for the sequencer flop
XINN INB IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XINP INB IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* output switches, wide enough that OUT gets within 10% of either rail before the arm's gate
* has moved far
XSWP OUT INB TOP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XSWN OUT INB BOT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3
+ ad=0.435 as=0.87 pd=3.58 ps=6.58

* fast legs only, since a shunt never shapes the gentle envelope
* 50 fingers of the fast roots' 1 um by 0.5 um finger, five rows of ten, 50 times their 4 uA
* That keeps IN to OUT under 0.5 ns into the arm's 15 kohm gate resistor at every corner.
* drains on 25 stripes, sources on 30 (each row starts and ends on a source stripe)
XPF TOP VBPF VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=50 nf=50
+ ad=7.25 as=8.7 pd=64.5 ps=77.4
XNF BOT VBNF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=50
+ ad=7.25 as=8.7 pd=64.5 ps=77.4

.ends pt_driver_shunt
