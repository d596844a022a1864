# Gentle dwell record

In the gentle range the old series arm is turned off at the break and the new one is turned on 128 cycles of the 100 MHz clock later, 1.28 us, at the make. The dwell must be at least 1.5 times the slowest turn-off of the old series arm, timed from the break to its driver output falling below 0.2 V, over the corners and 30 mismatch samples. The turn-off is set by the 3 uA break leg of the series driver, which discharges the 0.2 pF hold capacitor and the arm's gate through its gate resistor.

## Gentle make

At the make the new shunt lets go, and the new throw sits on a leak plateau of about 16% of its final envelope, which the unloaded ANT feeds through the off series arm. The series driver's follower brings the gate within tens of nanoseconds to just below the arm's conduction point, taken from the replica in pt_bias, and the make leg of about 0.5 uA then carries it slowly through the conduction window. The gentle bench prints these figures:

| Figure | Definition |
|---|---|
| rise_ns | 10 to 90% of the new throw's envelope, from 200 ns before the make to 1.5 us after it (locked row rise_gentle) |
| climb_ns | 10 to 90% of the way from the plateau to the final envelope (project row climb_gentle, at least 150 ns) |
| fall_ns | turn-off, break to the old series driver output below 0.2 V |
| old_fall_ns | 90 to 10% of the way down of the old throw's envelope onto its own leak level |
| dead_ns | make to the climb's 10% point |
| plateau_pct | plateau level as a percentage of the final envelope |
| precharge_mv | driver output at the climb's 10% point less the pre-charge level |

The plateau is the envelope from 10 ns after the shunt's release until it first passes 10% of the way to the final level, and its level is the median over that stretch. The pre-charge level is where the slope of the driver output, averaged over whole carrier periods, falls to twice its mean slope through the climb. This reads 13 to 24 mV more margin than the point where the follower's current falls to the make leg's, because the gate takes less charge below the conduction point than in it. At that crossing the drive sits 28 to 49 mV below the 10% point over the corners, from transient runs of the schematic bias, drivers and core without the carrier.

## Nominal corners

These figures come from the extracted core with the bias and drivers as schematic (216 um series arms), in `signoff sim signoff/polethrow.toml gentle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` of 2026-12-22. The CI run of the same day gave the same rise and climb.

| Corner | Rise | Climb | Turn-off | Old throw fall | Dead time | Plateau | Pre-charge margin |
|---|---|---|---|---|---|---|---|
| tt | 384.9 ns | 337.5 ns | 325.4 ns | 66.4 ns | 81.7 ns | 16.8% | 67.1 mV |
| ss_cold | 376.8 ns | 325.8 ns | 357.3 ns | 70.0 ns | 84.6 ns | 17.4% | 59.0 mV |
| ss_hot | 530.1 ns | 453.9 ns | 295.6 ns | 79.2 ns | 118.7 ns | 17.6% | 87.9 mV |
| ff_cold | 279.4 ns | 237.3 ns | 347.9 ns | 52.9 ns | 65.6 ns | 16.4% | 63.9 mV |
| ff_hot | 430.8 ns | 383.2 ns | 319.3 ns | 73.7 ns | 84.2 ns | 16.4% | 73.1 mV |

The climb is shortest at ff_cold and the rise longest at ss_hot, so those two corners bound the climb and were run with 30 mismatch samples.

## 30 mismatch samples

These figures come from the extracted core with the bias and drivers as schematic, in `make gentle-mc` (`signoff sim signoff/polethrow.toml gentle --corner C --samples 30`) at ff_cold and ss_hot, of 2026-12-22 and outside CI.

| Sample | ff_cold rise (ns) | ff_cold climb (ns) | ff_cold turn-off (ns) | ss_hot rise (ns) | ss_hot climb (ns) | ss_hot turn-off (ns) |
|---|---|---|---|---|---|---|
| 1 | 265.1 | 225.9 | 335.6 | 513.2 | 439.0 | 288.3 |
| 2 | 260.3 | 219.5 | 344.6 | 503.2 | 430.4 | 293.6 |
| 3 | 254.9 | 217.6 | 340.5 | 496.9 | 428.1 | 291.2 |
| 4 | 261.3 | 222.2 | 366.6 | 505.8 | 433.9 | 306.6 |
| 5 | 284.2 | 242.8 | 326.6 | 536.7 | 460.7 | 282.9 |
| 6 | 273.7 | 228.5 | 345.8 | 522.0 | 441.8 | 294.4 |
| 7 | 266.3 | 227.9 | 320.1 | 513.8 | 441.8 | 278.9 |
| 8 | 272.9 | 229.5 | 345.4 | 520.2 | 443.4 | 294.4 |
| 9 | 280.6 | 238.5 | 347.4 | 532.4 | 455.3 | 295.2 |
| 10 | 283.1 | 239.7 | 309.9 | 535.1 | 456.9 | 272.8 |
| 11 | 268.6 | 227.3 | 356.4 | 515.4 | 440.6 | 300.6 |
| 12 | 280.2 | 242.6 | 337.3 | 531.8 | 461.0 | 289.1 |
| 13 | 272.5 | 230.2 | 365.4 | 519.3 | 444.3 | 305.8 |
| 14 | 269.9 | 231.9 | 350.0 | 518.0 | 447.2 | 296.9 |
| 15 | 282.5 | 242.9 | 332.0 | 534.3 | 461.3 | 286.2 |
| 16 | 266.4 | 225.3 | 317.6 | 511.3 | 437.9 | 277.3 |
| 17 | 246.7 | 207.9 | 292.4 | 482.4 | 413.8 | 261.7 |
| 18 | 269.2 | 230.4 | 339.3 | 515.4 | 445.0 | 290.3 |
| 19 | 257.9 | 223.9 | 323.4 | 499.3 | 436.3 | 280.9 |
| 20 | 242.1 | 206.8 | 374.0 | 477.7 | 412.8 | 310.8 |
| 21 | 264.9 | 224.2 | 352.8 | 509.7 | 436.4 | 298.5 |
| 22 | 293.5 | 249.8 | 332.8 | 546.9 | 469.4 | 286.6 |
| 23 | 276.0 | 238.1 | 349.5 | 527.1 | 455.5 | 296.8 |
| 24 | 293.5 | 251.9 | 348.3 | 548.9 | 472.4 | 296.0 |
| 25 | 257.1 | 220.8 | 361.7 | 499.6 | 432.2 | 303.8 |
| 26 | 268.1 | 225.7 | 344.2 | 514.9 | 438.4 | 293.2 |
| 27 | 282.9 | 240.8 | 346.7 | 534.6 | 458.3 | 294.8 |
| 28 | 259.6 | 217.9 | 331.9 | 504.2 | 427.9 | 286.2 |
| 29 | 284.7 | 241.8 | 332.0 | 535.6 | 459.4 | 286.2 |
| 30 | 286.2 | 236.9 | 326.7 | 539.2 | 452.4 | 283.0 |

| Corner | Rise over 30 samples | Climb over 30 samples | Turn-off over 30 samples | Pre-charge margin | Dead time |
|---|---|---|---|---|---|
| ff_cold | 242.1 to 293.5 ns (sigma 12.6 ns) | 206.8 to 251.9 ns (sigma 11.0 ns) | 292.4 to 374.0 ns (sigma 17.2 ns) | 53.3 to 70.4 mV | 56.6 to 71.9 ns |
| ss_hot | 477.7 to 548.9 ns (sigma 17.3 ns) | 412.8 to 472.4 ns (sigma 14.5 ns) | 261.7 to 310.8 ns (sigma 10.3 ns) | 77.9 to 95.4 mV | 104.4 to 127.8 ns |

Every one of the 60 samples has a rise between 150 ns and 1 us and a climb of at least 150 ns, and the pre-charge lands below the 10% point in each of them. The shortest climb is 206.8 ns (ff_cold sample 20) and the longest rise 548.9 ns (ss_hot sample 24).

## 30 mismatch samples on the RC core

The same two runs were made again once the core was signed off on the reduced RC extraction (doc/wire_resistance.md), with `make gentle-mc` at ff_cold and `signoff sim signoff/polethrow.toml gentle --corner ss_hot --samples 30` at ss_hot, on 2026-12-22 and outside CI. The ss_hot half of `make gentle-mc` had found no core netlist, because the layout was redrawn while it ran, and was started again by hand.

| Corner | Rise over 30 samples | Climb over 30 samples | Turn-off over 30 samples | Pre-charge margin | Dead time |
|---|---|---|---|---|---|
| ff_cold | 241.0 to 292.1 ns (sigma 12.8 ns) | 204.5 to 249.2 ns (sigma 11.1 ns) | 292.8 to 374.4 ns (sigma 17.4 ns) | 55.8 to 75.0 mV | 56.8 to 72.2 ns |
| ss_hot | 475.6 to 546.8 ns (sigma 17.5 ns) | 409.3 to 468.5 ns (sigma 14.6 ns) | 261.8 to 311.1 ns (sigma 10.5 ns) | 78.5 to 97.7 mV | 104.4 to 128.2 ns |

Every one of the 60 samples again has a rise between 150 ns and 1 us and a climb of at least 150 ns, with the pre-charge below the 10% point. Against the capacitance-only core, the ends of every range moved by at most 4 ns.

## Dwell rule

The slowest turn-off over the five corners and the 60 samples is 374.0 ns (ff_cold sample 20) on the capacitance-only core and 374.4 ns on the RC core. The slowest seen anywhere is 447 ns, at the slow, cold, high-supply crossing (doc/crossings.md), and 1.5 times that is 671 ns, so the 1.28 us dwell holds with a factor of 2.9. GENTLE_DWELL stays at 128 cycles. ss_cold was not run with mismatch.
