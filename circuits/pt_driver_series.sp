* polethrow series arm driver

.subckt pt_driver_series IN OUT FASTP FASTB VBNF VBPF VBNG VBPG VDD VSS

* input inverter, a light load for the sequencer flop
XINN INB IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XINP INB IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* output switches, sized to pass the fast leg current with under 0.1 V drop
XSWP OUT INB TOP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
XSWN OUT INB BOT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16

* fast legs, 100 times the 4 uA roots, gated by the range
* 400 uA is above 2 VDD / Rg of the series arm
XPF PFAST VBPF VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=10
+ ad=14.5 as=17.4 pd=103 ps=123.6
XPFS TOP FASTB PFAST VDD sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
XNF NFAST VBNF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=10
+ ad=14.5 as=17.4 pd=103 ps=123.6
XNFS BOT FASTP NFAST VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* gentle legs, always on
* the make leg carries 0.6 uA, so the gate crosses threshold slowly and the envelope rises over a few hundred ns
* the break leg carries 3 uA, so the old gate is off well inside the 128-cycle dwell
* W L of 2.4 um2 and 1.2 um2 keep their mismatch near 5 percent in moderate inversion
XPG TOP VBPG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1.2
+ ad=0.348 as=0.348 pd=2.98 ps=2.98
XNG BOT VBNG VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.2
+ ad=0.348 as=0.348 pd=2.98 ps=2.98

* hold capacitor, 0.2 pF MIM
* 2 pi f Rg C near 19 so a starved leg still holds the gate against RF through Rg
XCH OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.ends pt_driver_series
