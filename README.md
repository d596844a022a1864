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

Every figure below comes from the `signoff run` of each configuration that `.ci/run` made on a clean clone of commit 0126d73 on 2026-12-23, on this project's machine, with ../shared beside it as CI has it. The clean-clone run of 8ce8f47 just before it read every figure the same to the printed digit. The run of d0897ba before those, with the macro's earlier pins and supply straps, read the same figures to the printed digit apart from five that moved in their last digit (below). Earlier clean-clone runs of commits 1964734, 33aa3a2 and a8e7225 gave the same figures of every row that they had, apart from the model's agreement. "Extracted" means the blocks' own netlists from their layouts, joined as the assembled macro's extraction joins them: pt_core as the lumped reduction of Magic's RC extraction (fingers merged, wire resistance and every capacitance kept, doc/wire_resistance.md), pt_driver_series, pt_driver_shunt and pt_bias as Magic's capacitance extraction of their drawings with each group of parallel fingers merged, the sequencer as the flow's routed netlist of kit cells (the cells' schematics, without the wiring inside the sequencer), and the lines between blocks and the RF wires to the pins from the macro's extraction ("Hard macro" below). Of the transistor-level rows, only the macro's make time (signoff/macro.toml) holds the sequencer's own wiring and its cells' parasitics, so the supply power row reads less than the drawn macro draws. "Model" means the Verilog-A arm model, fitted in the same run at each corner to those netlists (doc/model.md). The worst corner is the worst over ss_cold, ss_hot, ff_cold, ff_hot and tt, and over 30 mismatch samples where the row has them.

| Row | Limit | tt | Worst | Where | Margin | Source |
|---|---|---|---|---|---|---|
| Insertion loss at 2.45 GHz (sparam) | at most 1.5 dB | 0.907 dB | 1.130 dB | ss_hot | 0.37 dB | extracted |
| Throw-to-throw isolation at 2.45 GHz (sparam) | at least 25 dB | 36.0 dB | 33.5 dB | ss_hot | 8.5 dB | extracted |
| S11 at ANT, 0.1 to 2.5 GHz, stretch (sparam) | at most -12 dB | -13.4 dB | -12.3 dB | ss_hot | 0.3 dB | extracted |
| Compression at +6 dBm, worst range (compression) | at most 1 dB | 0.007 dB | 0.025 dB | ff_hot | 0.98 dB | extracted |
| Compression at +10 dBm, stretch (compression) | at most 1 dB | 0.092 dB | 0.272 dB | ff_hot | 0.73 dB | extracted |
| Fast make, registering edge to 90% (fast) | at most 45 ns | 13.3 ns | 14.6 ns | ss_cold | 30.4 ns | extracted |
| Throws routed in turn (fast) | at least 4 | 4 | 4 | every corner | 0 | extracted |
| Gentle rise, 10 to 90% (gentle) | 150 ns to 1 us | 396 ns | 302 ns and 516 ns | ff_cold and ss_hot | 152 ns | extracted |
| Gentle climb from the plateau (gentle, project row) | at least 150 ns | 371 ns | 274 ns | ff_cold | 124 ns | extracted |
| Gap in every mismatch sample (bbm, 30 samples) | at least 2 ns | | 7.55 ns | ss_hot sample 22 | 5.6 ns | extracted |
| Insertion loss in every mismatch sample (sparam, 30 samples) | at most 1.5 dB | | 1.131 dB | ss_hot sample 2 | 0.37 dB | extracted |
| Average supply power, 1 MHz select (power) | at most 200 uW | 80.5 uW | | tt only | 119 uW | extracted analog blocks, schematic sequencer |
| Hop sequence, changes routed (hops) | at least 13 | 13 | | tt only | 0 | extracted |
| Fast make after a gentle change (hops, project row) | at most 45 ns | 23.3 ns | | tt only | 21.7 ns | extracted |
| Gap over the walk from the gentle range (bbm, project row) | at least 2 ns | 7.84 ns | 7.15 ns | ff_hot | 5.2 ns | extracted |
| Sequencer bench failures, checks, reset unknowns (logic) | 0, at least 1000, 0 | 0, 628870, 0 | | Icarus | | RTL |
| Make time of one fast change through the whole extracted macro (signoff/macro.toml) | at most 45 ns | 13.9 ns | 16.1 ns | ss_cold (of tt, ss_cold, ff_hot) | 28.9 ns | the macro's reduced RC extraction |
| Core insertion loss, pt_core alone (signoff/core.toml) | at most 1.5 dB | 0.853 dB | 1.071 dB | ss_hot | 0.43 dB | extracted |
| Series driver's fast break edge (signoff/driver_series.toml) | at most 2 ns | 1.30 ns | 1.43 ns | ss_hot | 0.57 ns | extracted |
| Shunt driver's slower fast edge (signoff/driver_shunt.toml) | at most 2 ns | 0.436 ns | 0.475 ns | ss_hot | 1.53 ns | extracted |
| Pre-charge level below the arm's 10% point (signoff/bias.toml) | 20 to 50 mV | 29.0 mV | 25.8 mV and 44.4 mV | ss_cold and ss_hot | 5.6 mV | extracted |
| Model agreement, insertion loss at 2.45 GHz (model) | at most 0.2 dB | 0.009 dB | 0.020 dB | ff_cold | 0.18 dB | model against extracted |
| Model agreement at 2.40 GHz, off the fit (model, project row) | at most 0.2 dB | 0.010 dB | 0.021 dB | ff_cold | 0.18 dB | model against extracted |
| Model agreement at 2.50 GHz, off the fit (model, project row) | at most 0.2 dB | 0.007 dB | 0.019 dB | ff_cold | 0.18 dB | model against extracted |
| Behavioural view against the model deck, each throw routed by its sequencer (model, project row) | at most 0.01 dB | 0.00007 dB | 0.00013 dB | ss_hot | 0.0099 dB | model |
| Smallest hop gap, 2402 changes in both ranges (model, project row) | at least 2 ns | 8.07 ns | 7.34 ns | ff_hot | 5.3 ns | model |
| Hop changes completed (model, project row) | at least 2000 | 2402 | 2402 | every corner | 402 | model |
| Flow routing violations and unrouted nets (flow) | 0 | 0 | | slow and fast | | sky130_fd_sc_hd, routed |
| Flow worst setup slack, 5% derate (flow) | at least 0 ns | | 5.40 ns | slow | 5.40 ns | sky130_fd_sc_hd, routed |
| Flow worst hold slack, 5% derate (flow) | at least 0 ns | | 0.32 ns | fast | 0.32 ns | sky130_fd_sc_hd, routed |
| Reference top level through the stock OpenROAD flow: power-grid messages, macro supply pins apart from the grid, route violations, antenna violations, cells on the analog nets, KLayout DRC errors (integration, project rows) | 0 each | 0, 0, 0, 0, 0, 0 | | stock flow, typical | | the macro's LEF, GDS and typical Liberty view |

Every verdict was SIGNOFF PASS: signoff/macro.toml (DRC, LVS, extraction and LEF of the whole macro, and its row), signoff/core.toml (DRC, LVS, extraction, its row and the LVS layout fault), signoff/driver_series.toml, signoff/driver_shunt.toml and signoff/bias.toml (DRC, LVS, extraction and the block's row), and signoff/polethrow.toml (every locked row, the project's rows, and the five planted faults: the inverted shunt driver, the make-before-break sequencer, the narrow series break leg, the shunt ground through the substrate ring and the metal5 over the supply columns, each caught by its row). signoff/pending holds one row, the 5.9 GHz variant on SG13G2 that the specification names as later work and that is not built yet; it holds no row of the specification and no review item of the SKY130 macro. The run of 0126d73, which also writes every view with `make views` beside the sign-off runs, took 24 minutes of wall time on 8 cores and 117 CPU-minutes (108.0 user and 9.2 system, its children's times), with nothing else running. 231 tests passed, and all five faults of signoff/polethrow.toml and the core's layout fault were caught. The run of 8ce8f47, the same design but for the floating-metal rules that 0126d73 adds to the integration bench's KLayout deck (about 1 s), took 20 minutes and 98 CPU-minutes; the fault runs alone took 336 s against 259 s, so most of the difference is the machine's own spread between runs. The clean-clone run of b09fb21 just before it, the same design, took 20 minutes and 98 CPU-minutes and passed every row (its figures were not kept), but its integration fault was not caught: the bench exited non-zero when the flow stopped at its power grid, so signoff took the run as void rather than the row as failed, and 8ce8f47 makes that stop the bench's finding. The runs before took 26 minutes and 149 CPU-minutes (d0897ba), 32 minutes and 139 CPU-minutes (1964734, the configurations one after another), 23 minutes and 127 CPU-minutes (33aa3a2) and 25 minutes and 138 CPU-minutes (a8e7225). Most of the saving against d0897ba is bbm's (CPU time, below). A 2-core machine needs at least 59 minutes (117 CPU-minutes over two cores), inside the 120 minutes at which CI stops.

Against d0897ba, the RF pins' via-free first 3.4 um adds 0.01 ohm to ANT's wire (0.174 against 0.164 ohm) and 0.003 ohm to each throw's, and insertion loss at ss_hot reads 1.130 dB against 1.128 dB (1.131 dB against 1.130 dB over the mismatch samples). bbm's 20 ps step moves the gap at ff_hot from 7.155 to 7.154 ns, which now rounds to 7.15 ns. The +10 dBm compression at ff_hot reads 0.272 dB against 0.273 dB, and the behavioural view's worst error 0.00013 dB against 0.00012 dB.

Against the run before (commit 2207ade, with the synthesised sequencer and estimated loads between the blocks), the RF wires from the core to the pins cost 0.05 dB of loss at tt and ss_hot and 0.6 to 0.7 dB of S11, most of it the 37 fF of the ANT strap, and isolation is unchanged. The routed sequencer adds its port buffers and clock tree: supply power rises from 69.9 to 80.5 uW, and the fast make from 12.9 to 13.3 ns at tt and from 13.7 to 14.6 ns at ss_cold. The model's agreement read 0.045 to 0.056 dB in the runs of 1964734 to a8e7225, because the transistor side carried the macro's RF wires and the model deck did not; with the same wires in the model deck it reads 0.002 to 0.020 dB, and 0.0004 to 0.021 dB at 2.40 and 2.50 GHz, where the model is not fitted. The gentle figures move by at most 2 ns and the gaps by at most 0.01 ns.

pt_core measures 16393 um2 (pt_core.area_um2). Its RC extraction holds 138.7 fF on ANT, of which 88 fF is coupling between facing drain and source stripes to the four throws (22.0 fF each) and 51 fF is wiring to other nets, 15 fF of it to VSS where the VSS bus crosses the ANT bar on metal5. Each of RF1 to RF4 holds 53.9 fF, of which 22.0 fF is that coupling. The wiring alone is within the 80 fF budget on every node. The series arms are 216 um and the shunt arms 84 um (doc/return_loss.md).

The core carries its RF and ground currents on metal (doc/wire_resistance.md). A DC solve of Magic's RC extraction (`make layout-draw` prints it) gives the resistances below. The capacitance-only extraction joins each net into one node, so it shows none. The wiring leaves out each finger's own diffusion and contacts, about 31 ohm a 6 um finger in Magic's extraction.

| Path | Wiring | With the fingers' contacts | Budget on the wiring |
|---|---|---|---|
| ANT to RFk through the series arm | 0.73 ohm (1.30 ohm before the repair) | 3.23 ohm | at most 1 ohm |
| Shunt source to VSS | 0.46 to 0.82 ohm (185 to 523 ohm before) | 3.67 to 4.03 ohm | at most 1 ohm |

### Drawn periphery

The drivers and the bias are drawn by layout/pt_driver_series.tcl, layout/pt_driver_shunt.tcl and layout/pt_bias.tcl from the kit's device generators, with every wire drawn by the script. Devices that copy each other share one finger geometry and one orientation, with the gate poly vertical and no device rotated or mirrored, so every mirror ratio is a count of identical fingers:

| Root in pt_bias | Unit finger | Root | Copies |
|---|---|---|---|
| fast NMOS root XNF, on VBNF | nfet_01v8, 1 um by 0.5 um | 1 finger | 100 in each series driver's break leg, 50 in each shunt driver's |
| fast PMOS root XPF, on VBPF | pfet_01v8, 1 um by 0.5 um | 1 finger | 100 in each series driver's make leg, 50 in each shunt driver's |
| reference diode XNREF, 10 uA from IREF | nfet_01v8, 1 um by 1 um | 5 fingers | XN1 and XN2, 2 each (4 uA); the series driver's gentle break leg, 1 (2 uA) |
| gentle PMOS root XPG, on VBPG | pfet_01v8, 1 um by 2 um | 8 fingers | XP3, 8; the replica feed XPPR, 2 (1 uA); the series driver's gentle make leg, two stacked pairs (0.5 uA) |
| level device XNLV, on VPRE | nfet_01v8, 6 um by 0.5 um | 2 fingers | each series driver's pre-charge follower, 2 |
| replica XNRP and its cascode XNRC | nfet_01v8, 6 um by 0.15 um | 2 fingers each | the switch arms' fingers in pt_core |

Inside pt_bias each group that copies another is one row of fingers, interdigitated (common centroid for the reference diode and the gentle PMOS root), with a dummy finger at each end whose every terminal sits on its rail. The drivers' legs keep the bias finger that they copy, each row with a dummy finger at each end. The hold capacitor of each series driver and the four decoupling capacitors of pt_bias are MIMs over the devices.

| Block | Size | Area (CELL.area_um2) | Row, in its own configuration | tt | Worst | Limit |
|---|---|---|---|---|---|---|
| pt_driver_series | 32.6 by 36.8 um | 1199 um2 | IN at 50% to OUT at 10% in the fast range, into the series arm's gate | 1.30 ns | 1.43 ns at ss_hot | at most 2 ns |
| pt_driver_shunt | 17.4 by 25.8 um | 449 um2 | IN at 50% to OUT at 90% or 10%, the slower, into the shunt arm's gate | 0.436 ns | 0.475 ns at ss_hot | at most 2 ns |
| pt_bias | 71.5 by 46.8 um | 3344 um2 | follower's level at the make current below the arm's 10% point | 29.0 mV | 25.8 mV at ss_cold, 44.4 mV at ss_hot | 20 to 50 mV |

Each row's reason is in its `about` line. The drivers' limit is the smallest gate time constant Rg Cg, 2 ns at the slow corners, so the gate resistor and the arm, not the driver, set the gap and the make time. The bias row holds the pre-charge below the point by more than the copies' offsets and bounds the dead time that a deeper level adds.

### Hard macro

![Layout of polethrow](doc/polethrow_layout.png)

layout/polethrow.tcl assembles the macro from the blocks' GDS files and the flow's routed sequencer, and draws every strap between them itself. `make macro` writes build/layout/polethrow.gds and build/layout/polethrow.lef (Magic's abstract, every inner shape under an obstruction), extracts the whole macro with wire resistance and reduces it (neither file is committed). The macro measures 141.0 by 308.97 um, 43565 um2 (polethrow.area_um2).

pt_core sits on the lower edge. ANT leaves straight down from the core's centre on a 5 um strap of metal3, metal4 and metal5, and the throws leave sideways to the left and right edges on metal3 and metal4, RF1 and RF3 on the left. The core's VSS bus runs out to a VSS pin between the two throws on each side, and a metal5 strap beside the core takes it to a VSS pin above the upper throw and below the lower one. Two metal5 straps from the bus reach VSS pins on either side of ANT, so every RF pin has a VSS pin on each side. Above the core, each half holds one side's drivers in two columns: the series drivers mirrored so that their inputs face a channel of metal2 columns, the shunt drivers beside them with their outputs towards the centre. The gate lines of the upper throws reach their pins over the core's upper half on metal4, and those of the lower throws run down beside the core on metal2 and enter its lower half on metal3. Above the drivers run the bias and select tracks on metal3, then pt_bias and the sequencer side by side along the upper edge, where CLK, RST_N, SEL0, SEL1, GENTLE and IREF leave. VDD and VSS reach the drivers from metal4 columns at both sides and at the centre, tied across above the drivers on metal5.

The side columns are the macro's supply pins, so that the kit's stock power grid reaches them (Integration, below). No metal5 is drawn within 8.8 um of either side edge: Magic's abstract covers each layer with one obstruction over the bounding box of that layer's shapes, so a metal5 shape anywhere near an edge would hide the columns. The metal5 bands across the drivers and the sequencer's metal5 rails therefore come down inside that strip, onto a metal4 stub from the VDD column or a metal3 stub that passes under it to the VSS column. Magic ends a pin where a via interrupts its layer, so each via-free length of every column carries its own label: VDD is four metal4 pins of about 103 um and VSS seven of 28 to 72 um, and the core's VSS straps at the sides keep their metal5 only inside the strip. Each RF pin is a 3.4 by 5 um shape on every layer of its strap, and the VSS pins beside the RF pins are 4 to 5 um square, so a router sees them as wide metal. The first 3.4 um of each RF strap carries no via, so that each layer's pin stands on its own metal.

signoff/macro.toml lists polethrow alone with its schematic (circuits/polethrow.sp and the blocks below it, the sequencer as the flow's routed netlist), its layout and its LEF, so DRC, LVS, extraction and the LEF checks cover the whole macro. Its sign-off netlist is Magic's RC extraction reduced by layout/reduce_rc.py: wire resistance is kept on ANT, the throws and the shunts' VSS and solved onto the arms' star nodes, every other net is lumped, and each of the core's body junctions is a plain capacitor at 1.8 V reverse bias (47.3 fF on a series body, 25.3 fF on a shunt body, 192.8 fF from the deep n-wells to VSS). Its one row, macro_make, times one fast change through that netlist (benches/macro_fast.sp).

The benches of signoff/polethrow.toml simulate the blocks' own netlists, assembled by layout/assembly.py into build/layout/pt_assembly.sp: the instances of circuits/polethrow.sp, the core's well junctions as the kit's nonlinear cards, a capacitor on each line between blocks, and each RF wire as a series resistor with half its capacitance at each end. Each line's load is the capacitance that the macro's extraction holds on the net less what the blocks' own netlists hold on it. Each RF wire's resistance is the DC resistance from the macro's pin to the arms' terminals on that net less the same from the core's own pin, and its capacitance the same difference. Every locked row is therefore judged on the core's reduced RC extraction, the drivers' and bias's capacitance extractions and the routed sequencer as the kit's cell netlists, joined by these loads and wires from the macro's extraction. Only the sequencer's own wiring inside its block is left out there; the macro row sees it.

| RF wire | Resistance | Capacitance |
|---|---|---|
| ANT, from the core's centre to the lower edge | 0.174 ohm | 37.1 fF |
| RF1 and RF2 | 0.083 ohm | 10.2 fF |
| RF3 and RF4 | 0.083 ohm | 12.2 fF |

| Lines | Wire load of each |
|---|---|
| SER1 to SER4, sequencer to series drivers | 12.8 to 21.9 fF |
| SH1 to SH4, sequencer to shunt drivers | 15.5 to 16.9 fF |
| FAST | 4.4 fF |
| FASTP, FASTB, VBNG, VBPG, VPRE | 34.5 to 37.1 fF |
| VBNF, VBPF | 49.2 and 51.7 fF |
| GS1 to GS4, series driver to gate | 16.0 to 18.3 fF |
| GH1 to GH4, shunt driver to gate | 15.0 to 23.7 fF |

A DC solve of the macro's RC extraction (`python3 layout/reduce_rc.py --resistance --gates xc_,vbpf build/extracted/polethrow.spice`) gives the resistances below. The extraction takes one pin of each supply as its port: the VSS pin below RF4 on the right edge, and the middle of the upper VDD pin on the right edge (x 137.0, y 257.5 um), where a stripe of the stock grid crosses it in the integration run. Before the supply columns became pins, the VDD port was the pin at the upper right corner; those figures are given in brackets.

| Path | Wiring | With the devices' own contacts | Budget on the wiring |
|---|---|---|---|
| ANT pin to RFk pin through the series arm | 0.96 to 1.01 ohm (0.95 to 1.00 ohm before the pins' via-free lengths, 0.73 ohm in the core alone) | 3.46 to 3.50 ohm | at most 1 ohm |
| Shunt source to the VSS pin below RF4 | 0.73 ohm for RF2 and RF4, 0.62 and 1.02 ohm for RF3 and RF1 across the core (0.67 and 0.96 ohm before metal5 left the side strips) | 3.94 and 4.23 ohm | at most 1 ohm |
| Grid stripe on the right VDD column to the drivers' fast PMOS legs | 2.9 to 6.4 ohm, the farthest driver 6.4 ohm (4.1 to 7.6 ohm from the old corner pin) | 7.2 to 15.3 ohm (8.5 to 16.5 ohm) | |

The through path sits 0.01 ohm over its 1 ohm budget on RF1 and RF2, of which the ANT strap takes 0.17 ohm, and the path from RF1's shunt to the far VSS pin across the core 0.02 ohm over it; the VSS pins beside RF1 are nearer. The via-free first 3.4 um of each RF strap adds 0.01 ohm to the through path, and metal5 leaving the side strips adds 0.06 ohm on the way to the VSS pins. A wider strap lowers the resistance but adds capacitance at ANT, which costs S11 (doc/failures.md, "ANT strap capacitance"). A driver's fast leg draws about 0.4 mA while it switches, which drops at most 3 mV over the VDD wiring.

### Views

`make views` writes what an integrator needs beside the GDS and LEF, under build/views (nothing under build is committed); doc/datasheet.md lists each view with its contents.

- build/views/touchstone: five-port touchstone files of every state (each throw selected, and the all-off state that RST_N holds) at every corner, 0.1 to 7.5 GHz, from the sparam bench with `alloff=1` and `fstop=7.5G` (views/touchstone.py copies them with their corner in the header and prints the all-off isolation: 30.0 dB at tt, 27.5 dB at ss_hot).
- build/views/polethrow_slow.lib, polethrow_typical.lib and polethrow_fast.lib: Liberty views of the digital pins, which OpenSTA's write_timing_model writes from the flow's routed sequencer and SPEF at the flow's slow and fast corners and with the kit's typical cells (tt, 1.80 V, 25 C) (`make liberty`, views/liberty.sh), renamed to the macro's pins with the supply pins and the analog pins added. views/liberty.py reads and writes them with the liberty-parser package. ANT, RF1 to RF4 and IREF carry `signal_voltage_type : "analog"`, as the kit's own I/O cell libraries mark their analog pins; OpenSTA, Yosys and OpenROAD read the mark without a warning and none of them acts on it.
- views/polethrow_integration.tcl: the integration constraint file (committed, not built), which an integrator sources in an OpenROAD flow after synthesis: don't-touch on the nets at IREF, ANT and RF1 to RF4, and a routing rule for the RF nets (Integration, below).
- build/views/polethrow_pins.csv: the LEF's pins as OpenROAD reads them (`make pins`, views/pins.sh), from which doc/pin_table.py writes the datasheet's pin map.
- build/views/behavioural: the behavioural view, model/polethrow_model.sp, with the arm cards that the model bench fits at each corner, the compiled arm model and the sequencer for d_cosim (doc/model.md, "Behavioural view").

tests/test_views.py reads each Liberty view back with OpenSTA and Yosys and the LEF with OpenROAD, checks the pins against the .subckt line and the layout script, and shows that each tool refuses a garbled copy. The sparam bench also takes the board's side: a ground-return inductance from VSS to the board (lgnd) and a pad capacitance at ANT (cpad), both 0 by default, the specification's condition. `make ground-sweep` finds 0.57 nH as the largest shared inductance that holds 25 dB of isolation at every corner (ss_hot binds), and `make pad-sweep` 22 fF as the largest ANT pad that keeps S11 within -12 dB at ss_hot (doc/datasheet.md, "Board: ground return and pads").

### Integration

The macro drops into the kit's stock OpenROAD flow. The integration bench of signoff/polethrow.toml (integration/run.sh, also `make integration`) runs it as an integrator would: a reference top level (integration/pt_integration.sv) holds the macro beside three sky130_fd_sc_hd flip-flops that register SEL0, SEL1 and GENTLE, with CLK, RST_N, IREF, ANT and RF1 to RF4 on top-level pins, through the stock flow (platform sky130hd with its own pdn.tcl) from synthesis to the merged GDS. It takes the macro's LEF, GDS and typical Liberty view from build, and sources views/polethrow_integration.tcl after synthesis (POST_SYNTH_TCL). Its project rows hold each figure at 0:

| Row | Figure |
|---|---|
| integration_pdn | warnings and errors of the stock power-grid step |
| integration_supply_pins | macro supply pins that the flow's power-grid check (check_power_grid on VDD and VSS) finds apart from the grid after routing |
| integration_route | detailed-route violations |
| integration_antennas | antenna violations (check_antennas) |
| integration_analog_nets | cells other than the macro on the nets at IREF, ANT and RF1 to RF4 in the final netlist |
| integration_drc | errors of KLayout's sky130A deck (sky130A_mr.drc with its front-end, back-end, off-grid and floating-metal rules; the seal-ring rules are off, a block has no seal ring) on the merged GDS, on one thread, with the top level's pins copied from the pin datatype to the drawing one |

The bench also prints each RF net's routed widths and layers, and buffers the ports again without the constraint file to show what the Liberty views' analog mark does: the flow then puts a clkdlybuf4s50_1 on IREF, because OpenROAD's resizer ignores the mark, so the constraint file's don't-touch is what keeps IREF clear. The RF nets' routing rule is 3 um on metal3 to metal5 with wide-metal spacing; 4 and 5 um rules left throws on minimum-width detours, because the router lands a wire on a pin at its own track points. The planted fault macro_metal5_over_supply_columns draws the VDD band's metal5 out to the side columns again, and the power-grid step stops with "VDD on met4 is blocked by obstructions on met5" (integration_pdn). tests/test_macro_lef.py holds the LEF against the stock grid's stripes (at least two of each supply at every placement, six VDD and seven VSS here) and the RF pins against metal3's wide-metal width, and tests/test_integration.py the bench's netlist and DRC readers against the cases in tests/cases/integration.

### CPU time

One run of each bench at tt took the following CPU time on the reduced RC core and the drawn periphery, timed with `/usr/bin/time signoff sim signoff/polethrow.toml BENCH --corner tt --samples 0` on this project's machine on 2026-12-22, with the eight benches running side by side on eight cores. hops took 29 CPU-minutes before it was solved with KLU, device bypass and a reltol of 1e-3, which moved its make time by 0.003 ns. The drawn periphery's merged extraction costs bbm 36 s against 31 s on the schematic drivers, and gentle 177 s against 140 s, timed side by side. The fast and power figures on the routed sequencer, the flow in the build, the macro's build and signoff/macro.toml were timed the same way on 2026-12-23, one run at a time. The model bench with the behavioural check was timed at tt in the same way later that day, and the views and the two sweeps with `time make TARGET JOBS=4`, their CPU time being user and system time over every corner. In CI on eight cores, hops took 13 minutes of wall time at tt beside the other benches, and it starts first. On 2026-12-23 bbm moved to KLU, device bypass and a 20 ps largest step, which took its CPU time at tt from 36.7 s to 16.4 s (one run each, the machine shared with two other runs). Its 30-sample runs at ss_cold and ss_hot and its five corners, run before and after on the same samples, moved no gap by more than 0.02 ns (worst of 30 at ss_hot 7.555 ns before and 7.554 ns after, at ff_hot 7.155 and 7.154 ns) and routed every throw in every run, and their CPU time fell from 34.9 to 13.9 minutes. The integration bench was timed with `/usr/bin/time signoff sim signoff/polethrow.toml integration --corner tt` the same day.

| Bench | What it runs | CPU time at tt |
|---|---|---|
| hops | the macro with its sequencer, twelve fast changes, a gentle one and a fast one, 3 us | 5.6 min |
| compression | bias, drivers and core, three levels in each range | 3.4 min |
| gentle | bias, drivers and core, one gentle break and make | 3.3 min |
| fast | the macro with its routed sequencer, four fast changes, 230 ns | 2.3 min (2.1 min on the synthesised sequencer) |
| power | the blocks with the routed sequencer's cells, select at 1 MHz, 2 us | 3.4 min (2.1 min on the synthesised sequencer) |
| flow | the kit's OpenROAD flow on the sequencer under signoff, which also checks that its routed netlist is the built one | 1.6 min |
| flow in the build (`make build`) | the same flow, whose routed netlist and GDS every bench and the macro use | 2.1 min (1.2 min wall) |
| macro (`make macro`) | Magic's drawing and DRC of the macro, its RC extraction and match, the reduction, and the benches' assembly | 1.2 min |
| signoff/macro.toml | DRC, LVS, extraction and LEF checks of the whole macro, and one fast change through its reduced RC extraction at tt, ss_cold and ff_hot (about 2 min each) | 6.0 min |
| model | transistor fit runs, the model's own runs at 2.40, 2.45 and 2.50 GHz, the behavioural view's check, and a 3.09 ms hop sequence of 2402 changes on the model with the sequencer in Icarus | 1.2 min (0.5 of it system time) |
| bbm | bias, drivers and core, the fast walk from the gentle range | 16 s (37 s before KLU and the 20 ps step) |
| integration | the reference top level through the stock OpenROAD flow, and KLayout's deck on one thread | 1.0 min (59 s wall) |
| integration fault (faults) | Magic's drawing of the patched macro, then the integration bench, which stops at the power grid | about 15 s |
| sparam | bias, drivers and core, four selections | 10 s |
| views (`make views`, in CI beside the sign-off runs) | the Liberty views and pin map (2 s each), sparam at five corners with the all-off state to 7.5 GHz, and the model bench at five corners | 8.7 min (3.4 min wall on 4 cores) |
| ground-sweep (`make ground-sweep`, outside CI) | sparam at five corners and eleven inductances | 6.2 min |
| pad-sweep (`make pad-sweep`, outside CI) | sparam at five corners and fifteen pad capacitances | 7.9 min |
| logic | sequencer bench in Icarus | 2 s |
| layout (make layout, outside CI) | Magic's drawing and DRC of the four blocks, the core's RC extraction and its reduction, the periphery's extraction with merged fingers, and the drawn checks of the four configurations; in CI `make build` draws and extracts the blocks and each block's own configuration makes the drawn checks | 59 s (38 s wall) |
| signoff/bias.toml | DRC, LVS, extraction and the pre-charge row at five corners | 21 s |
| signoff/driver_series.toml | DRC, LVS, extraction and the break row at five corners | 22 s |
| signoff/driver_shunt.toml | DRC, LVS, extraction and the edge row at five corners | 12 s |
| layout fault, ring (faults) | `make layout-draw` on the patched script, then sparam at five corners | about 1 min |
| driver faults (faults) | `make layout-draw-pt_driver_shunt` or `-pt_driver_series` on the patched script, then sparam or the model bench at five corners | about 1 and 5 min |

## Getting started

On a fresh machine of this project's kind (SKY130 under $PDK_ROOT, ngspice, Magic, Netgen, KLayout, Yosys, Icarus Verilog, OpenVAF, the OpenROAD flow under $FLOW_HOME and Python 3), two commands set up and run what you need. Each installs the Python packages that the measurements import and builds the sequencer netlist and the extracted core first.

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
| `make gentle-mc` | 30-sample gentle runs at ff_cold, ss_hot and ff_hot, the corners that bound the climb, the rise and the turn-off, outside CI (`JOBS=4` cores) |
| `make crossings` | sparam, bbm, gentle and compression at the six crossings of benches/crossings.toml, outside CI |
| `make compression-sweep` | compression from 0 to 14 dBm in 2 dB steps at tt, ss_hot and ff_hot, two levels a run, then doc/compression_level.png from doc/plot_compression.py, outside CI (`JOBS=4` cores) |
| `make test` | the Liberty views and the pin map, pytest on the measurement code, the views and the integration bench's readers, then the sequencer bench in Icarus |
| `make views` | every view under build/views: the Liberty views, the pin map, the touchstone files of every state at every corner (sparam) and the behavioural view with its cards at every corner (model bench) |
| `make liberty` | the Liberty views of the digital pins at the slow, typical and fast corners, from OpenSTA |
| `make integration` | the reference top level through the kit's stock OpenROAD flow with the macro's views and the integration constraint file, and KLayout's sky130A deck on its merged GDS (integration/run.sh) |
| `make pins` | the LEF read back by OpenROAD, and the pin map build/views/polethrow_pins.csv |
| `make ground-sweep` | sparam at every corner with a ground-return inductance from 0 to 1 nH, then doc/ground_inductance.png and the largest that holds 25 dB, from doc/plot_board.py, outside CI (`JOBS=4` cores) |
| `make pad-sweep` | sparam at every corner with a pad capacitance at ANT from 0 to 200 fF, then doc/ant_pad.png and the largest that keeps S11 within -12 dB, from doc/plot_board.py, outside CI (`JOBS=4` cores) |
| `make layout` | draws pt_core with layout/pt_core.tcl in Magic, extracts it with wire resistance, prints its wiring resistance and reduces it (layout/reduce_rc.py); draws pt_driver_series, pt_driver_shunt and pt_bias with their scripts, extracts their capacitance and merges their fingers; then runs DRC and LVS with netgen through `signoff run --only drawn` on the four block configurations. `make layout-draw-CELL` draws and extracts one periphery block |
| `make macro` | assembles the macro with layout/polethrow.tcl (GDS and LEF), extracts it with wire resistance through signoff/macro.toml and reduces it (layout/reduce_rc.py), after the routed sequencer and the blocks; `make build` then writes the benches' assembly (layout/assembly.py) |
| `make reduction-check` | sparam at tt and ss_hot on the reduced core and on Magic's own RC extraction, outside CI (doc/wire_resistance.md) |
| `make logic` | the sequencer bench, then the OpenROAD flow of the sequencer at the slow and fast corners (flow/run.sh, in build/flow); `make build` runs the same flow and writes the routed netlist and GDS that the benches and the macro use |
| `make model` | compiles model/pt_arm.va with OpenVAF, then runs the model bench at tt: the fit on the extracted core, drivers and bias, the insertion loss comparison and the hop sequence (doc/model.md) |
| `make signoff` | `signoff run` on signoff/polethrow.toml |

## Sign-off

The project needs the `signoff` command, which judges every locked row of the specification at its corners and prints one verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which CI prints. CI runs `signoff run` on every configuration in signoff/:

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/polethrow.toml | models | every locked row of the specification, from the project's copy of the locked limits (signoff/polethrow.limits.toml), and the project's own rows |
| signoff/macro.toml | analog | polethrow alone, drawn: DRC, LVS and extraction of the whole macro with its routed sequencer, its LEF, and the make time of one fast change through its reduced RC extraction (at most 45 ns) at tt, ss_cold and ff_hot |
| signoff/core.toml | analog | pt_core alone: DRC, LVS, extraction and its insertion loss at 2.45 GHz (at most 1.5 dB) at every corner |
| signoff/driver_series.toml | analog | pt_driver_series alone: DRC, LVS, extraction and its fast break edge into the series arm's gate (at most 2 ns) at every corner |
| signoff/driver_shunt.toml | analog | pt_driver_shunt alone: DRC, LVS, extraction and its fast edges into the shunt arm's gate (at most 2 ns) at every corner |
| signoff/bias.toml | analog | pt_bias alone: DRC, LVS, extraction and the gentle pre-charge level against the arm's 10% point (20 to 50 mV below it) at every corner |

Every analog block is drawn. Every bench that holds the core simulates a lumped reduction of Magic's RC extraction (layout/reduce_rc.py), in which each arm's fingers are merged into one device on star nodes, each net's wire resistors are solved exactly onto its pins and those nodes, and every capacitance is kept. It holds resistance and capacitance, no inductance and no substrate resistance. The drivers and the bias carry no RF current, so the benches simulate their capacitance extraction, with each group of parallel fingers merged into one device by the same script. The lines between blocks and the RF wires to the pins come from the assembled macro's extraction (layout/assembly.py), the sequencer is the flow's routed netlist of kit cells, and signoff/macro.toml checks the whole macro on its own reduced RC extraction.

polethrow has no feedback amplifier and no self-biased block, so no stability or start-up row applies. The bias mirror is fed from the IREF pin and starts with the reference current. The sequencer's flip-flops start in an arbitrary state, so RST_N must be asserted at power-up and held low until VDD and IREF have stood at their levels for at least 5 us, by when every bias root has settled and every shunt arm is on (doc/datasheet.md, "Power-up and reset"). The reset test and the first make after reset cover the state that reset then holds.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | ranges, timing, RF figures of every state, pins and pin map, digital timing, views, integration into an OpenROAD flow, ground return and ESD pad, supply |
| doc/design_review.rst | the failing cases found in the plan, their fixes and the runs that cover them |
| doc/failures.md | design failures met, with cause and fix |
| doc/crossings.md | the blocks' shortest benches at the crossings outside the locked corners |
| doc/gentle_dwell.md | the gentle make, its climb, and the 30-sample gentle runs that check the 128-cycle dwell |
| doc/return_loss.md | the trades that brought S11 at ANT under -12 dB on the extracted core |
| doc/wire_resistance.md | the core's VSS bus and stacked wiring, its resistances, the reduced sign-off netlist against Magic's RC extraction, and the ring fault |
| doc/model.md | the Verilog-A arm model, its fit, its agreement with the transistors on and off the carrier, the hop sequences and the behavioural view |

## Pins

| Pin | Direction | Function |
|---|---|---|
| ANT | RF | Common port, 50 ohm, DC at VSS through 31 kohm |
| RF1 to RF4 | RF | Throws, 50 ohm, DC at VSS through 31 kohm |
| SEL0, SEL1 | input | Throw select (0 is RF1), synchronous to CLK |
| GENTLE | input | Range, 0 fast, 1 gentle, sampled with SEL |
| CLK | input | 100 MHz clock |
| RST_N | input | Asynchronous reset, active low. Assert it at power-up and hold it for at least 5 us after VDD and IREF reach their levels |
| IREF | input | 10 uA reference current, sunk by the macro |
| VDD | supply | 1.62 to 1.98 V, analog and logic |
| VSS | ground | Substrate and logic ground |

Apply no DC to the RF pins. Couple to them through capacitors.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file |
| logic/ | the sequencer in SystemVerilog, its testbench, its d_cosim wrapper, and the build that writes the flow's routed netlist as kit cells |
| flow/ | the script, configuration and pin placement that take the sequencer through the kit's OpenROAD flow, and the check of the routed GDS's pins |
| model/ | the Verilog-A arm model, its decks, its fit, the model bench with the hop sequences, and the behavioural view |
| layout/ | the Magic Tcl scripts that draw pt_core, the drivers, the bias and the assembled macro (layout/polethrow.tcl), their shared procedures (layout/common.tcl), the reduction of the extractions (layout/reduce_rc.py) and the benches' assembly (layout/assembly.py) |
| benches/ | ngspice decks and the scripts that read their waveforms |
| views/ | the scripts that write the Liberty views (OpenSTA), read the LEF back (OpenROAD) and collect the touchstone views, and the integration constraint file |
| integration/ | the reference top level, its stock-flow configuration and the script that runs it and reads its reports |
| measure/ | S-parameter, envelope and hop-gap measurements (Python) |
| tests/ | tests of the measurements, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the corners and simulator settings that the four block configurations share (signoff/common/blocks.toml), the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and records, with the scripts that draw their plots |
