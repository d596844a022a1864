# Gentle dwell record

The gentle dwell is 128 cycles of the 100 MHz clock, 1.28 us from the break to the make. It must be at least 1.5 times the slowest turn-off of the old series arm, timed from the break to its gate falling below 0.2 V, over the corners and 30 mismatch samples. The turn-off is set by the 3 uA break leg of the series driver, which discharges the 0.2 pF hold capacitor and the arm's gate through its gate resistor.

At the nominal corners the turn-off is 321 ns (ss_hot) to 391 ns (ff_cold), from the gentle bench in `signoff run signoff/polethrow.toml` of 2026-12-22. The two slowest corners, ff_cold and ss_cold, differ by 1.2 ns, so both were run with 30 mismatch samples outside CI, as `signoff sim signoff/polethrow.toml gentle --corner CORNER --samples 30`, on the schematic. Those two runs used the gentle bench as it then stood, with the carrier gated off between the fall and the rise and a 1 ns maximum time step. The bench now runs the carrier throughout at a 10 ps step, which moved the nominal rise at tt from 466.6 to 467.0 ns, and the mismatch runs were not repeated with it.

| Corner | Turn-off, nominal | Turn-off over 30 samples | Rise over 30 samples |
|---|---|---|---|
| ss_cold | 389 ns | 334 to 444 ns (sigma 24 ns) | 448 to 615 ns |
| ff_cold | 391 ns | 336 to 444 ns (sigma 24 ns) | 129 to 407 ns |

The slowest turn-off over both corners and all 60 samples is 444 ns, and 1.5 times that is 666 ns, so the 1.28 us dwell holds with a factor of 2.9 on the slowest sample. GENTLE_DWELL stays at 128 cycles.

The same runs show a weakness of the gentle rise that the nominal corners hide. Once the new shunt lets go, the new throw sits on a plateau of 11 to 13% of its final envelope (11.2% at ff_cold) until its series gate nears threshold, because the unloaded ANT reaches it through the off series arm. Where the plateau stays above 10%, the rise is timed from the shunt's release. In 7 of the 30 ff_cold samples the plateau fell below 10%, the 10% point moved into the gate's climb, and the rise read 129 to 156 ns, six of them below the 150 ns limit. The locked rise row has no mismatch samples and passes at every corner, but the case stays in signoff/pending until the plateau is moved well away from 10%.
