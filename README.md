# polethrow

polethrow is a reflective single-pole four-throw (SP4T) antenna-select switch for a 2.4 GHz industrial and automotive sensor radio, delivered as a SKY130 hard macro. The common port ANT connects to one of four throws RF1 to RF4 with 1.5 dB insertion loss at most at 2.45 GHz. A break-before-make sequencer changes throws on a 100 MHz clock in one of two ranges: fast, where the new throw is routed within about 15 ns of the clock edge, and gentle, where its RF envelope rises over a few hundred nanoseconds.

The series and shunt arms are nfet_01v8 devices in deep n-well whose gate and body float through res_high_po resistors, so the on channel keeps its overdrive and the off channel stays off under the RF swing. There is no negative supply and no charge pump.

```
         IREF (10 uA in)          CLK  RST_N  SEL[1:0]  GENTLE
              |                     |     |       |        |
        +-----------+  FAST   +--------------------------------+
        | pt_bias   |<--------| pt_sequencer (sky130_fd_sc_hd) |
        +-----------+         +--------------------------------+
      fast and gentle roots      SER1..4            SH1..4
            |                         |                 |
        +------------------------------------------------------+
        | 4 x pt_driver_series (ranged)  4 x pt_driver_shunt   |
        +------------------------------------------------------+
                        GS1..4                   GH1..4
        +------------------------------------------------------+
 ANT ---| pt_core: 4 x pt_arm_series (ANT to RFk)              |--- RF1..RF4
        |          4 x pt_arm_shunt  (RFk to VSS)              |
        +------------------------------------------------------+
```

## Results

Every figure below comes from the `signoff run signoff/polethrow.toml` that `.ci/run` made on a clean clone of commit 210300f on 2026-12-22, on this project's machine. "Extracted" means pt_core as the lumped reduction of Magic's RC extraction (fingers merged, wire resistance and every capacitance kept, doc/wire_resistance.md) with the bias, drivers and sequencer as schematic transistors with estimated wire loads. "Model" means the Verilog-A arm model, fitted in the same run at each corner to those netlists (doc/model.md). The worst corner is the worst over ss_cold, ss_hot, ff_cold, ff_hot and tt, and over 30 mismatch samples where the row has them.

| Row | Limit | tt | Worst | Where | Margin | Source |
|---|---|---|---|---|---|---|
| Insertion loss at 2.45 GHz (sparam) | at most 1.5 dB | 0.853 dB | 1.071 dB | ss_hot | 0.43 dB | extracted |
| Throw-to-throw isolation at 2.45 GHz (sparam) | at least 25 dB | 36.0 dB | 33.5 dB | ss_hot | 8.5 dB | extracted |
| S11 at ANT, 0.1 to 2.5 GHz, stretch (sparam) | at most -12 dB | -14.1 dB | -12.9 dB | ss_hot | 0.9 dB | extracted |
| Compression at +6 dBm, worst range (compression) | at most 1 dB | 0.007 dB | 0.024 dB | ff_hot | 0.98 dB | extracted |
| Compression at +10 dBm, stretch (compression) | at most 1 dB | 0.095 dB | 0.264 dB | ff_hot | 0.74 dB | extracted |
| Fast make, registering edge to 90% (fast) | at most 45 ns | 13.0 ns | 16.9 ns | ff_cold | 28.1 ns | extracted |
| Throws routed in turn (fast) | at least 4 | 4 | 4 | every corner | 0 | extracted |
| Gentle rise, 10 to 90% (gentle) | 150 ns to 1 us | 383 ns | 278 ns and 528 ns | ff_cold and ss_hot | 128 ns | extracted |
| Gentle climb from the plateau (gentle, project row) | at least 150 ns | 334 ns | 235 ns | ff_cold | 85 ns | extracted |
| Gap in every mismatch sample (bbm, 30 samples) | at least 2 ns | | 7.93 ns | ss_hot sample 7 | 5.9 ns | extracted |
| Insertion loss in every mismatch sample (sparam, 30 samples) | at most 1.5 dB | | 1.072 dB | ss_hot sample 9 | 0.43 dB | extracted |
| Average supply power, 1 MHz select (power) | at most 200 uW | 68.2 uW | | tt only | 132 uW | extracted |
| Hop sequence, changes routed (hops) | at least 13 | 13 | | tt only | 0 | extracted |
| Fast make after a gentle change (hops, project row) | at most 45 ns | 23.0 ns | | tt only | 22.0 ns | extracted |
| Gap over the walk from the gentle range (bbm, project row) | at least 2 ns | 8.26 ns | 7.41 ns | ff_hot | 5.4 ns | extracted |
| Sequencer bench failures, checks, reset unknowns (logic) | 0, at least 1000, 0 | 0, 628870, 0 | | Icarus | | RTL |
| Core insertion loss, pt_core alone (signoff/core.toml) | at most 1.5 dB | 0.853 dB | 1.071 dB | ss_hot | 0.43 dB | extracted |
| Model agreement, insertion loss at 2.45 GHz (model) | at most 0.2 dB | 0.009 dB | 0.020 dB | ff_cold | 0.18 dB | model against extracted |
| Smallest hop gap, 2402 changes in both ranges (model, project row) | at least 2 ns | 8.57 ns | 7.69 ns | ff_hot | 5.7 ns | model |
| Hop changes completed (model, project row) | at least 2000 | 2402 | 2402 | every corner | 402 | model |
| Flow routing violations and unrouted nets (flow) | 0 | 0 | | slow and fast | | sky130_fd_sc_hd, routed |
| Flow worst setup slack, 5% derate (flow) | at least 0 ns | | 4.99 ns | slow | 4.99 ns | sky130_fd_sc_hd, routed |
| Flow worst hold slack, 5% derate (flow) | at least 0 ns | | 0.31 ns | fast | 0.31 ns | sky130_fd_sc_hd, routed |

The verdicts were SIGNOFF PASS for signoff/core.toml (DRC, LVS, extraction, its row and the LVS layout fault) and SIGNOFF PASS for signoff/polethrow.toml (every locked row, the project's rows, and the four planted faults: the inverted shunt driver, the make-before-break sequencer, the narrow series break leg and the shunt ground through the substrate ring, each caught by its row). The ring fault read isolation 21.6 to 23.3 dB over the five corners. signoff/pending holds the project's own rows for the drawn periphery, the macro assembly and two review items that come with it, and no row of the specification. The whole of `.ci/run` took 15.5 minutes of wall time on 8 cores and 84 CPU-minutes (user and system time of its children), while a 30-sample gentle run outside CI shared three of the cores, so a 2-core machine needs about 45 minutes, inside the 120 minutes at which CI stops.

Against the capacitance-only core of the run before (commit a431bd6), wire resistance costs 0.30 dB of loss at tt and ss_hot and 4.2 dB of isolation at tt and 2.8 dB at ss_hot, and moves S11 at ss_hot from -13.3 to -12.9 dB. The fast switching figures move by at most 0.25 ns, and the gentle rise and climb by at most 4 ns.

pt_core measures 16393 um2 (pt_core.area_um2). Its RC extraction holds 138.7 fF on ANT, of which 88 fF is coupling between facing drain and source stripes to the four throws (22.0 fF each) and 51 fF is wiring to other nets, 15 fF of it to VSS where the VSS bus crosses the ANT bar on metal5. Each of RF1 to RF4 holds 53.9 fF, of which 22.0 fF is that coupling. The wiring alone is within the 80 fF budget on every node. The series arms are 216 um and the shunt arms 84 um (doc/return_loss.md).

The core carries its RF and ground currents on metal (doc/wire_resistance.md). A DC solve of Magic's RC extraction (`make layout-draw` prints it) gives the resistances below. The capacitance-only extraction joins each net into one node, so it shows none. The wiring leaves out each finger's own diffusion and contacts, about 31 ohm a 6 um finger in Magic's extraction.

| Path | Wiring | With the fingers' contacts | Budget on the wiring |
|---|---|---|---|
| ANT to RFk through the series arm | 0.73 ohm (1.30 ohm before the repair) | 3.23 ohm | at most 1 ohm |
| Shunt source to VSS | 0.46 to 0.82 ohm (185 to 523 ohm before) | 3.67 to 4.03 ohm | at most 1 ohm |

One run of each bench at tt took the following CPU time on the reduced RC core, timed with `/usr/bin/time signoff sim signoff/polethrow.toml BENCH --corner tt --samples 0` on this project's machine on 2026-12-22, with the benches running side by side. hops took 29 CPU-minutes before it was solved with KLU, device bypass and a reltol of 1e-3, which moved its make time by 0.003 ns. On the same layout, bbm took 21.9 s on the capacitance-only netlist and 26.8 s on the reduced RC netlist, timed one after the other.

| Bench | What it runs | CPU time at tt |
|---|---|---|
| hops | the macro with its sequencer, twelve fast changes, a gentle one and a fast one, 3 us | 4.5 min |
| compression | bias, drivers and core, three levels in each range | 2.8 min |
| gentle | bias, drivers and core, one gentle break and make | 2.3 min |
| fast | the macro with its sequencer, four fast changes, 230 ns | 2.2 min |
| power | the macro with its sequencer, select at 1 MHz, 2 us | 1.8 min |
| flow | the kit's OpenROAD flow on the sequencer, one thread under signoff | 1.5 min |
| model | transistor fit runs, the model's own runs and a 3.09 ms hop sequence of 2402 changes on the model with the sequencer in Icarus | 0.9 min (0.4 of it system time) |
| bbm | bias, drivers and core, the fast walk from the gentle range | 25 s |
| sparam | bias, drivers and core, four selections | 7 s |
| logic | sequencer bench in Icarus | 2 s |
| layout (make layout-draw) | Magic's drawing and DRC, the RC extraction and its reduction | about 10 s |
| layout fault, ring (faults) | `make layout-draw` on the patched script, then sparam at five corners | about 1 min |

## Getting started

On a fresh machine of this project's kind (SKY130 under $PDK_ROOT, ngspice, Magic, Netgen, Yosys, Icarus Verilog, OpenVAF, the OpenROAD flow under $FLOW_HOME and Python 3), two commands set up and run what you need. Each installs the Python packages that the measurements import and builds the sequencer netlist and the extracted core first.

```
make sim-typ
make test
```

`make sim-typ` runs the small-signal bench at the typical corner and prints insertion loss, isolation and S11 as scikit-rf reads them from the bench's touchstone files. Select a range and a throw with `make sim-typ RANGE=gentle PORT=3`. `make test` runs the measurement tests and the sequencer's self-checking bench.

| Target | What it runs |
|---|---|
| `make sim-typ` | sparam at tt, `RANGE=fast` or `gentle`, `PORT=1` to `4` or `all` |
| `make sim-corners` | sparam and the switching benches (bbm, fast, gentle, compression) at every corner |
| `make mc VDD=1.62` | the two 30-sample mismatch rows (sparam and bbm) at ss_cold and ss_hot |
| `make gentle-mc` | 30-sample gentle runs at ff_cold and ss_hot, the corners that bound the climb and the rise, outside CI (`JOBS=4` cores) |
| `make crossings` | sparam, bbm, gentle and compression at the six crossings of benches/crossings.toml, outside CI |
| `make compression-sweep` | compression from 0 to 14 dBm in 2 dB steps at tt, ss_hot and ff_hot, two levels a run, then doc/compression_level.png from doc/plot_compression.py, outside CI (`JOBS=4` cores) |
| `make test` | pytest on the measurement code, then the sequencer bench in Icarus |
| `make layout` | draws pt_core with layout/pt_core.tcl in Magic, extracts it with wire resistance, prints its wiring resistance, reduces it (layout/reduce_rc.py), and runs DRC and LVS with netgen through `signoff run signoff/core.toml --only drawn` |
| `make reduction-check` | sparam at tt and ss_hot on the reduced core and on Magic's own RC extraction, outside CI (doc/wire_resistance.md) |
| `make logic` | the sequencer bench, then the OpenROAD flow of the sequencer at the slow and fast corners (flow/run.sh, in build/flow) |
| `make model` | compiles model/pt_arm.va with OpenVAF, then runs the model bench at tt: the fit on the extracted core and the schematic drivers and bias, the insertion loss comparison and the hop sequence (doc/model.md) |
| `make signoff` | `signoff run` on the macro's configuration |

## Sign-off

The project needs the `signoff` command, which judges every locked row of the specification at its corners and prints one verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which CI prints. CI runs `signoff run` on both configurations in signoff/:

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/polethrow.toml | models | every locked row of the specification, from the project's copy of the locked limits (signoff/polethrow.limits.toml), and the project's own rows |
| signoff/core.toml | analog | pt_core alone: DRC, LVS, extraction and its insertion loss at 2.45 GHz (at most 1.5 dB) at every corner |

pt_core is the one drawn block. Every bench that holds it simulates a lumped reduction of Magic's RC extraction (layout/reduce_rc.py), in which each arm's fingers are merged into one device on star nodes, each net's wire resistors are solved exactly onto its pins and those nodes, and every capacitance is kept. It holds resistance and capacitance, no inductance and no substrate resistance. The bias, drivers and sequencer stay schematic, with estimated wire loads.

polethrow has no feedback amplifier and no self-biased block, so no stability or start-up row applies. The bias mirror is fed from the IREF pin and starts with the reference current. The reset test and the first make after reset cover the power-up state.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | ranges, timing, RF figures, pins and supply |
| doc/design_review.rst | the failing cases found in the plan, their fixes and the runs that cover them |
| doc/failures.md | design failures met, with cause and fix |
| doc/crossings.md | the blocks' shortest benches at the crossings outside the locked corners |
| doc/gentle_dwell.md | the gentle make, its climb, and the 30-sample gentle runs that check the 128-cycle dwell |
| doc/return_loss.md | the trades that brought S11 at ANT under -12 dB on the extracted core |
| doc/wire_resistance.md | the core's VSS bus and stacked wiring, its resistances, the reduced sign-off netlist against Magic's RC extraction, and the ring fault |
| doc/model.md | the Verilog-A arm model, its fit, its agreement with the transistors and the hop sequences |

## Pins

| Pin | Direction | Function |
|---|---|---|
| ANT | RF | Common port, 50 ohm, DC at VSS through 31 kohm |
| RF1 to RF4 | RF | Throws, 50 ohm, DC at VSS through 31 kohm |
| SEL0, SEL1 | input | Throw select (0 is RF1), synchronous to CLK |
| GENTLE | input | Range, 0 fast, 1 gentle, sampled with SEL |
| CLK | input | 100 MHz clock |
| RST_N | input | Asynchronous reset, active low |
| IREF | input | 10 uA reference current, sunk by the macro |
| VDD | supply | 1.62 to 1.98 V, analog and logic |
| VSS | ground | Substrate and logic ground |

Apply no DC to the RF pins. Couple to them through capacitors.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file |
| logic/ | the sequencer in SystemVerilog, its testbench, its d_cosim wrapper, synthesis and netlist writer |
| flow/ | the script and configuration that take the sequencer through the kit's OpenROAD flow |
| model/ | the Verilog-A arm model, its decks, its fit and the model bench with the hop sequences |
| layout/ | the Magic Tcl script that draws pt_core, and the reduction of its RC extraction |
| benches/ | ngspice decks and the scripts that read their waveforms |
| measure/ | S-parameter, envelope and hop-gap measurements (Python) |
| tests/ | tests of the measurements, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and records, with the scripts that draw their plots |
