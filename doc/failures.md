# Design failures

Each entry is a failure met while designing polethrow, with its cause and the fix now in the design.

## Series arm loss of 3.5 dB at 100 MHz

The first arms gave nrd and nrs of 0.05 squares. The kit's nfet_01v8 puts a drain and source sheet resistance of about 450 ohm a square behind those values, so each side of the 300 um device carried 22 ohm and the arm measured about 50 ohm. The arms now leave nrd and nrs at the kit's default of 0.14 / W, and the loss at ss_hot is 0.82 dB.

## Wrong well junction under the arms

The p-well to deep n-well junction was first drawn with sky130_fd_pr__diode_pw2nd_05v5, which is the n+ diffusion to p-well diode. The operating point then left two or three series bodies at 0.53 V, and isolation changed with the selected throw by 3 dB. The arms now use the kit's sky130_fd_pr__model__parasitic__diode_pw2dn for that junction, and every body sits at 0 V.

## Gentle NMOS bias left open

pt_bias first named VBNG as a port without tying it to the reference diode, which gave a singular matrix. VBNG now comes from the IREF diode through a 50 kohm res_high_po and a 0.5 pF MIM, which also keeps kicks on the IREF pin away from the gentle legs.

## Slow and noisy transients with the well junction

The kit's pw2dn junction carries a series resistance of about 1e-9 ohm in ngspice. With trapezoidal integration that stiff node rings, every time point takes nine to twelve Newton iterations, and the break-before-make gap scattered by 0.8 ns from one change to the next at tt. The benches now integrate with Gear's method at a 10 ps maximum step, where the four gaps of the walk agree within 10 ps and a run takes 40% less time.
