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

These figures come from the schematic, in `signoff sim signoff/polethrow.toml gentle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 4` of 2026-12-22, the same bench as `--corner C` at each corner alone. In that run the make leg's junction areas were still those of a 1 um device. The nominal runs at ff_cold and ss_hot inside the 30-sample runs below, with the final areas, differ from it by at most 0.2 ns and 1 mV.

| Corner | Rise | Climb | Turn-off | Old throw fall | Dead time | Plateau | Pre-charge margin |
|---|---|---|---|---|---|---|---|
| tt | 384.8 ns | 341.0 ns | 378.5 ns | 69.3 ns | 78.7 ns | 16.6% | 54.0 mV |
| ss_cold | 378.2 ns | 331.0 ns | 410.8 ns | 72.9 ns | 81.1 ns | 17.2% | 47.5 mV |
| ss_hot | 526.6 ns | 456.4 ns | 340.5 ns | 83.2 ns | 113.6 ns | 17.3% | 67.4 mV |
| ff_cold | 288.1 ns | 248.5 ns | 408.3 ns | 56.7 ns | 63.6 ns | 16.4% | 52.6 mV |
| ff_hot | 429.1 ns | 386.4 ns | 374.8 ns | 77.6 ns | 80.5 ns | 16.2% | 56.5 mV |

The climb is shortest at ff_cold and the rise longest at ss_hot, so those two corners bound the climb and were run with 30 mismatch samples.

## 30 mismatch samples

These figures come from the schematic, in `signoff sim signoff/polethrow.toml gentle --corner ff_cold --samples 30 -j 2` and the same at ss_hot, both of 2026-12-22 and outside CI. `make gentle-mc` runs the pair. Each run also repeats the nominal corner, which reads 288.2 ns of rise, 248.5 ns of climb and 408.3 ns of turn-off at ff_cold, and 526.8 ns, 456.5 ns and 340.5 ns at ss_hot.

| Sample | ff_cold rise (ns) | ff_cold climb (ns) | ff_cold turn-off (ns) | ss_hot rise (ns) | ss_hot climb (ns) | ss_hot turn-off (ns) |
|---|---|---|---|---|---|---|
| 1 | 273.3 | 236.9 | 394.0 | 510.5 | 442.7 | 332.3 |
| 2 | 269.2 | 230.8 | 404.2 | 501.8 | 434.8 | 338.1 |
| 3 | 263.1 | 228.5 | 399.7 | 494.4 | 432.1 | 335.6 |
| 4 | 269.9 | 233.2 | 430.3 | 503.2 | 437.7 | 353.2 |
| 5 | 294.0 | 254.1 | 383.4 | 534.4 | 463.0 | 325.8 |
| 6 | 282.7 | 239.8 | 405.8 | 519.5 | 445.4 | 338.9 |
| 7 | 274.1 | 238.8 | 375.6 | 510.4 | 445.0 | 321.3 |
| 8 | 282.3 | 240.5 | 405.5 | 518.4 | 446.9 | 338.9 |
| 9 | 289.2 | 249.6 | 407.5 | 528.6 | 457.8 | 340.2 |
| 10 | 291.6 | 250.9 | 363.8 | 530.9 | 459.5 | 314.0 |
| 11 | 278.3 | 238.6 | 418.5 | 514.4 | 444.3 | 346.6 |
| 12 | 287.2 | 253.2 | 396.0 | 526.0 | 462.8 | 333.2 |
| 13 | 282.2 | 241.7 | 428.7 | 517.5 | 447.8 | 352.4 |
| 14 | 278.4 | 242.8 | 411.1 | 515.0 | 450.0 | 342.2 |
| 15 | 293.1 | 254.4 | 389.6 | 532.8 | 463.6 | 329.5 |
| 16 | 275.5 | 236.3 | 372.8 | 509.2 | 441.9 | 319.7 |
| 17 | 254.9 | 218.7 | 343.4 | 480.9 | 418.6 | 301.4 |
| 18 | 277.8 | 241.5 | 398.1 | 512.3 | 448.0 | 334.4 |
| 19 | 264.9 | 234.3 | 379.7 | 494.9 | 439.4 | 323.8 |
| 20 | 250.3 | 217.6 | 439.3 | 476.3 | 417.8 | 358.1 |
| 21 | 273.9 | 235.3 | 414.0 | 507.3 | 440.1 | 343.8 |
| 22 | 302.5 | 261.1 | 390.4 | 542.7 | 471.0 | 330.3 |
| 23 | 284.3 | 249.1 | 410.3 | 523.4 | 457.8 | 341.8 |
| 24 | 302.2 | 262.9 | 408.7 | 544.4 | 473.9 | 340.9 |
| 25 | 266.4 | 231.9 | 424.2 | 498.5 | 436.1 | 349.9 |
| 26 | 276.6 | 236.8 | 403.8 | 511.7 | 442.2 | 338.1 |
| 27 | 292.0 | 252.0 | 407.1 | 531.0 | 460.8 | 339.7 |
| 28 | 267.4 | 228.9 | 389.5 | 501.1 | 432.3 | 329.5 |
| 29 | 293.1 | 252.9 | 389.5 | 531.1 | 461.6 | 329.5 |
| 30 | 295.1 | 248.4 | 383.4 | 535.4 | 455.6 | 326.2 |

| Corner | Rise over 30 samples | Climb over 30 samples | Turn-off over 30 samples | Pre-charge margin | Dead time |
|---|---|---|---|---|---|
| ff_cold | 250.3 to 302.5 ns (sigma 13.1 ns) | 217.6 to 262.9 ns (sigma 11.3 ns) | 343.4 to 439.3 ns (sigma 20.5 ns) | 41.1 to 55.2 mV | 54.5 to 69.9 ns |
| ss_hot | 476.3 to 544.4 ns (sigma 17.0 ns) | 417.8 to 473.9 ns (sigma 13.9 ns) | 301.4 to 358.1 ns (sigma 12.1 ns) | 60.7 to 76.8 mV | 98.8 to 122.3 ns |

Every one of the 60 samples has a rise between 150 ns and 1 us and a climb of at least 150 ns, and the pre-charge lands below the 10% point in each of them. The shortest climb is 217.6 ns (ff_cold sample 20) and the longest rise 544.4 ns (ss_hot sample 24). Sample 20 has the shortest climb and the slowest turn-off at both corners, which points to the gentle roots in pt_bias, since they feed both the make and the break legs.

## Dwell rule

The slowest turn-off over the five corners and the 60 samples is 439.3 ns (ff_cold sample 20), and 1.5 times that is 659 ns, so the 1.28 us dwell holds with a factor of 2.9 on the slowest sample. GENTLE_DWELL stays at 128 cycles. The nominal turn-off at ss_cold (410.8 ns) is 2.5 ns slower than at ff_cold, and ss_cold was not run with mismatch in this round. With the ff_cold spread its slowest sample would come near 442 ns, which still leaves a factor of 2.9.
