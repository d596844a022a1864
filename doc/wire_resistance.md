# Wire resistance in the switch core

The core carries its RF and ground currents on metal. Each series arm collects its drain and source stripes on straps of metal2, metal3 and metal4, and the throw wire runs from the series strap over the shunt's throw strap to the RF pin on metal3, metal4 and metal5. Each shunt's source strap drops on a metal3 neck to a VSS bus that runs along the core's centre line on metal3, metal4 and metal5, with a VSS pin at each side between the two throws of that side. Metal5 alone carries the bus across the ANT bar, so the two sides are joined without stacking VSS under ANT. Each throw cell's substrate ring ties to VSS only along its top edge, the far side of the cell from its shunt, through a metal2 line that runs down the cell's outer edge to the bus, so the ring carries no shunt current.

Every figure on this page comes from Magic's RC extraction of the drawn core (`signoff extract` with `parasitics = "rc"`) or from its lumped reduction, run on 2026-12-22 in the sparam bench with `signoff sim signoff/polethrow.toml sparam --samples 0`, unless another run is named. The extraction holds wire resistance and capacitance. It holds no inductance and no substrate resistance, because Magic puts every capacitance to the substrate on the VSS pin.

## Resistance budgets

The resistances below come from `python3 layout/reduce_rc.py --resistance build/extracted/pt_core.spice`, which `make layout-draw` prints. It solves each net's wire network with one ampere spread evenly over an arm's finger terminals and the pin grounded, and reports the voltage of the farthest terminal. The capacitance-only extraction joins every net into one node, so there every figure is 0.

Magic puts each finger's own diffusion and contacts (120 ohm/sq of diffusion and 185 ohm a licon) in the first resistor from its terminal, about 31 ohm for a 6 um finger, which is 186 ohm um on each side of the channel. No wire sizing changes it, so the budgets are held on the wiring, which is the farthest terminal less the median drop over that first resistor.

| Path | Landed core, total | Landed core, wiring | Repaired core, total | Repaired core, wiring | Budget on the wiring |
|---|---|---|---|---|---|
| ANT to RFk through the series arm | 3.80 ohm | 1.30 ohm | 3.23 ohm | 0.73 ohm | at most 1 ohm |
| Shunt source to VSS, throws 2 and 4 | 527 ohm | 523 ohm | 3.67 ohm | 0.46 ohm | at most 1 ohm |
| Shunt source to VSS, throws 1 and 3 | 189 ohm | 185 ohm | 4.03 ohm | 0.82 ohm | at most 1 ohm |

Throws 1 and 3 are read to the VSS pin on the other side of the core, which Magic takes as the port, so each of them is nearer its own pin than the table says. With the arms on and 1 mA forced (a DC operating point of the core at tt, gates at 1.8 V), the through path reads 3.52 ohm on the capacitance-only netlist, 7.21 ohm on the landed core's RC extraction and 6.68 ohm on the repaired one. A shunt reads 9.08 ohm, 201 to 531 ohm and 16.2 to 16.5 ohm.

## Sign-off netlist

layout/reduce_rc.py turns Magic's RC extraction into the netlist that every bench simulates. It ties each arm's finger terminals into one star node per channel net and merges the fingers into one nf instance, then solves each net's resistor network exactly onto its pin and star nodes. Each capacitor is split over those kept nodes by their DC weights. Gate, body and resistor nets reach only kilohm resistors and gates, so each becomes one node. VDD reaches no device and is kept as extracted, because its five resistors are each deep n-well's tie to VDD, which the wells' capacitance sees at RF. The result holds 8 devices, 33 resistors and 327 capacitors, with all of Magic's capacitance.

`make reduction-check` runs sparam at tt and ss_hot on both netlists:

| Netlist | Loss, tt | Loss, ss_hot | Isolation, tt | Isolation, ss_hot | S11, tt | S11, ss_hot |
|---|---|---|---|---|---|---|
| Magic's RC extraction, one device a stripe | 0.8567 dB | 1.0610 dB | 35.91 dB | 33.39 dB | -14.17 dB | -13.15 dB |
| Lumped reduction (sign-off) | 0.8533 dB | 1.0711 dB | 35.99 dB | 33.48 dB | -14.08 dB | -12.90 dB |
| Capacitance only, fingers merged | 0.5634 dB | 0.7820 dB | 40.13 dB | 36.16 dB | -14.23 dB | -13.05 dB |

The reduction reads within 0.011 dB of loss and 0.09 dB of isolation of Magic's netlist, against 0.02 dB and 0.2 dB held. A first cut that joined VDD into one node read isolation 0.21 dB high at tt. bbm at tt took 26.8 s of CPU on the reduction and 21.9 s on the capacitance-only netlist of the same layout, timed one after the other with `/usr/bin/time signoff sim signoff/polethrow.toml bbm --corner tt --samples 0`, which is 1.22 times (held at 1.5).

## Return loss with resistance

The S11 trade was made again on Magic's RC extraction, in the order of the design's budgets: stripe metal first, and the shunt narrowed only within the isolation margin. Each row is one `make layout-draw` and sparam at tt and ss_hot.

| Layout | Loss, ss_hot | Isolation, ss_hot | S11, ss_hot | S11, tt |
|---|---|---|---|---|
| VSS bus, half-stripe metal1, unbroken via strips | 1.097 dB | 33.5 dB | -13.11 dB | -14.13 dB |
| 80% stripe metal1, unbroken via strips | 1.084 dB | 32.8 dB | -12.56 dB | -13.49 dB |
| Full stripe metal1, unbroken via strips | 1.099 dB | 32.4 dB | -12.21 dB | -13.09 dB |
| Full stripe metal1, via patches | 1.062 dB | 32.3 dB | -12.24 dB | -13.12 dB |
| Half-stripe metal1, via patches (drawn) | 1.061 dB | 33.4 dB | -13.15 dB | -14.17 dB |

Full stripes lower the DC resistance but cost 0.9 dB of S11 and 1.1 dB of isolation for no loss, because the drain and source metal1 then face each other over the whole finger. The half-stripe metal1 stays. The loss at ss_hot is within the 1.1 dB budget and isolation is 3.5 dB above the 30 dB budget on the sign-off netlist, so neither arm is narrowed.

## Planted layout fault

tests/faults/layout_shunt_ground_through_ring.patch draws the VSS bus from just outboard of each shunt's source neck and keeps a tie from the neck down to the substrate ring, so the shunt's ground runs around the ring to its one tie at the cell's far edge (160 to 500 ohm). The core still passes LVS. On the reduced netlist, with the patch applied by hand and `make layout-draw`:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Isolation with the fault | 22.69 dB | 22.47 dB | 21.61 dB | 23.31 dB | 22.63 dB |

Every corner misses the 25 dB limit, so spec:isolation catches the fault, which shows that the sign-off netlist sees wire resistance.
