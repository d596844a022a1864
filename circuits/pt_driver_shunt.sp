* polethrow shunt arm driver

.subckt pt_driver_shunt IN OUT VBNF VBPF VDD VSS

* input inverter
XINN INB IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XINP INB IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* output switches
XSWP OUT INB TOP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XSWN OUT INB BOT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3
+ ad=0.435 as=0.87 pd=3.58 ps=6.58

* fast legs only, 50 times the 4 uA roots
* a shunt never shapes the gentle envelope, and 200 uA is above 2 VDD / Rg of the shunt arm
XPF TOP VBPF VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=50 nf=5
+ ad=8.7 as=8.7 pd=63.9 ps=63.9
XNF BOT VBNF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=5
+ ad=8.7 as=8.7 pd=63.9 ps=63.9

.ends pt_driver_shunt
