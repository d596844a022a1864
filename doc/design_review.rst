Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked each case by hand from the kit's model files and Liberty, without simulation. A second reading of the plan against the specification added cases R2-1 to R2-3, also without simulation. A review of the first landing's netlists and waveforms, and a reading of the amended plan without simulation, added cases R3-1 to R3-12. The cases R4-1 to R4-5 were met while the model, its hop sequences and the sequencer's flow were built and run, not in a review. A review of the drawn core, the model and the flow, which read their netlists and sign-off runs and simulated the core's RC extraction, added R5-1 to R5-6, and a reading of the amended plan without simulation added R5-7 to R5-11. Those that later work carries say so. The assembly of the hard macro carries R5-3, R5-7, R5-8 and the macro's part of R6-1, and the macro's views carry R5-4, R5-5 and the rest of R6-1. A review of the hard macro and its views, which ran the macro as an integrator would (a small top level through the kit's stock OpenROAD flow, KLayout's full deck on the merged GDS, the touchstone views in scikit-rf, the routed sequencer in ngspice across its setup window), added R7-1 to R7-7; the macro's integration into the stock flow carries R7-1 to R7-5. The table keeps each failing case, the fix that the design now carries, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Gentle make at tt with the new shunt released by a starved driver. The shunt gate takes well over a microsecond to fall, so the 10 to 90% rise exceeds 1 us at most corners.
     - high
     - Shunt drivers run only on the fast legs. The old shunt turns on one cycle before the make and the new shunt turns off at the make. Only the series drivers carry the 2 uA gentle legs.
     - gentle bench at every corner (rise_gentle), gentle change in hops
   * - DR-2
     - Gentle range at +6 dBm, ff_hot. A driver starved to a few microamperes cannot sink the RF current that returns through the gate resistor, so the on gate sags and off gates rise.
     - high
     - A 0.2 pF MIM hold capacitor on every series driver output (2 pi f Rg C near 19). The compression bench runs both ranges and holds each gentle level 0.5 us.
     - compression bench, both ranges, every corner
   * - DR-3
     - +6 dBm at ff_hot. The off gate follows only part of the swing, the drain junction forward biases and the threshold drops, which leaves little margin.
     - medium
     - Budget with the capacitive divider and body effect. Arms become stacks of two devices if +6 dBm compression exceeds 0.5 dB at ff_hot or at the ff, 1.62 V, 125 C crossing.
     - compression at ff_hot in CI; the ff, 1.62 V, 125 C crossing outside CI reads 0.026 dB at +6 dBm (doc/crossings.md)
   * - DR-4
     - Insertion loss at ss_hot. The selected throw's own capacitance was left out of the budget, and a 5 ohm shunt adds about 0.2 pF there.
     - medium
     - Shunt of 120 um, series of 300 um, throw node below 0.15 pF, wiring at most 80 fF a node.
     - sparam at every corner and in the 30-sample rows
   * - DR-5
     - CPU time. At the plan's rates hops and gentle were two to three times their estimate, and a fault aimed at a 30-sample row adds 10 to 20 minutes.
     - medium
     - Carrier only in judged windows (hops), GENTLE_DWELL of 128 cycles, locked rows ordered longest first, faults aimed at sparam and the logic bench.
     - CI wall time in the README
   * - DR-6
     - Gentle dwell against mismatch. Near subthreshold the gentle current varies by about 11% in one sigma at 125 C, and no row ran the gentle bench with mismatch.
     - medium
     - Gentle legs of W L = 2 um2 in moderate inversion, fed from a 10 uA reference diode of L = 1 um. GENTLE_DWELL must be at least 1.5 times the slowest turn-off over corners and 30 samples.
     - 30-sample gentle runs at ss_cold and ff_cold outside CI (doc/gentle_dwell.md): slowest turn-off 444 ns against the 1.28 us dwell
   * - DR-7
     - Range change from gentle to fast. A bias node built from long-channel devices settles in about 65 ns, so the first fast make after a gentle one misses 45 ns.
     - low
     - Every bias root is biased at all times. FAST only switches the fast legs of the series drivers in and out, so no bias node is recharged at a range change.
     - hops (make_after_gentle, project row)
   * - DR-8
     - Supply power at tt. The sequencer's flip-flops and clock gate cost 65 to 85 uW against a 70 uW line.
     - low
     - Sequencer budget 85 uW, total budget 165 uW against the 200 uW limit.
     - power bench
   * - DR-9
     - Model agreement. Extracted wiring alone moves insertion loss by 0.14 to 0.29 dB, so a model fitted to schematic runs cannot agree with the extracted core.
     - low
     - The model is fitted and compared on the same netlists at the same corner: the model bench runs the extracted core, drivers and bias at the corner it judges, fits every parameter from those runs, and compares with the bias, drivers and core (pt_switch_sim) on the same netlists.
     - model bench at every corner (model_agreement, at most 0.021 dB in the CI run of 6c84a54)
   * - R2-1
     - First fast change after a gentle one, ss_cold. If the series driver stays starved for a few nanoseconds after FAST rises, the old throw falls late and the gap drops below 2 ns.
     - medium
     - On a gentle to fast change the sequencer raises FAST at the registering edge and breaks one edge later, so the make comes two edges after registering.
     - logic bench (the reference model carries the extra edge); bbm starts its walk from the gentle range, at every corner and in the 30-sample rows
   * - R2-2
     - No bench uses the extracted core, so the rows can pass on the schematic while coupling between ANT and throw wiring costs about 1 dB of isolation.
     - medium
     - Every bench that contains pt_core loads its extracted netlist with the well junction cards in pt_core_wells, and fails if that netlist is missing.
     - every bench that holds pt_core (its layout and extracted keys in signoff/polethrow.toml); core_insertion_loss in signoff/core.toml
   * - R2-3
     - hops makes 14 changes against a row of at least 13, so one failed change could pass.
     - low
     - routed counts only the twelve fast changes and the gentle one. The fast change after the gentle one is judged by its own make time.
     - hops (function_typical, make_after_gentle)
   * - R3-1
     - Gentle make at every corner. The new throw sits on a leak plateau of 11 to 13% of its final envelope until its series gate reaches threshold, so most of the rise is dead time and the row passes only while the plateau stays above 10%.
     - high
     - The series gate is pre-charged through a follower to just below a replica of the arm's conduction point, and the make leg carries it through the window. The climb from the plateau is printed and held at 150 ns or more.
     - gentle bench (climb_gentle, project row), 30-sample gentle runs at ff_cold and ss_hot outside CI (doc/gentle_dwell.md)
   * - R3-2
     - S11 at ss_hot read -11.2 dB on the schematic against the -12 dB stretch row.
     - medium
     - Traded in the order of R3-10 on the extracted core (doc/return_loss.md). The series arm is now 216 um and the shunt 84 um.
     - sparam on the extracted core at every corner (return_loss, stretch)
   * - R3-3
     - hops cost 29 CPU-minutes at tt and alone set CI's wall time.
     - medium
     - hops solves with KLU, bypasses idle devices and relaxes reltol to 1e-3, which moved its make time by 0.003 ns. fast, power and compression use KLU with bypass at the project's reltol.
     - README CPU table, CI wall time
   * - R3-4
     - The sparam grid stepped 0.1 GHz from 0.1 GHz, so 2.45 GHz was interpolated.
     - low
     - The grid steps 50 MHz, so 2.45 GHz is a point of it.
     - sparam
   * - R3-5
     - requirements.txt pinned nothing, so a fresh machine could get other figures.
     - low
     - The packages that the measurements import are pinned to the versions that CI ran.
     - clean-clone CI
   * - R3-6
     - The gentle break falls in about 70 ns at tt, so the gentle range is gentle on one edge only.
     - low
     - The old throw's envelope fall is printed. A slow break is later work.
     - gentle bench (old_fall_ns)
   * - R3-7
     - The pre-charge removes the dead time but not the climb, so the make current must come down with it.
     - high
     - The make leg is a stacked pair of 1.5 um devices at L = 2 um, 0.48 to 0.57 uA.
     - gentle bench at every corner, 30-sample gentle runs
   * - R3-8
     - A small replica copied by one device lands high under mismatch, and a replica node cannot supply the charge of a make quickly.
     - medium
     - Replica of two of the arm's 6 um fingers at L = 0.15 um with a cascode, at 0.08 to 0.1 uA/um, and a follower in each driver whose gate is switched onto the level only for a gentle make.
     - 30-sample gentle runs (precharge_mv)
   * - R3-9
     - Junction cards in pt_core's schematic fail LVS, and a full p-well card beside Magic's extracted p-well capacitance counts the body's AC path twice.
     - medium
     - The eight bodies are pins of pt_core. The cards sit in pt_core_wells, instantiated by the benches' assembly (layout/assembly.py) and the core bench, with each p-well card's area less the 130 aF/um2 that Magic extracts.
     - core LVS (make layout), every bench on the extracted core
   * - R3-10
     - Facing drain and source stripes add ANT-to-throw coupling that the device card does not model.
     - low
     - Each stripe carries metal1 only beside its own strap (28.9 fF an arm, from 59 fF), then a narrower shunt and a narrower series arm, which lowered the loss too.
     - sparam on the extracted core (doc/return_loss.md)
   * - R3-11
     - Magic writes each gate stripe as a device, about four times the CPU of every bench that holds the core.
     - medium
     - The benches simulate the project's own netlist (the extracted key), Magic's extraction with each arm's fingers merged into one nf instance and every capacitance kept. Faults aim only at sparam, the logic bench and the core's configuration.
     - make layout (200 fingers into 8 devices), CI wall time
   * - R3-12
     - The measurement tests wrote their touchstone and waveform inputs inline into temporary folders.
     - low
     - The inputs are files in tests/cases/, written by tests/cases/make_cases.py, and a test checks that they equal what it writes.
     - make test
   * - R4-1
     - Fast change, every corner. With both of its arms off the new throw leaks about 13% of its on envelope through the series arm's off capacitance, so it passes 10% at its shunt's release, before its series gate conducts. A model of the series conductance alone would time the gap on the wrong arm.
     - medium
     - Each model arm carries every admittance between its terminals and to ground, and the hop gap is read on the whole switch network at 2.45 GHz from the eight gate states.
     - model bench (hop_gap, project row), tests/test_hops.py
   * - R4-2
     - An arm conduction that is exponential below threshold and linear above it misses the transistors by up to 28% at mid drive, because the channel's conductance bends down at high overdrive.
     - low
     - A degradation term divides the overdrive by one plus its own multiple. The worst error is now 9% at tt and 3.5 to 8.6% at the other corners.
     - model bench (conduction_error_pct)
   * - R4-3
     - Gentle break that comes with a change from the fast range. FAST falls at the edge of the break, the fast break leg conducts for a moment, and the old gate drops to about 0.6 V within 10 ns before the 3 uA leg takes over. A model fitted to that break reads the gentle break of a change inside the gentle range too fast, and its first fit left an RMS error of 18% of VDD.
     - low
     - The drive steps fit the break of a change inside the gentle range, the slower case, by lowering FAST 10 ns ahead of it. The RMS error is now 1.6%.
     - model bench (drive_fit_rms_pct)
   * - R4-4
     - Start of a hop run. The d_cosim outputs start low, so every arm is off and all four throws leak above 10% until the shunts close, which read as a make before break of -1.2 ns with a trial parameter set.
     - low
     - A stretch that is already on at the first point is not counted as a make, and still counts as an old throw for the gaps after it.
     - tests/test_hops.py
   * - R4-5
     - The stock flow passes the SDC's clock period, in ns, to abc as picoseconds, so abc would map for a 10 ps clock.
     - low
     - ABC_CLOCK_PERIOD_IN_PS is set to 10000 in flow/config.mk.
     - flow bench (flow_setup_slack, flow_hold_slack)
   * - R5-1
     - The core was signed off on a capacitance-only extraction, which joins each net into one node. Magic's RC extraction of the same layout read isolation 22.9 dB at tt and 21.8 dB at ss_hot, because each shunt's source reached VSS only through the substrate ring (189 to 527 ohm), and 0.39 dB more loss.
     - high
     - Each shunt drops onto a VSS bus of stacked metal along the centre line, with a VSS pin at each side, and the ring ties to VSS only at the far edge of its cell. Straps and throw wires are stacked metal with vias in patches. The wiring is 0.73 ohm in the through path and at most 0.82 ohm from a shunt to VSS, and every bench simulates the RC extraction's reduction.
     - every bench on the reduced RC netlist; make layout-draw prints the DC solve (doc/wire_resistance.md); fault layout_shunt_ground_through_ring (spec:isolation)
   * - R5-2
     - Magic's RC extraction keeps one device a stripe and a dense mesh, and a star-merged netlist still ran bbm five times slower than capacitance only.
     - medium
     - layout/reduce_rc.py merges the fingers on star nodes, solves each net's resistors onto its pins and stars, splits the capacitors by DC weight and keeps VDD's well ties. It reads within 0.011 dB of loss and 0.09 dB of isolation of Magic's netlist at tt and ss_hot, and bbm at tt takes 1.22 times the capacitance-only CPU.
     - make reduction-check (doc/wire_resistance.md); tests/test_reduce_rc.py; README CPU table
   * - R5-3
     - The benches simulate the sequencer that logic/build.sh synthesises, while the flow routes its own, with a clock tree and hold buffers that no bench runs.
     - medium
     - logic/build.sh runs the flow and writes its routed netlist, checked cell for cell against the routed DEF, as the one sequencer that every bench and the macro simulate, and the flow bench fails if its routed netlist differs from the built one. The clock tree is six clkbuf_1 in one cluster for the 19 flops and the clock gate. The power row reads 80.7 uW at tt on the routed netlist, 137.7 uW with the flow's old tree of clkbuf_8 and 69.9 uW on the synthesised netlist.
     - power and fast at tt before and after; flow bench (slack, violations); signoff/macro.toml
   * - R5-4
     - The model is fitted and compared at 2.45 GHz only, so its agreement shows consistency rather than prediction.
     - low
     - The model bench prints the model's loss and isolation errors at 2.40 and 2.50 GHz at every corner, and the model deck carries the macro's RF wires as the transistor deck does. The loss errors are project rows (model_agreement_2g40 and model_agreement_2g50, at most 0.2 dB): at most 0.021 dB, at ff_cold, against 0.020 dB at 2.45 GHz. The isolation error, 0.07 to 0.53 dB, is the couplings between throws that the model leaves out.
     - model bench at every corner (signoff/polethrow.toml); doc/model.md
   * - R5-5
     - The datasheet says nothing of ESD, and a pad's capacitance comes out of the S11 margin.
     - low
     - The datasheet states that the macro has no pads and no ESD devices. The sparam bench takes a pad capacitance from ANT to VSS (cpad, 0 by default), and `make pad-sweep` sweeps it from 0 to 200 fF at every corner: 22 fF keeps S11 within -12 dB at ss_hot, for 0.018 dB of loss, and the other corners hold 74 fF (ss_cold) to 155 fF (ff_cold).
     - make pad-sweep (sparam at every corner); datasheet, "ESD and the ANT pad"
   * - R5-6
     - Comments describe history or old sizes, and CI ran the Magic script and the extraction twice.
     - low
     - The comments of pt_bias and pt_driver_series state the present reason, and were written again when both moved to unit fingers (every device names what it copies). `make build` draws and extracts each block once, and CI leaves the drawn checks to each block's own configuration, so each Magic script and extraction runs once in CI.
     - reading the circuits; CI log (one DRC count line for each drawn block)
   * - R5-7
     - CPU: at the star-merged factor of 5 the benches that hold the core would take CI past 400 CPU-minutes.
     - high
     - The reduction above, at 1.22 times the capacitance-only CPU on bbm, before the RC core entered any configuration. The drawn periphery's three configurations (DRC, LVS, extraction and a row at five corners) are booked in the README's CPU table, as are the benches on the drawn periphery, the macro's configuration, the flow in the build and the macro's build.
     - README CPU table, CI wall time and CPU-minutes
   * - R5-8
     - A macro configuration that lists polethrow alone cannot pass LVS with wire-load capacitors and junction cards in its schematic.
     - high
     - circuits/polethrow.sp holds block instances only. The benches include layout/assembly.py's build/layout/pt_assembly.sp, which adds the well junction cards and the wire loads and RF wires taken from the macro's extraction. The macro's own sign-off netlist carries each body junction as a plain capacitor at its bias point.
     - signoff/macro.toml: LVS of the whole macro and its row; tests/test_assembly.py
   * - R5-9
     - Once a driver is drawn, the circuit faults that patch its schematic reach no simulation.
     - medium
     - Each circuit fault on a driver is planted in the driver's drawing script as well as its schematic, and its build is that driver's layout target (make layout-draw-pt_driver_shunt, make layout-draw-pt_driver_series), so the benches simulate the extraction of the patched drawing.
     - faults shunt_driver_polarity_inverted (spec:insertion_loss) and series_break_leg_narrow (spec:hop_gap) in signoff/polethrow.toml
   * - R5-10
     - A ring fault could pass if the repaired ring ties to the bus next to the shunt, leaving only 25 to 35 ohm of ring.
     - medium
     - Each ring ties to VSS only along its top edge, the far side of the cell from its shunt. The planted fault reads 21.6 to 23.3 dB at the five corners.
     - fault layout_shunt_ground_through_ring (spec:isolation); doc/wire_resistance.md
   * - R5-11
     - The S11 trade could spend isolation margin read on capacitance alone, which wire resistance takes away.
     - low
     - The margin was read on the RC netlist of the repaired layout (33.5 dB at ss_hot against the 30 dB budget). S11 reads -12.9 dB at ss_hot, so the shunt was not narrowed.
     - sparam on the reduced RC netlist; doc/wire_resistance.md
   * - R6-1
     - Every shunt returns through VSS, and every bench ties VSS to ideal ground. A ground return of 1 nH shared by the four throws reads 24.2 dB of isolation at ss_hot.
     - medium
     - The core's VSS bus reaches VSS pins on either side of every RF pin by its own straps on metal3 to metal5, and the periphery's supply columns meet it only at those pins. The sparam bench takes the shared ground-return inductance (lgnd, 0 by default, with the supply and drive sources on the macro's VSS), and `make ground-sweep` sweeps it from 0 to 1 nH at every corner: 0.57 nH holds 25 dB at ss_hot (0.62 nH at tt), and 1 nH reads 21.9 dB at tt and 21.4 dB at ss_hot. The datasheet gives the table and the plot.
     - README, "Hard macro" (DC solve of the macro's RC extraction); make ground-sweep (sparam at every corner); datasheet, "Ground return"
   * - R7-1
     - The stock flow's power grid cannot reach the macro's supplies. Placed in a top level with the platform's pdn.tcl, the floorplan stops with "VDD on met4 is partially blocked (83.2%) by obstructions on met5" and "Failed to generate full power grid": the abstract's metal5 obstruction spans the macro's width from y 81.9 to 302.3 um, over the metal4 supply columns.
     - high
     - No metal5 is drawn within 8.8 um of either side edge. The supply bands and the sequencer's supply rails come down to the side columns on metal4 (VDD) or metal3 (VSS) inside that strip, and each via-free length of every column is labelled as a pin. VDD is four metal4 pins of about 103 um and VSS seven of 28 to 72 um on the two sides, with no metal5 above them, so the grid's metal5 stripes cross at least six stripes of each net wherever the macro is placed. A DC solve from one stripe crossing on the right VDD column to the farthest driver's fast leg reads 6.4 ohm of wiring (15.3 ohm with the devices' contacts), against 7.6 ohm (16.5 ohm) from the old VDD pin at the upper right corner.
     - integration bench in signoff/polethrow.toml (integration_pdn and integration_supply_pins, 0 each); tests/test_macro_lef.py; signoff/macro.toml
   * - R7-2
     - Analog pins are treated as logic: the flow's port buffering puts a clkdlybuf4s50_1 on IREF, and the RF pins stop global routing until they are marked don't-touch, after which they route as minimum-width wires.
     - high
     - views/polethrow_integration.tcl, sourced after synthesis (POST_SYNTH_TCL), sets don't-touch on the nets at IREF, ANT and RF1 to RF4 and gives the RF nets a routing rule of 3 um on metal3 to metal5 with wide-metal spacing. The Liberty views mark the analog pins with signal_voltage_type "analog", as the kit's I/O libraries do, but OpenROAD's resizer ignores the mark: the integration run buffers the ports again without the constraint file and prints the buffer that IREF then gets.
     - integration bench (integration_analog_nets, 0, and the routed width of each RF net); tests/test_integration.py
   * - R7-3
     - A router's wire at RF2 breaks metal3's wide-metal spacing (m3.3cd) in the merged GDS, because each RF pin was 1 um deep in front of a 5 um strap that the abstract showed only as obstruction.
     - medium
     - Each RF pin is a 3.4 by 5 um shape on every layer of its strap (metal3 and metal4 for the throws, metal3 to metal5 for ANT), so a router sees wide metal and lands without a change of layer, and the VSS pins beside the RF pins are 4 to 5 um square. The first 3.4 um of each RF strap carries no via, which adds 0.01 ohm to the through path (1.01 ohm of wiring to RF1 and RF2).
     - integration bench (integration_drc and integration_route, 0 each, KLayout's sky130A deck on one thread, every rule group but the seal ring's); tests/test_macro_lef.py
   * - R7-4
     - Only slow and fast Liberty views are shipped, while an integrator's flow times typical cells.
     - low
     - `make liberty` also writes polethrow_typical.lib (tt, 1.80 V, 25 C cells), read back by OpenSTA and Yosys like the others. The integration run times the macro with it.
     - tests/test_views.py; integration bench
   * - R7-5
     - The datasheet put the 6 dB between the all-off and the throw-to-throw isolation down to one off arm against two, and the pad row of this table quoted a 40 fF sweep.
     - low
     - Both texts corrected: both paths cross one off series arm, and in the all-off state ANT is unterminated, so its voltage doubles. The pad sweep runs to 200 fF.
     - reading
   * - R8-1
     - Datasheet quoted supply power with a schematic sequencer as extracted, gentle break times that a fast-to-gentle change misses, and no power-up reset.
     - low
     - Statements narrowed, RST_N held 5 us from power-up.
     - reading, power-up runs outside CI
