* polethrow series driver edge into the series arm's gate

.include $ROOT/circuits/pt_bias.sp

.param supply={vdd}
.param edge=100p

* supply, reference current and bias in the fast range
VDD vdd 0 {supply}
IREF vdd iref 10u
VFAST fast 0 {supply}
XB iref fast fastp fastb vbnf vbpf vbng vbpg vpre vdd 0 pt_bias

* driver under test
XDUT in out fastp fastb vbnf vbpf vbng vbpg vpre vdd 0 pt_driver_series

* sharp input edges as the sequencer's flop gives them, make at 5 ns and break at 45 ns
VIN ind 0 pwl(0 0 5n 0 {5n+edge} {supply} 45n {supply} {45n+edge} 0)
RIN ind in 50

* series arm's gate load: wiring, the 6.3 kohm gate resistor and the 216 um switch device
CW out 0 20f
XRG out gate 0 sky130_fd_pr__res_high_po W=0.35 L=6.5
XM1 0 gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=216 nf=36
+ ad=31.32 as=33.06 pd=226.44 ps=239.02

.control
set num_threads=1
save v(in) v(out) v(gate) v(vdd)
tran 5p 85n 0 10p

* thresholds from this corner's supply
let vsup = v(vdd)[length(v(vdd)) - 1]
let mid = 0.5 * vsup
let low = 0.1 * vsup
let high = 0.9 * vsup

* make, IN at 50% to OUT at 90% rising
meas tran make trig v(in) val=$&mid rise=1 targ v(out) val=$&high rise=1
* break, IN at 50% to OUT at 10% falling
meas tran break trig v(in) val=$&mid fall=1 targ v(out) val=$&low fall=1
* the arm's own gate at 90% and 10%, for comparison
meas tran gate_make trig v(in) val=$&mid rise=1 targ v(gate) val=$&high rise=1
meas tran gate_break trig v(in) val=$&mid fall=1 targ v(gate) val=$&low fall=1

let make_ns = make * 1e9
let break_ns = break * 1e9
let gate_make_ns = gate_make * 1e9
let gate_break_ns = gate_break * 1e9
echo "make_ns = $&make_ns"
echo "break_ns = $&break_ns"
echo "gate_make_ns = $&gate_make_ns"
echo "gate_break_ns = $&gate_break_ns"
.endc
.end
