# Return loss at ANT

S11 at ANT is set by the capacitance that hangs on the common port: the three off series arms, the on arm's share of its throw node, the drain and source stripes of every arm that face each other, and the wiring. The specification's stretch row asks for S11 of at most -12 dB from 0.1 to 2.5 GHz, and the worst case is the top of the band at ss_hot.

On the schematic with estimated wire loads the first arms (series 300 um, shunt 120 um) gave -11.2 dB at ss_hot. The first drawn core added 59 fF of ANT-to-throw coupling an arm through the generator's full-height metal1 stripes. Each stripe now carries metal1 only on the half next to its own strap, which brought the coupling to 28.9 fF an arm, and the straps of ANT and of the throw never run beside each other.

The remaining trades were taken in this order: a narrower shunt, then a narrower series arm, within a loss budget of 1.1 dB at ss_hot. Each step below is one `make layout-draw` and one `signoff sim signoff/polethrow.toml sparam --samples 0` at ss_hot and tt, on the extracted core, with the well junction cards still sized for the first wells.

| Series | Shunt | Loss, ss_hot | Isolation, ss_hot | S11, ss_hot | S11, tt |
|---|---|---|---|---|---|
| 300 um (50 fingers) | 120 um (20 fingers) | 0.832 dB | 35.9 dB | -11.04 dB | -12.14 dB |
| 300 um (50 fingers) | 84 um (14 fingers) | 0.821 dB | 33.4 dB | -11.24 dB | -12.36 dB |
| 252 um (42 fingers) | 84 um (14 fingers) | 0.785 dB | 35.0 dB | -12.22 dB | -13.41 dB |
| 216 um (36 fingers) | 120 um (20 fingers) | 0.794 dB | 39.0 dB | -12.81 dB | -14.04 dB |
| 216 um (36 fingers) | 84 um (14 fingers) | 0.782 dB | 36.5 dB | -13.05 dB | -14.30 dB |

A narrower series arm lowers the loss as well, because at 2.45 GHz the mismatch from the ANT capacitance costs more than the added on-resistance. A series arm of 32 fingers did not fit the throw cell's resistor placement and was not drawn. The core now uses 216 um series arms and 84 um shunt arms. With the junction cards sized from these wells, ss_hot reads 0.768 dB of loss, 36.3 dB of isolation and -13.3 dB of S11.

The trades above were made on the capacitance-only extraction. With wire resistance in the extraction and the VSS bus drawn, the stripe metal was traded again and the half stripes kept, and the arms stay at these widths (doc/wire_resistance.md).
