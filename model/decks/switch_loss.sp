* polethrow insertion loss of the switch with its drivers, for the model comparison

.param supply={vdd}

* supply and reference current
VDD vdd 0 {supply}
IREF vdd iref 10u

* switch, bias and drivers
XDUT ant rf1 rf2 rf3 rf4 s1 s2 s3 s4 h1 h2 h3 h4 fast iref vdd 0 pt_switch_sim

* driver inputs through 50 ohm, fast range
VS1 s1d 0 {supply}
VS2 s2d 0 0
VS3 s3d 0 0
VS4 s4d 0 0
VH1 h1d 0 0
VH2 h2d 0 {supply}
VH3 h3d 0 {supply}
VH4 h4d 0 {supply}
VF fastd 0 {supply}
RS1 s1d s1 50
RS2 s2d s2 50
RS3 s3d s3 50
RS4 s4d s4 50
RH1 h1d h1 50
RH2 h2d h2 50
RH3 h3d h3 50
RH4 h4d h4 50
RF fastd fast 50

* 50 ohm ports, ANT is port 1
VP1 ant 0 dc 0 ac 1 portnum 1 z0 50
VP2 rf1 0 dc 0 ac 1 portnum 2 z0 50
VP3 rf2 0 dc 0 ac 1 portnum 3 z0 50
VP4 rf3 0 dc 0 ac 1 portnum 4 z0 50
VP5 rf4 0 dc 0 ac 1 portnum 5 z0 50

.control
set num_threads=1
op
let supply = v(vdd)
set level = "$&supply"

* keep the reference pin's level for the behavioural view's load
let iref_v = v(iref)
echo "* iref_v" > switch_bias.dat
echo "$&iref_v" >> switch_bias.dat

set output = switch_loss.dat
.include throw_losses.inc
.endc
