* polethrow pre-charge level against the series arm's 10% point

.param supply={vdd}

* supply and reference current
VDD vdd 0 {supply}
IREF vdd iref 10u
VF fast 0 0

XB iref fast fastp fastb vbnf vbpf vbng vbpg vpre vdd 0 pt_bias

* copy of a series driver's follower at the make leg's current
XFOL vdd vpre out 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
IMAKE out 0 0.5u

* one 216 um switch device, 10 mV across its channel
VGATE gate 0 0
VDRAIN drain 0 10m
XSW drain gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=216 nf=36
+ ad=31.32 as=33.06 pd=226.44 ps=239.02

.control
dc VGATE 0 1 1m
let conductance = -i(vdrain) / 10m
meas dc v10 when conductance = 2.3m
let vout = v(out)[0]
let vpre = v(vpre)[0]
let margin_mv = 1000 * (v10 - vout)
print v10 vout vpre margin_mv
.endc
.end
