# Gentle dwell record

In the gentle range the old series arm is turned off at the break and the new one is turned on 128 cycles of the 100 MHz clock later, 1.28 us, at the make. The dwell must be at least 1.5 times the slowest turn-off of the old series arm, timed from the break to its driver output falling below 0.2 V, over the corners and 30 mismatch samples. The turn-off is set by the 2 uA break leg of the series driver, which discharges the 0.2 pF hold capacitor and the arm's gate through its gate resistor.

## Gentle make

At the make the new shunt lets go, and the new throw sits on a leak plateau of about 18% of its final envelope, which the unloaded ANT feeds through the off series arm. The series driver's follower brings the gate within tens of nanoseconds to just below the arm's conduction point, taken from the replica in pt_bias, and the make leg of about 0.5 uA then carries it slowly through the conduction window. The gentle bench prints these figures:

| Figure | Definition |
|---|---|
| rise_ns | 10 to 90% of the new throw's envelope, from 200 ns before the make to 1.5 us after it (locked row rise_gentle) |
| climb_ns | 10 to 90% of the way from the plateau to the final envelope (project row climb_gentle, at least 150 ns) |
| fall_ns | turn-off, break to the old series driver output below 0.2 V |
| old_fall_ns | 90 to 10% of the way down of the old throw's envelope onto its own leak level |
| dead_ns | make to the climb's 10% point |
| plateau_pct | plateau level as a percentage of the final envelope |
| precharge_mv | driver output at the climb's 10% point less the pre-charge level |

The plateau is the envelope from 10 ns after the shunt's release until it first passes 10% of the way to the final level, and its level is the median over that stretch. The pre-charge level is where the slope of the driver output, averaged over whole carrier periods, falls to twice its mean slope through the climb. This reads 13 to 24 mV more margin than the point where the follower's current falls to the make leg's, because the gate takes less charge below the conduction point than in it. The bias row of signoff/bias.toml holds the level of a follower copy at the make current 20 to 50 mV below the arm's 10% point, and reads 26 to 44 mV over the five corners on the drawn bias.

## Nominal corners

These figures come from the reduced RC extraction of the core and the capacitance extraction of the drawn drivers and bias, in the `signoff run signoff/polethrow.toml` that `.ci/run` made on a clean clone of commit 6c84a54 on 2026-12-22.

| Corner | Rise | Climb | Turn-off | Old throw fall | Dead time | Plateau | Pre-charge margin |
|---|---|---|---|---|---|---|---|
| tt | 396.6 ns | 371.6 ns | 456.5 ns | 94.5 ns | 64.8 ns | 18.5% | 38.3 mV |
| ss_cold | 384.0 ns | 359.4 ns | 449.1 ns | 88.2 ns | 64.4 ns | 19.3% | 33.2 mV |
| ss_hot | 516.4 ns | 473.9 ns | 444.6 ns | 120.9 ns | 89.3 ns | 19.2% | 51.2 mV |
| ff_cold | 302.8 ns | 274.8 ns | 456.9 ns | 70.3 ns | 56.6 ns | 18.2% | 38.6 mV |
| ff_hot | 447.5 ns | 418.7 ns | 505.8 ns | 119.8 ns | 69.9 ns | 17.9% | 41.8 mV |

The climb is shortest at ff_cold, the rise longest at ss_hot and the turn-off longest at ff_hot, so those three corners were run with 30 mismatch samples.

## 30 mismatch samples

These figures come from the same netlists, in `make gentle-mc` (`signoff sim signoff/polethrow.toml gentle --corner C --samples 30`) at ff_cold and ss_hot and the same command at ff_hot, on 2026-12-22 and outside CI.

| Sample | ff_cold rise (ns) | ff_cold climb (ns) | ff_cold turn-off (ns) | ss_hot rise (ns) | ss_hot climb (ns) | ss_hot turn-off (ns) | ff_hot rise (ns) | ff_hot climb (ns) | ff_hot turn-off (ns) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 327.5 | 290.8 | 468.7 | 544.6 | 490.0 | 452.8 | 471.6 | 434.0 | 514.8 |
| 2 | 311.7 | 282.0 | 423.0 | 525.5 | 481.4 | 420.1 | 455.9 | 425.6 | 475.6 |
| 3 | 321.6 | 292.0 | 455.2 | 537.2 | 492.0 | 443.4 | 465.8 | 435.3 | 503.8 |
| 4 | 306.6 | 278.7 | 485.4 | 519.5 | 477.9 | 464.2 | 450.8 | 422.4 | 528.3 |
| 5 | 319.3 | 283.8 | 440.5 | 533.8 | 482.4 | 432.8 | 463.0 | 427.1 | 491.6 |
| 6 | 295.8 | 267.7 | 481.3 | 509.4 | 465.9 | 461.0 | 440.8 | 411.6 | 523.4 |
| 7 | 376.1 | 331.9 | 467.9 | 592.5 | 528.8 | 452.3 | 515.9 | 471.6 | 512.8 |
| 8 | 297.6 | 274.1 | 434.8 | 512.5 | 473.7 | 428.7 | 443.4 | 418.2 | 487.1 |
| 9 | 308.8 | 283.4 | 461.3 | 523.3 | 483.3 | 447.5 | 453.7 | 427.2 | 509.1 |
| 10 | 320.2 | 289.7 | 504.6 | 536.6 | 489.6 | 477.7 | 464.9 | 433.3 | 546.6 |
| 11 | 338.8 | 301.0 | 478.9 | 556.3 | 500.5 | 460.1 | 482.1 | 443.6 | 524.2 |
| 12 | 308.3 | 278.0 | 417.7 | 522.5 | 476.9 | 416.4 | 452.9 | 421.7 | 471.1 |
| 13 | 296.8 | 271.1 | 441.3 | 507.0 | 469.4 | 433.6 | 440.4 | 414.6 | 494.0 |
| 14 | 285.8 | 263.6 | 445.8 | 497.2 | 461.6 | 436.4 | 430.9 | 407.6 | 494.4 |
| 15 | 331.7 | 298.7 | 480.5 | 548.7 | 498.4 | 460.9 | 475.8 | 441.6 | 524.2 |
| 16 | 310.9 | 282.9 | 410.7 | 523.5 | 482.3 | 411.1 | 454.8 | 426.3 | 464.2 |
| 17 | 331.0 | 299.0 | 573.6 | 547.9 | 498.8 | 523.8 | 474.8 | 441.8 | 602.2 |
| 18 | 307.2 | 284.3 | 408.7 | 522.3 | 484.6 | 409.5 | 452.7 | 428.1 | 463.0 |
| 19 | 309.7 | 282.1 | 514.0 | 524.3 | 481.6 | 483.8 | 454.4 | 425.6 | 553.2 |
| 20 | 327.6 | 299.1 | 436.8 | 542.9 | 499.2 | 429.9 | 471.6 | 442.1 | 486.2 |
| 21 | 318.4 | 290.4 | 462.6 | 534.8 | 490.4 | 448.7 | 463.0 | 433.6 | 509.9 |
| 22 | 328.9 | 300.6 | 423.4 | 545.9 | 501.0 | 420.5 | 473.7 | 443.8 | 473.6 |
| 23 | 269.7 | 248.5 | 398.9 | 478.8 | 443.8 | 402.6 | 414.3 | 391.9 | 455.2 |
| 24 | 313.9 | 285.5 | 418.5 | 529.2 | 485.5 | 416.9 | 458.7 | 429.1 | 471.6 |
| 25 | 314.4 | 290.8 | 425.0 | 529.5 | 491.4 | 421.4 | 459.2 | 434.3 | 477.3 |
| 26 | 308.1 | 275.8 | 462.6 | 522.8 | 474.5 | 448.3 | 452.6 | 419.5 | 510.7 |
| 27 | 290.9 | 265.1 | 467.1 | 503.7 | 463.3 | 451.6 | 436.0 | 409.0 | 513.6 |
| 28 | 309.4 | 279.6 | 456.5 | 523.4 | 478.8 | 444.2 | 453.6 | 423.1 | 504.6 |
| 29 | 298.5 | 273.6 | 486.7 | 511.0 | 472.5 | 465.4 | 443.3 | 417.5 | 530.8 |
| 30 | 296.4 | 271.8 | 445.8 | 510.2 | 470.8 | 436.4 | 441.6 | 415.6 | 495.2 |

| Corner | Rise over 30 samples | Climb over 30 samples | Turn-off over 30 samples | Pre-charge margin | Dead time |
|---|---|---|---|---|---|
| ff_cold | 269.7 to 376.1 ns (sigma 19.3 ns) | 248.5 to 331.9 ns (sigma 15.2 ns) | 398.9 to 573.6 ns (sigma 36.5 ns) | 29.8 to 48.7 mV | 48.5 to 75.4 ns |
| ss_hot | 478.8 to 592.5 ns (sigma 20.9 ns) | 443.8 to 528.8 ns (sigma 15.7 ns) | 402.6 to 523.8 ns (sigma 25.6 ns) | 42.6 to 60.4 mV | 79.7 to 112.1 ns |
| ff_hot | 414.3 to 515.9 ns (sigma 18.5 ns) | 391.9 to 471.6 ns (sigma 14.6 ns) | 455.2 to 602.2 ns (sigma 31.1 ns) | 36.6 to 54.9 mV | 62.4 to 87.2 ns |

Every one of the 90 samples has a rise between 150 ns and 1 us and a climb of at least 150 ns, and the pre-charge lands below the 10% point in each of them. The shortest climb is 248.5 ns (ff_cold sample 23), the longest rise 592.5 ns (ss_hot sample 7) and the slowest turn-off 602.2 ns (ff_hot sample 17).

## Earlier runs

Before the drivers and the bias were drawn, with the series driver's legs in other model bins than their roots (doc/failures.md), the same 30-sample runs at ff_cold and ss_hot read as below, first on the capacitance-only core and then on the reduced RC core, both with the bias and drivers as schematic.

| Corner | Rise over 30 samples | Climb over 30 samples | Turn-off over 30 samples | Pre-charge margin | Dead time |
|---|---|---|---|---|---|
| ff_cold, capacitance-only core | 242.1 to 293.5 ns (sigma 12.6 ns) | 206.8 to 251.9 ns (sigma 11.0 ns) | 292.4 to 374.0 ns (sigma 17.2 ns) | 53.3 to 70.4 mV | 56.6 to 71.9 ns |
| ss_hot, capacitance-only core | 477.7 to 548.9 ns (sigma 17.3 ns) | 412.8 to 472.4 ns (sigma 14.5 ns) | 261.7 to 310.8 ns (sigma 10.3 ns) | 77.9 to 95.4 mV | 104.4 to 127.8 ns |
| ff_cold, RC core | 241.0 to 292.1 ns (sigma 12.8 ns) | 204.5 to 249.2 ns (sigma 11.1 ns) | 292.8 to 374.4 ns (sigma 17.4 ns) | 55.8 to 75.0 mV | 56.8 to 72.2 ns |
| ss_hot, RC core | 475.6 to 546.8 ns (sigma 17.5 ns) | 409.3 to 468.5 ns (sigma 14.6 ns) | 261.8 to 311.1 ns (sigma 10.5 ns) | 78.5 to 97.7 mV | 104.4 to 128.2 ns |

## Dwell rule

The slowest turn-off over the five corners and the 90 samples is 602.2 ns (ff_hot sample 17), and 1.5 times that is 903 ns, so the 1.28 us dwell holds with a factor of 2.1. The slowest turn-off at the six crossings outside the locked corners is 562 ns, at slow devices, cold and the high supply, without mismatch (doc/crossings.md). GENTLE_DWELL stays at 128 cycles. ss_cold was not run with mismatch.
