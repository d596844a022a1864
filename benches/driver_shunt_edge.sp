* polethrow shunt driver edge into the shunt arm's gate

.include $ROOT/circuits/pt_bias.sp

.param supply={vdd}
.param edge=100p

* supply and reference current, fast range
VDD vdd 0 {supply}
IREF vdd iref 10u
VFAST fast 0 {supply}
XB iref fast fastp fastb vbnf vbpf vbng vbpg vpre vdd 0 pt_bias

* driver under test
XDUT in out vbnf vbpf vdd 0 pt_driver_shunt

* input as a flop drives it: a break (shunt on) at 5 ns and a make (shunt off) at 25 ns
VIN ind 0 pwl(0 0 5n 0 {5n+edge} {supply} 25n {supply} {25n+edge} 0)
RIN ind in 50

* shunt arm's gate load: wiring, the gate resistor and the 84 um shunt device
CW out 0 20f
XRG out gate 0 sky130_fd_pr__res_high_po W=0.35 L=16
XM1 0 gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=84 nf=14
+ ad=12.18 as=13.92 pd=88.06 ps=100.64

.control
set num_threads=1
save v(in) v(out) v(gate) v(vdd)
tran 5p 40n 0 10p

* crossings from the supply of this corner
let vsup = v(vdd)[length(v(vdd)) - 1]
let half = 0.5 * vsup
let low = 0.1 * vsup
let high = 0.9 * vsup

* turn-on at a break: IN at 50% to OUT at 90% rising
meas tran turn_on trig v(in) val=$&half rise=1 targ v(out) val=$&high rise=1
* release at a make: IN at 50% to OUT at 10% falling
meas tran release trig v(in) val=$&half fall=1 targ v(out) val=$&low fall=1

let turn_on_ns = turn_on * 1e9
let release_ns = release * 1e9
let edge_ns = turn_on_ns
if release_ns > turn_on_ns
  let edge_ns = release_ns
end
echo "turn_on_ns = $&turn_on_ns"
echo "release_ns = $&release_ns"
echo "edge_ns = $&edge_ns"
.endc
.end
