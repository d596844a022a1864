# polethrow datasheet

polethrow is a reflective SP4T antenna-select switch for 2.4 GHz, built as a SKY130 hard macro. ANT is routed to one of RF1 to RF4 through a series nfet_01v8 arm in deep n-well, while every other throw is grounded by its shunt arm. Gate and body of every arm float through res_high_po resistors. A break-before-make sequencer moves the switch on a 100 MHz clock in one of two ranges.

Every figure on this page comes from the schematic with estimated wire loads, in the `signoff run signoff/polethrow.toml` that `.ci/run` made on a clean clone on 2026-12-22, from the bench named beside it. None comes from an extracted layout, because the core is not drawn yet, and none comes from the model, which is not written yet. Every figure is untrimmed.

## Ranges

| Range | GENTLE | Dwell from break to make | Make, registering edge to 90% of the envelope | Envelope rise, 10 to 90% |
|---|---|---|---|---|
| fast | 0 | 1 cycle (10 ns) | 13.6 ns at tt, 14.6 ns at worst | not measured |
| gentle | 1 | 128 cycles (1.28 us) | about 1.3 us plus the rise | 467 ns at tt, 197 to 552 ns over corners |

In the fast range the old series arm turns off and the old shunt arm turns on at the edge that registers SEL. One cycle later the new shunt arm turns off and the new series arm turns on. In the gentle range the old shunt arm turns on one cycle before the make, and the series drivers run from 0.6 uA (make) and 3 uA (break) legs, so the new throw's envelope rises over a few hundred nanoseconds. When the range changes from gentle to fast, FAST rises at the registering edge and the break follows one edge later, so the make comes two edges after the registering edge.

## Timing

| Symbol | Quantity | Value |
|---|---|---|
| f_CLK | clock frequency | 100 MHz |
| t_make,fast | registering edge to 90% of the new envelope, fast range | 13.6 ns at tt, 14.6 ns at ss_cold (fast) |
| t_gap | old throw at 10% to new throw at 10%, fast range | 8.15 ns at tt, 7.15 ns at ff_hot (fast); 7.54 ns worst of 30 samples at ss_hot (bbm) |
| t_fall,gentle | break to the old series gate below 0.2 V, gentle range | 360 ns at tt, 391 ns at ff_cold (gentle) |
| t_rise,gentle | 10 to 90% of the new envelope, gentle range | 467 ns at tt, 197 ns at ff_hot, 552 ns at ss_hot (gentle); under mismatch at ff_cold as low as 129 ns (doc/gentle_dwell.md) |
| t_make,after gentle | first fast change after a gentle one | 23.6 ns at tt (hops) |

SEL and GENTLE are sampled on the rising edge of CLK and ignored while a change is in progress. The first edge after reset makes the selected throw without a break. During reset every series arm is off and every shunt arm is on.

## RF performance

| Figure | tt | Worst over corners | Limit |
|---|---|---|---|
| Insertion loss, ANT to the selected throw, 2.45 GHz (sparam) | 0.586 dB | 0.808 dB at ss_hot | at most 1.5 dB |
| Throw-to-throw isolation, 2.45 GHz (sparam) | 43.4 dB | 38.9 dB at ss_hot | at least 25 dB |
| S11 at ANT, worst from 0.1 to 2.5 GHz (sparam) | -12.4 dB | -11.2 dB at ss_hot | stretch, at most -12 dB, missed |
| Compression at +6 dBm, worst range (compression) | 0.006 dB | 0.023 dB at ff_hot | at most 1 dB |
| Compression at +10 dBm, worst range (compression) | 0.086 dB | 0.273 dB at ff_hot | stretch, at most 1 dB |

Over 30 mismatch samples at ss_cold and ss_hot the insertion loss stays at or below 0.809 dB.

![S-parameters at tt](sparameters_tt.png)

![Fast range walk at tt](fast_walk_tt.png)

The plots are written by doc/plot_datasheet.py from the sparam and fast runs at tt of the first sign-off run of 2026-12-22, whose figures for those two benches equal the ones above.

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

Couple the RF pins through capacitors, because each carries a DC path to VSS.

## Supply

| Figure | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Reference current into IREF | 10 uA |
| Average supply power at tt, 1.8 V, 27 C, fast range, SEL toggling at 1 MHz, with the reference current (power) | 67.2 uW |
