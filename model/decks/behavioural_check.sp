* polethrow behavioural view through each throw in turn

.param supply={vdd}
.param edge=100p

* each throw dwells 50 ns, and its loss is read over the last 20 carrier periods of its dwell
.param dwell=50n
.csparam dwell_time={dwell}
.csparam window={20 / 2.45G}
.csparam check_stop={4 * dwell}

* supply, which also feeds the reference current
VDD vdd 0 {supply}
IREF vdd iref 10u

* macro
XDUT ant rf1 rf2 rf3 rf4 sel0 sel1 gentle clk rst_n iref vdd 0 polethrow_model supply={supply}

* 2.45 GHz carrier into ANT from 50 ohm, throws loaded by 50 ohm
* An SP analysis starts from its own operating point, where the sequencer has not been clocked,
* so the loss is read from this carrier in the transient.
VCARRIER carrier 0 sin(0 1 2.45G)
RSRC carrier ant 50
RL1 rf1 0 50
RL2 rf2 0 50
RL3 rf3 0 50
RL4 rf4 0 50

* 100 MHz clock
VCLK clk 0 pulse(0 {supply} 5n {edge} {edge} {5n-edge} 10n)

* reset, then throws 1 to 4 in the fast range, each select 2 ns after a rising edge
VRST rst_n 0 pwl(0 0 11n 0 {11n+edge} {supply})
VSEL0 sel0 0 pwl(0 0 {dwell+2n} 0 {dwell+2n+edge} {supply} {2*dwell+2n} {supply} {2*dwell+2n+edge} 0
+ {3*dwell+2n} 0 {3*dwell+2n+edge} {supply})
VSEL1 sel1 0 pwl(0 0 {2*dwell+2n} 0 {2*dwell+2n+edge} {supply})
VGENTLE gentle 0 0

.control
set num_threads=1
save v(rf1) v(rf2) v(rf3) v(rf4) v(vdd) i(vdd)
+ v(xdut.xs1) v(xdut.xs2) v(xdut.xs3) v(xdut.xs4) v(xdut.xh1) v(xdut.xh2) v(xdut.xh3) v(xdut.xh4)

* limit the step to 2 ps, a 200th of the carrier period, because 5 ps reads the loss 0.0001 dB high
tran 2p $&check_stop 0 2p

* read each throw's carrier over its window, in phase and in quadrature
let omega = 2 * pi * 2.45e9
echo "* throw il_db series_state shunt_state" > behavioural_check.dat
foreach throw 1 2 3 4
  let stop = $throw * $&dwell_time
  let start = stop - $&window
  let in_phase = v(rf$throw) * sin(omega * time)
  let quadrature = v(rf$throw) * cos(omega * time)

  * clear the last throw's results, because a failed meas keeps them
  unlet in_sum quadrature_sum series_state shunt_state
  meas tran in_sum integ in_phase from=$&start to=$&stop
  meas tran quadrature_sum integ quadrature from=$&start to=$&stop
  meas tran series_state find v(xdut.xs$throw) at=$&stop
  meas tran shunt_state find v(xdut.xh$throw) at=$&stop

  * S21 is twice the throw's amplitude over the source's 1 V
  let amplitude = 2 * sqrt(in_sum^2 + quadrature_sum^2) / $&window
  let il = -20 * log10(2 * amplitude)
  echo "$throw $&il $&series_state $&shunt_state" >> behavioural_check.dat
end

* average supply power, the supply feeding the reference as on the power bench
let supply_power = -v(vdd) * i(vdd)
unlet average_power
meas tran average_power avg supply_power from=$&dwell_time to=$&check_stop
let power_uw = average_power * 1e6
echo "* power_uw" > behavioural_power.dat
echo "$&power_uw" >> behavioural_power.dat
.endc
