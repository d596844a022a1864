# Arm model

model/pt_arm.va is the behavioural view of one switch arm. It holds an admittance between its RF terminals a and b, and from each of them to ground, each moving between its off and on value with the arm's conduction. The conduction follows a gate state x, the gate voltage as a share of VDD, which follows the logic drive through the driver's lag and the gate's own first-order response. The same module serves the series arm (a at ANT, b at the throw) and the shunt arm (a at the throw, b at ground). OpenVAF compiles it for ngspice, and the file uses only `ddt`, so it holds no event, delay or transition function that OpenVAF would compile wrongly.

## Equations

| Quantity | Equation |
|---|---|
| driver lag | delay · d(lag)/dt = drive − lag |
| gate state | tau · dx/dt = lag − x, plus (start − x) / delay while x is below start |
| overdrive | v = slope · ln(1 + exp((x − threshold) / slope)) |
| conduction | k(x) = [v / (1 + degradation · v)] / [v₁ / (1 + degradation · v₁)], with v₁ the overdrive at x = 1 |
| each admittance | y = y_off + (y_on − y_off) · k(x), for g and c between a and b, ga and ca from a, gb and cb from b |

drive is 1 while the drive pin is above 0.5 V. delay and tau take the values of the edge (on or off) and of the range (the fast pin above 0.5 V, else gentle). start is the pre-charge level, used only on a gentle make. The overdrive is exponential below the threshold and linear above it, and the degradation term bends the conduction down at high overdrive as the channel's mobility falls.

## Parameters and their fit

Every parameter comes from transistor runs at the corner that is judged, on the netlists that the comparison uses: the extracted pt_core, drivers and bias. The model bench (model/model_bench.py, the command bench `model`) runs them, fits, and writes arm_params.json and the .model cards into its run folder.

| Parameters | Deck | Fit |
|---|---|---|
| g, c, ga, ca, gb, cb, off and on | model/decks/core_admittance.sp: pt_core with its wells, gates driven from the bench, 5-port S-parameters at 2.45 GHz with throw 1 selected and with every arm off | Y matrix from S. The series arm's own admittance is the ANT to RF1 term, each node's admittance to ground is its row sum, and the shunt arm takes what remains on its throw. Couplings between throws are left out. |
| threshold, slope, degradation | the same deck, series gate of throw 1 and shunt gate of throw 2 swept from 0 to VDD in 24 steps | least squares on the log of the conduction, wherever it is above 0.1% of the on value |
| delay, tau, per edge and range, and start | model/decks/drive_steps.sp: the bias, drivers and core of the benches' assembly (pt_switch_sim), no carrier, driver inputs stepped from the bench on the schedule of model/decks/drive_schedule.sp: a fast change from RF1 to RF2, then a gentle break of RF2 and a gentle make of RF3 | least squares on the gate state over the points where the conduction lies between 0.1% and 90% of the on value, because the envelope moves only there |

The gentle break in the drive steps is one within the gentle range (FAST falls 10 ns ahead of it). A break that comes with a change from the fast range runs at the fast range's rate, because FAST falls at the same edge as the series input and the fast leg still conducts while the drive falls, so the model's gentle break is the one within the gentle range. The shunt driver has no gentle leg, so the shunt arm takes its fast response in both ranges.

## Model bench

The bench then runs the model itself. model/decks/model_loss.sp computes insertion loss and isolation at 2.40, 2.45 and 2.50 GHz with each throw selected in turn, and model/decks/switch_loss.sp does the same on the transistors (pt_switch_sim, fast range), both through model/decks/throw_losses.inc, which writes one table with a frequency column. The model is fitted at 2.45 GHz only, so the errors at 2.40 and 2.50 GHz show how well it predicts off the carrier. Both decks describe the same pins: the model's arms reach ANT and the throws through the RF wires of build/layout/pt_assembly.sp, which the bench reads from pt_switch_sim and writes into the subcircuit polethrow_rf_wires. The bench stops if the assembly lacks any of the five wires. model/decks/model_steps.sp replays the drive steps on the model, and each edge is timed against the transistors where its conduction passes 1% and 50% of the on value.

The hop measurement repeats the arm's equations in Python at the core's pins, without the wires, because it normalises each throw to its own on level. The bench therefore runs model_loss.sp once more with the wires shorted (core_pins/ in the run folder), compares the insertion loss that the hop measurement reads with that run, and stops if they differ by more than 0.01 dB.

| Figure | Meaning |
|---|---|
| il_error_db | largest difference of insertion loss at 2.45 GHz over the four throws, model against transistors, both at the macro's pins (locked row model_agreement, at most 0.2 dB) |
| iso_error_db | the same for the worst isolation of each selected throw, which the model reads without the couplings between throws |
| il_error_2g40_db, iso_error_2g40_db | the same two errors at 2.40 GHz |
| il_error_2g50_db, iso_error_2g50_db | the same two errors at 2.50 GHz |
| il_db, model_il_db | worst insertion loss of the four throws at 2.45 GHz, transistors and model |
| network_error_db | the hop measurement's insertion loss against the model's own run at the core's pins |
| behavioural_il_error_db | largest difference over the four throws between the behavioural view's insertion loss and model_loss.sp's, at 2.45 GHz |
| behavioural_power_uw | average supply power of the behavioural view, with IREF fed from VDD as on the power bench |
| conduction_error_pct | worst error of the conduction fit inside its band |
| drive_fit_rms_pct | worst RMS error of an edge's fit, as a share of VDD |
| fast_edge_error_ns, gentle_edge_error_ns | worst timing error of the model's edges against the transistors |
| hop_gap_ns | smallest break-before-make gap over the hop sequence (project row hop_gap, at least 2 ns) |
| hops, hops_fast, hops_gentle | changes completed in the hop sequence (project row hop_count, at least 2000) |

## Hop sequences

model/run_hops.py runs a long antenna-diversity hop sequence on eight model arms with the sequencer RTL in Icarus, through d_cosim. logic/pt_sequencer_cosim.sv wraps pt_sequencer in one input vector and one output vector. model/hop_sequence.py writes the stimulus from seed 1: a 100 MHz clock, reset, then 3000 select changes, each to another throw and one in eight in the gentle range. The inputs move 2 ns after a rising edge, and the time to the next change is 1 to 3 cycles for a quarter of the changes, 4 to 20 for 35%, 21 to 160 for a quarter and 161 to 800 for the rest, so many new selects land in a fast make or a gentle dwell, where the sequencer must hold them. About 600 selects are replaced before they are taken, which leaves 2402 changes (2090 fast, 312 gentle) over 3.09 ms.

measure/hops.py solves the switch's admittance network at 2.45 GHz at every time point from the eight gate states, with ANT fed from 50 ohm and every throw loaded by 50 ohm, and normalises each throw's transmission to its own on level. A throw counts as on while it is at or above 10%. The gap of a make is its start less the latest end of any other throw's stretch before it, so an overlap gives a negative gap. The envelope is quasi-static, which holds because the gates move over nanoseconds against a 0.41 ns carrier period. At the start every arm is off, and all four throws leak above 10% until the shunts close, so a stretch that is already on at the first point is not counted as a make.

In the fast range the new throw passes 10% at its shunt's release, before its series gate reaches threshold, because with both of its arms off it leaks about 13% through the series arm's off capacitance. The fast gap is therefore set by the old throw's break and the new shunt's release, and the model has to carry every admittance of both arms to read it.

## Behavioural view

model/polethrow_model.sp holds the subcircuit `polethrow_model`, which you can simulate in place of the macro's transistors. Its pins are those of circuits/polethrow.sp in the same order (ANT RF1 RF2 RF3 RF4 SEL0 SEL1 GENTLE CLK RST_N IREF VDD VSS). It contains the sequencer RTL in Icarus through d_cosim, the eight arm models, the RF wires from the core to the pins, and two loads that give IREF and VDD the macro's DC current. Its one parameter, `supply` (1.8 V by default), sets the threshold of the logic inputs.

| File | Where to find it | Contents |
|---|---|---|
| polethrow_model.sp | model/ | the subcircuit polethrow_model |
| polethrow_model_params.sp | build/views/behavioural/CORNER after `make views`, or the model bench's run folder, one for each corner | the pt_series_arm and pt_shunt_arm cards fitted at the corner, the subcircuit polethrow_rf_wires with the RF wires of build/layout/pt_assembly.sp, and the parameter polethrow_iref_volts |
| pt_arm.osdi | build/views/behavioural, the run folder, or `openvaf model/pt_arm.va` | the compiled arm model |
| pt_sequencer_cosim.vvp | build/views/behavioural, the run folder, or the iverilog command below | the sequencer RTL for d_cosim |

The .vvp is compiled from the d_cosim wrapper and the sequencer, as model/run_hops.py does:

```
iverilog -g2012 -Wall -Wno-timescale -o pt_sequencer_cosim.vvp -s pt_sequencer_cosim \
  logic/pt_sequencer_cosim.sv logic/pt_clock_gate.sv logic/pt_sequencer.sv
```

Your deck loads the arm model with pre_osdi, includes the corner's cards ahead of the view, and ties VSS to node 0:

```
.control
pre_osdi pt_arm.osdi
.endc
.include polethrow_model_params.sp
.include polethrow_model.sp
XSWITCH ant rf1 rf2 rf3 rf4 sel0 sel1 gentle clk rst_n iref vdd 0 polethrow_model supply=1.8
```

Run ngspice in the folder that holds pt_sequencer_cosim.vvp, because d_cosim opens it by that relative name. Only one instance of the view can run in one ngspice process: a second d_cosim instance of the same .vvp stops with "This VVP simulation has already run and can not be reused". The cards are fitted at their corner's supply and temperature, so include the card file of the corner you simulate and set `supply` to its VDD (1.62 V at ss_cold and ss_hot, 1.98 V at ff_cold and ff_hot).

| Part | In the view |
|---|---|
| SEL0, SEL1, GENTLE, CLK, RST_N | adc_bridge with one threshold at supply/2 and 10 ps delay |
| sequencer | logic/pt_sequencer.sv in Icarus through logic/pt_sequencer_cosim.sv, outputs 100 ps after an input event |
| arm drives | dac_bridge at 0 and 1 V, the arm model's logic levels, with 20 ps edges |
| arms | four pt_series_arm from ANT to each throw and four pt_shunt_arm from each throw to VSS, with the corner's cards |
| RF wires | a series resistor and half the wire's capacitance to VSS at each end, on ANT and each throw, as layout/assembly.py writes them from the macro's extraction |
| IREF | a resistor to VSS that sinks 10 uA at polethrow_iref_volts |
| VDD | a resistor to VSS that draws 34.7 uA at 1.8 V |

The logic threshold sits at half the supply because the routed sequencer takes each input pin through a kit buffer, whose CMOS input switches near mid-supply, and a single level leaves no band in which the bridge reads an unknown state. polethrow_iref_volts is the IREF pin's level at 10 uA in switch_loss.sp's operating point at the corner (0.71 V at tt, 0.64 to 0.77 V over the corners). The VDD load is taken from the supply power row at tt in the README, 80.5 uW at 1.8 V with the select toggling at 1 MHz, less the 10 uA reference, which the power bench feeds from the same supply. With IREF fed from VDD the view therefore draws the row's 80.5 uW at 1.8 V. That row simulates the sequencer as its kit cells' schematics without its routed wiring, so the view's VDD load carries the same shortfall, and the drawn macro draws more.

The view leaves out the following:

- Compression. The arms are linear in their RF terminals.
- The gentle pre-charge beyond the arm's start_gentle level. A gentle make is the arm's first-order response from that level, up to 48 ns from the transistors' edges, so take gentle timing from the gentle bench.
- The couplings between throws, which move isolation by up to 0.53 dB.
- The delays of the sequencer's kit cells, and any supply current that follows the switching activity. Both loads are linear resistors, so their currents scale with the pin voltages.
- A real ground. The bridges, the arms' gate states and the series arms' admittances to ground all refer to node 0, so VSS must be node 0, and the view holds no ground-return inductance.
- The RF pins' DC path. The arms' conductances are those at 2.45 GHz and hold at DC too, so the DC resistance from a pin to VSS is not the macro's. Apply no DC to the RF pins, as on the macro.
- Mismatch, and any corner but the one whose cards you include.

model/decks/behavioural_check.sp shows that the view works. The model bench runs it at every corner on the corner's card file: a 100 MHz clock, reset, then throws 1 to 4 in turn in the fast range, 50 ns each, with a 2.45 GHz carrier fed into ANT from 50 ohm and every throw loaded by 50 ohm. ngspice starts every AC or SP analysis from its own operating point, in which d_cosim has not been clocked, so a throw that the sequencer selects cannot be carried into an SP run. The check therefore reads each throw's carrier in phase and in quadrature over the last 20 carrier periods of its dwell, and takes S21 as twice that amplitude over the source's. The bench stops unless every throw's series state is above 0.9 and its shunt state below 0.1 at the end of its dwell, and prints behavioural_il_error_db and behavioural_power_uw.

## Results

From the `signoff run signoff/polethrow.toml` that `.ci/run` made on a clean clone of commit 1964734 on 2026-12-23 (the reduced RC extraction of the core, the capacitance extraction of the drawn drivers and bias, the routed sequencer and the assembled macro's wire loads and RF wires, model fitted at each corner). network_error_db stayed below 3e-6 dB at every corner. The transistor loss is now read at the macro's pins, through the RF wires from the core (0.16 ohm and 37 fF on ANT, 0.08 ohm on each throw), which the model deck of that commit left out, so il_error_db reads 0.03 to 0.06 dB where it read 0.002 to 0.020 dB at the core's pins (commit 6c84a54).

| Corner | Transistor insertion loss | Model insertion loss | il_error_db | iso_error_db | hop_gap_ns | Series tau, fast on / off | Gentle edge error |
|---|---|---|---|---|---|---|---|
| tt | 0.907 dB | 0.862 dB | 0.0449 | 0.290 | 8.07 | 2.83 / 1.57 ns | 42 ns |
| ss_cold | 0.922 dB | 0.869 dB | 0.0531 | 0.354 | 8.73 | 3.02 / 1.69 ns | 47 ns |
| ss_hot | 1.128 dB | 1.073 dB | 0.0555 | 0.190 | 7.92 | 3.16 / 1.75 ns | 47 ns |
| ff_cold | 0.741 dB | 0.711 dB | 0.0305 | 0.500 | 8.07 | 2.56 / 1.43 ns | 31 ns |
| ff_hot | 0.974 dB | 0.935 dB | 0.0392 | 0.054 | 7.34 | 2.70 / 1.93 ns | 37 ns |

Every corner counts 2402 changes. The shunt's turn-on shows no driver lag at the fit's resolution, so its delay sits at the fit's floor of 10 ps at every corner. The fast edges agree with the transistors within 0.2 ns and the conduction fit within 8.4%. The gentle edges differ by up to 48 ns, because the pre-charge and the make leg give a jump and a ramp that a first-order response fits only in part. The smallest fast gap of the model, 7.34 ns at ff_hot, sits beside the transistor walk's 7.15 ns at the same corner (bbm, gap_walk). With the drivers' fast legs at their nominal currents (doc/failures.md) the series arm's fitted fast time constants are 0.1 to 0.9 ns shorter than on the schematic drivers of commit 210300f. At the core's pins, with wire resistance in the core, the agreement on loss was 0.02 dB at worst, against 0.01 dB on the capacitance-only core (commit 6c84a54). The isolation error reaches 0.50 dB at ff_cold.

![Model against the transistors](model_fit_tt.png)

### With the RF wires in the model deck

The model deck now carries the same RF wires as the transistor deck. The table below comes from the model bench's run at every corner in `make views` of commit c64e1a8 (`signoff sim signoff/polethrow.toml model --samples 0`), on the extracted netlists and the benches' assembly of that commit's build. Their transistor loss, fitted time constants, gentle edge errors and hop gaps read as in the table above. The `signoff run` that `.ci/run` made on a clean clone of commit d0897ba reads the same model figures at every corner.

| Corner | Model insertion loss | il_error_db at 2.40, 2.45, 2.50 GHz | iso_error_db at 2.40, 2.45, 2.50 GHz | behavioural_il_error_db | behavioural_power_uw |
|---|---|---|---|---|---|
| tt | 0.915 dB | 0.0104, 0.0088, 0.0073 | 0.324, 0.324, 0.325 | 0.00007 | 80.5 |
| ss_cold | 0.924 dB | 0.0041, 0.0023, 0.0004 | 0.389, 0.390, 0.390 | 0.00009 | 66.8 |
| ss_hot | 1.130 dB | 0.0044, 0.0024, 0.0006 | 0.150, 0.150, 0.150 | 0.00012 | 66.8 |
| ff_cold | 0.761 dB | 0.0213, 0.0201, 0.0189 | 0.530, 0.532, 0.534 | 0.00005 | 95.4 |
| ff_hot | 0.987 dB | 0.0147, 0.0134, 0.0120 | 0.071, 0.072, 0.074 | 0.00007 | 95.4 |

At 2.45 GHz the model reads 0.002 to 0.020 dB more loss than the transistors, the agreement it had at the core's pins. Off the carrier, where the model is not fitted, both errors move by at most 0.002 dB, so the arms' constant conductances and capacitances follow the transistors over the band. The wires move the isolation error from 0.29 to 0.32 dB at tt and from 0.19 to 0.15 dB at ss_hot. The behavioural view reads the model deck's loss within 0.00012 dB at every corner. Its supply power matches the row's 80.5 uW at tt only, because its loads are resistors sized at 1.8 V.

## Limits of the model

The model is linear in its RF terminals, so it carries no compression. It leaves out the couplings between throws, which moves isolation by up to 0.53 dB in the runs above. Its gentle edges are first-order, so gentle timing should be taken from the gentle bench. Each figure it gives is a model figure fitted at one corner.
