# Crossing runs

Each block's shortest bench was run once outside CI at two crossings of the specification's ranges that the locked corners do not cover: fast process and hot at the low supply, and slow process and cold at the high supply. The runs used `signoff sim signoff/polethrow.toml sparam bbm gentle compression --samples 0` with `--corner ff_hot --at vdd=1.62` and `--corner ss_cold --at vdd=1.98`, on the schematic with estimated wire loads, on 2026-12-22. The sequencer's own bench runs in Icarus, where no corner applies.

| Figure | ff, 1.62 V, 125 C | ss, 1.98 V, -40 C | Limit |
|---|---|---|---|
| Insertion loss (sparam) | 0.657 dB | 0.580 dB | at most 1.5 dB |
| Isolation (sparam) | 40.5 dB | 44.6 dB | at least 25 dB |
| S11, worst from 0.1 to 2.5 GHz (sparam) | -12.8 dB | -12.0 dB | stretch, at most -12 dB |
| Break-before-make gap, walk from the gentle range (bbm) | 7.73 ns | 8.38 ns | at least 2 ns |
| Gentle rise, 10 to 90% (gentle) | 269 ns | 522 ns | 150 ns to 1 us |
| Gentle fall to 0.2 V (gentle) | 278 ns | 493 ns | below 853 ns, two thirds of the dwell |
| Compression at +6 dBm, worst range (compression) | 0.021 dB | 0.003 dB | at most 1 dB |
| Compression at +10 dBm, worst range (compression) | 0.260 dB | 0.024 dB | stretch, at most 1 dB |

Every block kept working at both crossings. Compression at +6 dBm at the ff, 1.62 V, 125 C crossing is 0.021 dB, far below the 0.5 dB at which the arms would become stacks of two devices, so the arms stay single devices. The S11 stretch row misses by 0.02 dB at the slow, high-supply crossing, as it does at the slow corners.

Passives against transistors (slow devices with low resistance and capacitance, and the reverse) were not run, because the locked corners tie the resistor and capacitor corner to the process corner and no bench carries its own passive corner yet. That case stays in signoff/pending.
