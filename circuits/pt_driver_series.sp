* polethrow series arm driver

.subckt pt_driver_series IN OUT FASTP FASTB VBNF VBPF VBNG VBPG VPRE VDD VSS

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

* fast legs, 100 unit fingers against the one-finger fast roots, gated by the range
* 400 uA, 1.4 times VDD / Rg of the series arm, with the hold capacitor supplying the first charge
* XPFS is at L = 0.25 um because at L = 0.15 um it leaks 1 uA into a gentle make at ff_hot,
* more than the make leg itself. 42 um passes the 400 uA fast leg with little drop.
XPF PFAST VBPF VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=100
+ ad=14.5 as=14.79 pd=129 ps=131.58
XPFS TOP FASTB PFAST VDD sky130_fd_pr__pfet_01v8 L=0.25 W=42 nf=7
+ ad=6.96 as=6.96 pd=50.32 ps=50.32
XNF NFAST VBNF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=100
+ ad=14.5 as=14.79 pd=129 ps=131.58
XNFS BOT FASTP NFAST VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* gentle legs, always on
* the make leg carries about 0.5 uA, which sets the climb through the conduction window
* the break leg carries about 2 uA, so the old gate is off well inside the 128-cycle dwell
* The make leg stacks two pairs of the gentle root's unit fingers. That carries the current of
* one finger on four fingers of gate area, which halves its mismatch.
XPG1 TOP VBPG PGM VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
XPG2 PGM VBPG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
* one finger of the reference diode's five, a fifth of its 10 uA
XNG BOT VBNG VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* pre-charge enable, low only while IN is high in the gentle range
* minimum devices, a light load on IN and FASTB
XEN1 ENB IN EMID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN2 EMID FASTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XEP1 ENB IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XEP2 ENB FASTB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower gate, switched onto VPRE for a gentle make and held at VSS otherwise
* The gate rather than the drain is switched, so the follower's channel charge returns to
* VPRE as the output rises instead of kicking VPRE up, and an idle follower is fully off.
XFPS FOLG ENB VPRE VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XFNS FOLG ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* pre-charge follower, the level device's fingers, brings OUT to just below the arm's conduction
* and hands over to the make leg as its current falls below the make leg's
XFOL VDD FOLG OUT VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* hold capacitor, 0.2 pF MIM
* 2 pi f Rg C near 19 so a starved leg still holds the gate against RF through Rg
XCH OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.ends pt_driver_series
