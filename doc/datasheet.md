# polethrow datasheet

polethrow is a reflective SP4T antenna-select switch for 2.4 GHz, built as a SKY130 hard macro. ANT is routed to one of RF1 to RF4 through a series nfet_01v8 arm in deep n-well, while every other throw is grounded by its shunt arm. Gate and body of every arm float through res_high_po resistors. A break-before-make sequencer moves the switch on a 100 MHz clock in one of two ranges.

Every figure on this page comes from the extracted switch core (pt_core, drawn in Magic, extracted with wire resistance and reduced as doc/wire_resistance.md describes) and the drawn drivers and bias (capacitance extraction, fingers merged), with the sequencer as the flow's routed netlist of kit cells (the cells' schematics, without the wiring inside the sequencer) and the lines between blocks and the RF wires to the pins from the assembled macro's extraction, in the `signoff run signoff/polethrow.toml` that `.ci/run` made on a clean clone of commit 0126d73 on 2026-12-23, from the bench named beside it, unless another run is named. The views, the digital timing, the ground-return and pad sweeps and the model's figures name their own runs of 2026-12-23. Figures from the Verilog-A arm model (doc/model.md) are marked as model figures, fitted at each corner to the same extracted netlists. Every figure is untrimmed.

## Ranges

| Range | GENTLE | Dwell from break to make | Make, registering edge to 90% of the envelope | Envelope rise, 10 to 90% |
|---|---|---|---|---|
| fast | 0 | 1 cycle (10 ns) | 13.3 ns at tt, 14.6 ns at worst | not measured |
| gentle | 1 | 128 cycles (1.28 us) | about 1.3 us plus the rise | 396 ns at tt, 302 to 516 ns over corners |

In the fast range the old series arm turns off and the old shunt arm turns on at the edge that registers SEL. One cycle later the new shunt arm turns off and the new series arm turns on. In the gentle range the old shunt arm turns on one cycle before the make, and a follower pre-charges the new series gate to just below a replica of the arm's conduction point, and a make leg of about 0.5 uA carries it through the conduction window, so the new throw's envelope climbs over a few hundred nanoseconds. The break leg carries 2 uA. When the range changes from gentle to fast, FAST rises at the registering edge and the break follows one edge later, so the make comes two edges after the registering edge. When the range changes from fast to gentle, FAST falls at the registering edge together with the old series arm's input, so the old throw breaks at the fast range's rate and only the new throw's make is gentle.

## Timing

| Symbol | Quantity | Value |
|---|---|---|
| f_CLK | clock frequency | 100 MHz |
| t_make,fast | registering edge to 90% of the new envelope, fast range | 13.3 ns at tt, 14.6 ns at ss_cold (fast); 13.9 ns at tt, 16.1 ns at ss_cold through the whole extracted macro (signoff/macro.toml) |
| t_gap | old throw at 10% to new throw at 10%, fast range | 7.84 ns at tt, 7.15 ns at ff_hot (bbm); 7.55 ns worst of 30 samples at ss_hot (bbm) |
| t_off,gentle | break to the old series drive below 0.2 V, change within the gentle range | 455 ns at tt, 504 ns at ff_hot (gentle) |
| t_fall,gentle | old throw's envelope, 90 to 10% of its way down, change within the gentle range | 95 ns at tt, 70 to 121 ns over corners (gentle) |
| t_rise,gentle | 10 to 90% of the new envelope, gentle range | 396 ns at tt, 302 ns at ff_cold, 516 ns at ss_hot (gentle); 270 to 593 ns over 90 mismatch samples at ff_cold, ss_hot and ff_hot (doc/gentle_dwell.md) |
| t_make,after gentle | first fast change after a gentle one | 23.3 ns at tt (hops) |
| t_gap,hops | smallest gap over 2402 changes of a random hop sequence in both ranges, model | 8.07 ns at tt, 7.34 ns at ff_hot (model) |

SEL and GENTLE are sampled on the rising edge of CLK and ignored while a change is in progress.

### Power-up and reset

RST_N must be asserted at power-up, because the sequencer's flip-flops start in an arbitrary state. Some of those states never make the selected throw or never accept a change, and some hold two series arms, or one throw's series and shunt arms, on together until the next change. Hold RST_N low until VDD and the 10 uA into IREF have stood at their levels for at least 5 us. Until the bias has settled the shunt arms are not all on, and a make from a reset released earlier is slower than t_make,fast.

After that time every series arm is off and every shunt arm is on while RST_N is low. The first edge after the release makes the selected throw without a break, in one edge rather than the two of a change.

With VDD ramped from 0 in 10 ns, 10 uA into IREF and RST_N held low, every bias root (VBNF, VBPF, VBNG, VBPG and the pre-charge level VPRE) comes within 20 mV of its level 1.54 us after the start of the ramp at tt, 2.07 us at ss_cold and 1.11 us at ff_hot. VPRE, charged by about 1 uA into 1 pF, is the last. The shunt gates come within 20 mV of VDD after 0.43, 0.57 and 0.29 us, and the series gates stay below 0.14 V. With RST_N released 5 us after the start of the ramp, the selected throw's envelope reaches 90% 3.26 ns after the first edge at tt, 4.50 ns at ss_cold and 3.29 ns at ff_hot, with 0.91 to 0.96 dB of insertion loss. ss_hot and ff_cold were not run. The 5 us hold is 2.4 times the slowest settling seen, at ss_cold, where VPRE stands highest (1.38 V). These figures come from one power-up run at each of the three corners outside CI, on the benches' assembly of commit 8bde6e7's build (the extracted analog blocks, with the sequencer as its kit cells' schematics).

## RF performance

| Figure | tt | Worst over corners | Limit |
|---|---|---|---|
| Insertion loss, ANT pin to the selected throw's pin, 2.45 GHz (sparam) | 0.907 dB | 1.130 dB at ss_hot | at most 1.5 dB |
| Throw-to-throw isolation, 2.45 GHz (sparam) | 36.0 dB | 33.5 dB at ss_hot | at least 25 dB |
| S11 at ANT, worst from 0.1 to 2.5 GHz (sparam) | -13.4 dB | -12.3 dB at ss_hot | stretch, at most -12 dB |
| Compression at +6 dBm, worst range (compression) | 0.007 dB | 0.025 dB at ff_hot | at most 1 dB |
| Compression at +10 dBm, worst range (compression) | 0.092 dB | 0.272 dB at ff_hot | stretch, at most 1 dB |

Over 30 mismatch samples at ss_cold and ss_hot the insertion loss stays at or below 1.131 dB. The RF figures are taken at the macro's pins, so they hold the wires from the core to the pins (0.17 ohm and 37 fF on ANT, 0.08 ohm and 10 to 12 fF on each throw). Every bench here, compression too, simulates the blocks' own netlists with the body junctions' nonlinear cards, joined by those wires and by the lines' loads from the macro's extraction.

Compression grows with the input level as the plot below shows, from `make compression-sweep` (two levels a run of the compression bench) of commit 810156c on 2026-12-22, on the same netlists as the CI run. Its +6 and +10 dBm runs read the same figures as CI. It reaches 1 dB only at ff_hot near +14 dBm (1.17 dB fast, 1.26 dB gentle), and stays at 0.85 dB at tt and 0.62 dB at ss_hot at +14 dBm.

### Every state

While RST_N is low, once the bias has settled after power-up (Power-up and reset, above), every series arm is off and every shunt arm is on (the all-off state). `make views` writes the five-port touchstone files of that state and of each throw selected at every corner, 0.1 to 7.5 GHz in 50 MHz steps, fast range (below). Isolation from ANT to each throw in the all-off state at 2.45 GHz, from the sparam bench's run in `make views` of commit c64e1a8:

| Corner | ANT to RF1 | ANT to RF2 | ANT to RF3 | ANT to RF4 |
|---|---|---|---|---|
| tt | 30.04 dB | 30.33 dB | 30.02 dB | 30.33 dB |
| ss_cold | 29.94 dB | 30.23 dB | 29.92 dB | 30.23 dB |
| ss_hot | 27.50 dB | 27.71 dB | 27.49 dB | 27.71 dB |
| ff_cold | 32.42 dB | 32.83 dB | 32.40 dB | 32.83 dB |
| ff_hot | 29.11 dB | 29.36 dB | 29.10 dB | 29.36 dB |

The gentle range reads within 0.001 dB of the fast range's loss, isolation and S11 (sparam with fast=0 at tt and ss_hot, one run each at commit c64e1a8), so the views hold for both ranges. At every corner this reads about 6 dB below the throw-to-throw isolation of a selected state (36.0 dB at tt, 33.5 dB at ss_hot). Both paths cross one off series arm. In the all-off state no arm terminates ANT, so ANT carries the source's open-circuit voltage, twice the voltage at a terminated ANT.

![Every state at tt](sparameters_states_tt.png)

![S-parameters at tt](sparameters_tt.png)

![Fast range walk at tt](fast_walk_tt.png)

![Gentle make at every corner](gentle_make.png)

![Compression against input level](compression_level.png)

![Arm model against the transistors at tt](model_fit_tt.png)

![Assembled macro, 141 by 309 um](polethrow_layout.png)

![Drawn switch core](pt_core_layout.png)

![Drawn series driver](pt_driver_series_layout.png)

![Drawn shunt driver](pt_driver_shunt_layout.png)

![Drawn bias](pt_bias_layout.png)

The S-parameter, walk and gentle plots are written by doc/plot_datasheet.py from the sparam, fast and gentle runs of that CI run, and the model plot by the same script from its model run at tt. doc/plot_compression.py writes the compression plot from `make compression-sweep`, and doc/plot_layout.py each layout from the GDS that `make layout` writes (`--gds build/layout/CELL.gds --output doc/CELL_layout.png`).

## Behavioural model

model/pt_arm.va models each arm as an admittance that follows a gate state, fitted at each corner by the model bench to the extracted core, drivers and bias (doc/model.md). It is linear in its RF terminals and leaves out the couplings between throws. The model deck carries the macro's RF wires, as the transistor deck does. The figures below come from the model bench's run in `make views` of commit c64e1a8, the same bench that signoff/polethrow.toml runs. The model is fitted at 2.45 GHz, so its errors at 2.40 and 2.50 GHz show how it predicts off the carrier.

| Corner | Insertion loss, transistors | Insertion loss, model | Loss error at 2.40, 2.45, 2.50 GHz | Isolation error at 2.40, 2.45, 2.50 GHz | Smallest hop gap, model |
|---|---|---|---|---|---|
| tt | 0.907 dB | 0.915 dB | 0.010, 0.009, 0.007 dB | 0.32, 0.32, 0.33 dB | 8.07 ns |
| ss_cold | 0.922 dB | 0.924 dB | 0.004, 0.002, 0.0004 dB | 0.39, 0.39, 0.39 dB | 8.73 ns |
| ss_hot | 1.128 dB | 1.130 dB | 0.004, 0.002, 0.001 dB | 0.15, 0.15, 0.15 dB | 7.92 ns |
| ff_cold | 0.741 dB | 0.761 dB | 0.021, 0.020, 0.019 dB | 0.53, 0.53, 0.53 dB | 8.07 ns |
| ff_hot | 0.974 dB | 0.987 dB | 0.015, 0.013, 0.012 dB | 0.07, 0.07, 0.07 dB | 7.34 ns |

The loss errors are project rows at every corner (model_agreement at 2.45 GHz, locked, and model_agreement_2g40 and model_agreement_2g50, at most 0.2 dB each). The isolation error comes from the couplings between throws, which the model leaves out. The fast edges of the model agree with the transistors within 0.21 ns at every corner, and the gentle edges within 48 ns. The behavioural view (Views, above) reads the model deck's loss within 0.00012 dB at every corner (project row behavioural_view, at most 0.01 dB), with its sequencer routing each throw in turn.

## Sequencer

pt_sequencer is 118 cells of sky130_fd_sc_hd with devices after the kit's OpenROAD flow (flow/run.sh, a 50 by 50 um die): 19 flip-flops, a clock gate, a clock tree of six clkbuf_1 and 15 buf_1 port buffers. The benches and the macro simulate this routed netlist. With a 100 MHz clock, inputs and outputs 2 ns from the clock and a 5% derate, it routes with no violation, and the worst setup slack is 5.40 ns (ss, 100 C, 1.60 V) and the worst hold slack 0.32 ns (ff, -40 C, 1.95 V) (flow).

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

Couple the RF pins through capacitors, because each carries a DC path to VSS.

### Pin map

The LEF's pins as OpenROAD reads them back (`make pins`). ANT leaves at the middle of the lower edge on metal3, metal4 and metal5, RF1 and RF3 on the left edge and RF2 and RF4 on the right on metal3 and metal4, each between two VSS pins on metal3 so that a coplanar ground can land on both sides. Every RF pin is at least 3.4 um deep, so a router treats it as wide metal. The digital pins and IREF leave on metal2 at the upper edge, and two metal5 VSS straps stand either side of ANT. VDD and VSS run up both side edges as metal4 columns, VSS at 0.4 to 2.4 um from the edge and VDD at 3.0 to 5.0 um, split into pins at their via rows, with no metal5 within 8.8 um of either side edge, so that a power grid's metal5 stripes reach them (Integration, below).

<!-- pin map: written by doc/pin_table.py from build/views/polethrow_pins.csv (make pins) -->

The macro measures 141.00 by 308.97 um. Each shape is given by its centre from the macro's lower-left corner, its layer and its size, as the LEF gives it.

| Pin | Direction | Use | Layer | Centre x, y (um) | Size (um) | Edge it touches |
|---|---|---|---|---|---|---|
| ANT | inout | analog | met3 | 70.50, 1.70 | 5.00 by 3.40 | lower |
| ANT | inout | analog | met4 | 70.50, 1.70 | 5.00 by 3.40 | lower |
| ANT | inout | analog | met5 | 70.50, 1.80 | 5.00 by 3.60 | lower |
| RF1 | inout | analog | met3 | 1.70, 93.24 | 3.40 by 5.10 | left |
| RF1 | inout | analog | met4 | 1.70, 93.24 | 3.40 by 5.10 | left |
| RF2 | inout | analog | met3 | 139.30, 93.24 | 3.40 by 5.10 | right |
| RF2 | inout | analog | met4 | 139.30, 93.24 | 3.40 by 5.10 | right |
| RF3 | inout | analog | met3 | 1.70, 71.65 | 3.40 by 5.10 | left |
| RF3 | inout | analog | met4 | 1.70, 71.65 | 3.40 by 5.10 | left |
| RF4 | inout | analog | met3 | 139.30, 71.65 | 3.40 by 5.10 | right |
| RF4 | inout | analog | met4 | 139.30, 71.65 | 3.40 by 5.10 | right |
| SEL0 | input | signal | met2 | 31.07, 307.97 | 0.30 by 2.00 | upper |
| SEL1 | input | signal | met2 | 41.19, 307.97 | 0.30 by 2.00 | upper |
| GENTLE | input | signal | met2 | 50.85, 307.97 | 0.30 by 2.00 | upper |
| CLK | input | clock | met2 | 10.83, 307.97 | 0.30 by 2.00 | upper |
| RST_N | input | signal | met2 | 20.95, 307.97 | 0.30 by 2.00 | upper |
| IREF | input | analog | met2 | 56.50, 282.87 | 0.30 by 52.20 | upper |
| VDD | inout | power | met4 | 4.00, 152.78 | 2.00 by 102.67 | none |
| VDD | inout | power | met4 | 4.00, 257.51 | 2.00 by 102.92 | upper |
| VDD | inout | power | met4 | 137.00, 152.78 | 2.00 by 102.67 | none |
| VDD | inout | power | met4 | 137.00, 257.51 | 2.00 by 102.92 | upper |
| VSS | inout | ground | met3 | 2.50, 82.44 | 5.00 by 5.00 | left |
| VSS | inout | ground | met3 | 2.00, 98.44 | 4.00 by 4.00 | left |
| VSS | inout | ground | met3 | 2.00, 66.44 | 4.00 by 4.00 | left |
| VSS | inout | ground | met3 | 138.50, 82.44 | 5.00 by 5.00 | right |
| VSS | inout | ground | met3 | 139.00, 98.44 | 4.00 by 4.00 | right |
| VSS | inout | ground | met3 | 139.00, 66.44 | 4.00 by 4.00 | right |
| VSS | inout | ground | met5 | 59.00, 40.13 | 6.00 by 80.25 | lower |
| VSS | inout | ground | met5 | 82.00, 40.13 | 6.00 by 80.25 | lower |
| VSS | inout | ground | met4 | 1.40, 134.28 | 2.00 by 68.08 | none |
| VSS | inout | ground | met4 | 1.40, 205.08 | 2.00 by 71.64 | none |
| VSS | inout | ground | met4 | 1.40, 259.68 | 2.00 by 27.68 | none |
| VSS | inout | ground | met4 | 1.40, 292.01 | 2.00 by 33.91 | upper |
| VSS | inout | ground | met4 | 139.60, 134.28 | 2.00 by 68.08 | none |
| VSS | inout | ground | met4 | 139.60, 205.08 | 2.00 by 71.64 | none |
| VSS | inout | ground | met4 | 139.60, 277.40 | 2.00 by 63.13 | upper |

<!-- end of pin map -->

### Digital timing

Setup and hold of the digital inputs against the rising edge of CLK, from the Liberty views that OpenSTA writes from the flow's routed sequencer and its SPEF (`make liberty`, from the same routed sequencer as commit c64e1a8; the typical view was added without a change to the sequencer). The slow corner is the kit's ss, 100 C, 1.60 V cells, the typical corner tt, 25 C, 1.80 V and the fast corner ff, -40 C, 1.95 V. The figures are at the macro's pins under a propagated clock, and they leave out the macro's own straps from the pins to the sequencer, which are not in the flow's SPEF. RST_N's figures are its recovery and removal against CLK, for the release of reset.

| Pin | Setup, slow | Hold, slow | Setup, typical | Hold, typical | Setup, fast | Hold, fast | Capacitance, slow |
|---|---|---|---|---|---|---|---|
| SEL0 | 1.94 ns | -0.19 ns | 0.93 ns | -0.06 ns | 0.58 ns | -0.02 ns | 2.5 fF |
| SEL1 | 1.92 ns | -0.18 ns | 0.92 ns | -0.06 ns | 0.58 ns | -0.04 ns | 2.6 fF |
| GENTLE | 1.70 ns | -0.04 ns | 0.74 ns | 0.01 ns | 0.44 ns | 0.01 ns | 2.8 fF |
| RST_N (recovery, removal) | 1.65 ns | 0.70 ns | 0.92 ns | 0.35 ns | 0.64 ns | 0.18 ns | 2.6 fF |

Each figure is the larger of the rising and falling input's. CLK's capacitance is 6.8 fF at the slow corner, 6.9 fF at the typical and 7.0 fF at the fast, and the views carry the clock tree's insertion delay (0.59 to 1.45 ns at the slow corner, 0.34 to 0.80 ns at the typical) in the setup and hold figures. Inside the sequencer the slow corner's shortest clock period is 4.17 ns (2.08 ns at the typical corner, 1.33 ns at the fast), against the 10 ns of the 100 MHz clock. Within the flow's own constraint (inputs 2 ns after the clock, a 5% derate) the worst setup slack is 5.40 ns and the worst hold slack 0.32 ns (flow). These figures are OpenSTA's, from the kit's cell Liberty files and the flow's SPEF; no transistor simulation checks them. signoff judges the switch by its rows and reads no Liberty of the macro (its locked configuration sets no_liberty), and tests/test_views.py reads the views back with OpenSTA and Yosys and times each input in OpenSTA against the figure written.

ANT, RF1 to RF4 and IREF carry `signal_voltage_type : "analog"` in every view, as the kit's own I/O cell libraries mark their analog pins. OpenSTA, Yosys and OpenROAD read the mark without a warning and none of them acts on it, so the integration constraint file (Integration, below) is what keeps buffers off those nets.

## Views

| View | File | Written by | What it holds |
|---|---|---|---|
| Layout | build/layout/polethrow.gds | `make macro` | the whole macro, checked by signoff/macro.toml |
| Abstract | build/layout/polethrow.lef | `make macro` (Magic), read back by `make pins` (OpenROAD) | outline, pins with direction and use, obstructions |
| Pin map | build/views/polethrow_pins.csv | `make pins` | each pin shape's layer, centre and size, the table above |
| Timing | build/views/polethrow_slow.lib, polethrow_typical.lib, polethrow_fast.lib | `make liberty` (OpenSTA) | setup and hold of SEL0, SEL1, GENTLE and RST_N against CLK, pin capacitances, the RF and IREF pins marked analog without timing, and the supply pins |
| S-parameters | build/views/touchstone/polethrow_CORNER_STATE.s5p | `make views` | five-port, ports 1 ANT and 2 to 5 RF1 to RF4, 50 ohm, 0.1 to 7.5 GHz; STATE sel1 to sel4 or off, at tt, ss_cold, ss_hot, ff_cold and ff_hot |
| Behavioural | model/polethrow_model.sp, and under build/views/behavioural the cards of each corner (CORNER/polethrow_model_params.sp), pt_arm.osdi and pt_sequencer_cosim.vvp | `make views` | the macro's pins around the Verilog-A arm model fitted at the corner and the sequencer RTL in Icarus through d_cosim, with the RF wires and DC loads on IREF and VDD; linear, with VSS at node 0 (doc/model.md, "Behavioural view") |
| Transistor netlist | circuits/polethrow.sp (schematic), build/layout/polethrow.spice (reduced RC extraction) | `make macro` | the blocks as the kit's devices |
| Integration constraints | views/polethrow_integration.tcl | committed | don't-touch on the nets at IREF, ANT and RF1 to RF4, and the RF nets' routing rule, for an OpenROAD flow (Integration, below) |

`make views` writes every view under build, and nothing under build is committed. The touchstone files come from the sparam bench on the extracted blocks with the macro's RF wires, with VSS on an ideal ground and no pad at ANT.

## Integration

The macro drops into the kit's stock OpenROAD flow (platform sky130hd with its own pdn.tcl) as a black box: its LEF, its GDS and the typical Liberty view go in ADDITIONAL_LEFS, ADDITIONAL_GDS and ADDITIONAL_LIBS.

- **Placement.** Place it in R0 or a mirror of it, so that the supply columns stay vertical. A halo of 2 um, the stock macro grid's own, keeps cells off its edges; leave the rows level with the RF pins free of cells, because the rows' power-grid via stacks block wide RF wires.
- **Power grid.** The stock grid needs no change. Its metal5 stripes (1.6 um wide, 27.2 um pitch, VDD and VSS 13.6 um apart) cross the macro's metal4 VDD and VSS columns along both side edges, and its macro grid (CORE_macro_grid_1) drops vias onto them: at least six stripes of each net wherever the macro is placed. The core's VSS bus also reaches the metal3 VSS pins beside each RF pin and the metal5 straps either side of ANT; land the board's RF ground there as well (Board, below).
- **Constraint file.** Source views/polethrow_integration.tcl once the netlist is in the database (the flow's POST_SYNTH_TCL). It sets don't-touch on the nets at IREF, ANT and RF1 to RF4, so that no buffer or resize lands on them, and assigns the RF nets the routing rule polethrow_rf: 3 um wide on metal3 to metal5, 0.4 um from other metal3 and metal4 and 1.6 um from other metal5. The Liberty views mark the analog pins as the kit's I/O libraries do, but the resizer ignores the mark, and without the constraint file the flow's port buffering puts a clkdlybuf4s50_1 on IREF. A 3 um wire has 5/3 of the resistance per micron of the macro's own 5 um straps; a wider rule left throws on minimum-width detours in the reference run. Keep the RF wires short.
- **Select inputs.** SEL0, SEL1 and GENTLE are sampled on CLK's rising edge with the setup and hold of the Digital timing table. The flow's clock tree takes the macro's CLK insertion delay from the Liberty view and balances the integrator's registers against it (in the reference run, eleven clkbuf_16 for three flip-flops and the macro).

The reference run is the integration bench of signoff/polethrow.toml (integration/run.sh, `make integration`): a top level (integration/pt_integration.sv) holds the macro beside three flip-flops that register SEL0, SEL1 and GENTLE, with CLK, RST_N, IREF, ANT and RF1 to RF4 on top-level pins, in a 197 by 337 um die, through the stock flow from synthesis to the merged GDS. The figures below come from that bench in the CI run of 0126d73 named above; one run takes about a minute.

| Figure (integration bench, project rows) | Value |
|---|---|
| Power-grid warnings and errors | 0 |
| Macro supply pins apart from the grid after routing (the flow's power-grid check) | 0 |
| Detailed-route violations | 0 |
| Antenna violations | 0 |
| Cells on the nets at IREF, ANT and RF1 to RF4 | 0 |
| Errors of KLayout's sky130A deck on the merged GDS (front-end, back-end, off-grid and floating-metal rules), one thread | 0 |

In that run each RF net is routed 3 um wide over its whole length but for a minimum-width access stub of 1.6 to 3.1 um at the macro's pin, mostly over the pin's own metal: ANT on metal4 and the throws on metal3.

## Board: ground return and pads

### Ground return

Every shunt arm returns the throw's RF current through VSS, and every figure on this page takes VSS as an ideal ground. A ground-return inductance shared by every shunt, from the macro's VSS to the board, costs isolation: the sparam bench takes it as the parameter lgnd (0 by default), and `make ground-sweep` sweeps it from 0 to 1 nH in 0.1 nH steps at every corner (commit 6384d3e). In this bench the supply and the drive sources stand on the macro's VSS, so every return current passes through the inductance.

| lgnd | Isolation at tt | Isolation at ss_hot | Insertion loss at ss_hot | S11 at ss_hot |
|---|---|---|---|---|
| 0 (the specification's condition) | 36.02 dB | 33.52 dB | 1.128 dB | -12.28 dB |
| 0.2 nH | 32.20 dB | 30.94 dB | 1.151 dB | -12.15 dB |
| 0.4 nH | 28.02 dB | 27.33 dB | 1.183 dB | -12.05 dB |
| 0.5 nH | 26.47 dB | 25.88 dB | 1.202 dB | -12.02 dB |
| 0.6 nH | 25.19 dB | 24.66 dB | 1.222 dB | -12.00 dB |
| 0.8 nH | 23.27 dB | 22.76 dB | 1.263 dB | -12.00 dB |
| 1 nH | 21.94 dB | 21.40 dB | 1.302 dB | -12.03 dB |

The largest shared inductance that holds 25 dB at every corner is **0.57 nH**, set by ss_hot (interpolated between its 0.5 and 0.6 nH runs). tt holds to 0.62 nH, ss_cold to 0.59 nH, ff_cold to 0.66 nH and ff_hot to 0.67 nH. At 0.57 nH the loss at ss_hot reads 1.217 dB against 1.128 dB on an ideal ground. S11 at ss_hot stays within 0.004 dB of the stretch limit from 0.6 to 0.9 nH and misses it by that much at 0.7 and 0.8 nH. One bond wire of about 1 nH is therefore too much: the VSS pins beside each RF pin and at the upper edge let the board land several returns in parallel, and together they must stay under 0.57 nH. The design review's first estimate (24.8 dB at 1 nH at tt) was made on an earlier netlist without the macro's RF wires. With 1 nH at tt and the supply's source tied to the board instead of VSS, one run of this bench reads 22.8 dB.

![Isolation against the ground-return inductance](ground_inductance.png)

### ESD and the ANT pad

The macro has no pads and no ESD devices: the RF pins, the digital pins, IREF and the supplies connect straight to the blocks' devices. Each RF pin holds a DC path to VSS through a 31 kohm res_high_po resistor, and the arms' sources and drains meet their floating bodies in junctions 216 um (series) and 84 um (shunt) wide; none of these is sized to carry ESD current, and no figure here comes from an ESD test. The integrator's pad ring supplies the protection, and its capacitance at ANT comes out of the S11 margin. The sparam bench takes a capacitance from ANT to VSS as the parameter cpad (0 by default), and `make pad-sweep` sweeps it from 0 to 200 fF at every corner (commit c64e1a8).

At ss_hot, where S11 has the least margin (-12.28 dB with no pad), **22 fF** at ANT brings S11 to -12 dB, for 0.018 dB of loss (1.146 dB against 1.128 dB). The other corners hold more: 98 fF at tt, 74 fF at ss_cold, 155 fF at ff_cold and 111 fF at ff_hot. A larger pad costs the stretch S11 row alone: at 200 fF the loss at ss_hot reads 1.312 dB (limit 1.5 dB), the isolation 33.7 dB and S11 -10.0 dB.

![ANT match against an added pad capacitance](ant_pad.png)

## Supply

| Figure | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Reference current into IREF | 10 uA |
| Average supply power at tt, 1.8 V, 27 C, fast range, SEL toggling at 1 MHz, with the reference current (power) | 80.5 uW, with the sequencer as its kit cells' schematics without its routed wiring, so the drawn macro draws more |
