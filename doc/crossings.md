# Crossing runs

Each block's shortest bench was run once outside CI at six crossings of the specification's ranges that the locked corners do not cover. Four set the passives against the transistors: slow devices with low resistor and capacitor values, and fast devices with high ones, each at both ends of the temperature range. Two set the supply against the process: fast devices hot at the low supply, and slow devices cold at the high supply. The corners are defined in benches/crossings.toml, which includes the macro's configuration, and the runs were `make crossings` (`signoff sim benches/crossings.toml sparam bbm gentle compression --samples 0`) of commit 810156c on 2026-12-22, on the reduced RC extraction of the core (doc/wire_resistance.md) and the capacitance extraction of the drawn drivers and bias. The same runs earlier that day with the bias and drivers as schematic, on the RC core and before it on the capacitance-only core, gave the same verdicts. The sequencer's own bench runs in Icarus, where no corner applies.

| Figure | ss, R and C low, 1.62 V, -40 C | ss, R and C low, 1.62 V, 125 C | ff, R and C high, 1.98 V, -40 C | ff, R and C high, 1.98 V, 125 C | ff, 1.62 V, 125 C | ss, 1.98 V, -40 C | Limit |
|---|---|---|---|---|---|---|---|
| Insertion loss (sparam) | 0.887 dB | 1.090 dB | 0.673 dB | 0.904 dB | 0.975 dB | 0.817 dB | at most 1.5 dB |
| Isolation (sparam) | 35.9 dB | 33.5 dB | 38.3 dB | 35.1 dB | 34.8 dB | 36.4 dB | at least 25 dB |
| S11, worst from 0.1 to 2.5 GHz (sparam) | -13.7 dB | -12.9 dB | -15.0 dB | -14.2 dB | -14.2 dB | -13.8 dB | stretch, at most -12 dB |
| Gap, walk from the gentle range (bbm) | 8.92 ns | 8.19 ns | 7.36 ns | 6.34 ns | 7.76 ns | 7.91 ns | at least 2 ns |
| Gentle rise, 10 to 90% (gentle) | 353 ns | 477 ns | 329 ns | 483 ns | 465 ns | 362 ns | 150 ns to 1 us |
| Gentle climb from the plateau (gentle) | 328 ns | 438 ns | 301 ns | 452 ns | 429 ns | 344 ns | at least 150 ns |
| Gentle turn-off, break to 0.2 V (gentle) | 407 ns | 404 ns | 502 ns | 555 ns | 395 ns | 562 ns | at most 853 ns, two thirds of the dwell |
| Compression at +6 dBm, worst range (compression) | 0.007 dB | 0.012 dB | 0.003 dB | 0.025 dB | 0.027 dB | 0.005 dB | at most 1 dB |
| Compression at +10 dBm, worst range (compression) | 0.036 dB | 0.081 dB | 0.096 dB | 0.273 dB | 0.279 dB | 0.030 dB | stretch, at most 1 dB |

Every block kept working at every crossing, and every figure is inside its limit, so no crossing needed a mend or a row of its own. The slowest gentle turn-off is 562 ns, at slow devices, cold and the high supply, because the 2 uA break leg's current falls while the gate starts from the higher supply. 1.5 times that is 843 ns, inside the 1.28 us dwell. Compression at +6 dBm at the ff, 1.62 V, 125 C crossing is 0.027 dB, far below the 0.5 dB at which the arms would become stacks of two devices, so the arms stay single devices.
