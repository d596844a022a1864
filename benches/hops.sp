* polethrow hop sequence, twelve fast changes and a gentle one

.include $ROOT/circuits/pt_core.sp
.include $ROOT/circuits/pt_switch.sp
.include $ROOT/circuits/polethrow.sp

.param supply={vdd}
.param edge=100p

* supply and reference current
VDD vdd 0 {supply}
IREF vdd iref 10u

* macro with its sequencer
XDUT ant rf1 rf2 rf3 rf4 sel0 sel1 gentle clk rst_n iref vdd 0 polethrow

* carrier, -10 dBm available from 50 ohm, only while it is judged
* it runs over the fast changes and again from 100 ns before the change that follows the gentle one
VGATE carrier 0 pwl(0 0 38n 0 40n 1 790n 1 792n 0 3080n 0 3082n 1)
BRF src 0 v = v(carrier) * 0.2 * sin(2 * pi * 2.45e9 * time)
RSRC src ant 50
RL1 rf1 0 50
RL2 rf2 0 50
RL3 rf3 0 50
RL4 rf4 0 50

* 100 MHz clock
VCLK clkd 0 pulse(0 {supply} 5n {edge} {edge} {5n-edge} 10n)
RCLK clkd clk 50

* reset, then throws 2 3 4 1 3 2 4 3 1 4 2 1 every 60 ns, half a period before each edge
* then throw 2 in the gentle range at 780 ns and throw 3 in the fast range at 3180 ns
VRST rstd 0 pwl(0 0 11n 0 {11n+edge} {supply})
VSEL0 sel0d 0 pwl(0 0 60n 0 {60n+edge} {supply} 120n {supply} {120n+edge} 0 180n 0 {180n+edge} {supply}
+ 240n {supply} {240n+edge} 0 360n 0 {360n+edge} {supply} 480n {supply} {480n+edge} 0
+ 600n 0 {600n+edge} {supply} 720n {supply} {720n+edge} 0 780n 0 {780n+edge} {supply}
+ 3180n {supply} {3180n+edge} 0)
VSEL1 sel1d 0 pwl(0 0 120n 0 {120n+edge} {supply} 240n {supply} {240n+edge} 0 300n 0 {300n+edge} {supply}
+ 360n {supply} {360n+edge} 0 420n 0 {420n+edge} {supply} 540n {supply} {540n+edge} 0
+ 600n 0 {600n+edge} {supply} 660n {supply} {660n+edge} 0 3180n 0 {3180n+edge} {supply})
VGEN gentled 0 pwl(0 0 780n 0 {780n+edge} {supply} 3180n {supply} {3180n+edge} 0)
RRST rstd rst_n 50
RSEL0 sel0d sel0 50
RSEL1 sel1d sel1 50
RGEN gentled gentle 50

.control
set num_threads=1
save v(rf1) v(rf2) v(rf3) v(rf4) v(src) v(clk) v(sel0) v(sel1) v(gentle) v(vdd)
tran 1n 3270n
set wr_singlescale
set wr_vecnames
wrdata walk.dat v(rf1) v(rf2) v(rf3) v(rf4) v(src) v(clk) v(sel0) v(sel1) v(gentle) v(vdd)
.endc
.end
