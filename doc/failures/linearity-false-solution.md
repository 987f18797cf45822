# False solution in the uncalibrated sweep of sample 2

The linearity bench sweeps every code twice in one .dc each, in Gray order, after a trim at 3.3 V and 27 C, and screens every point for supply current under 1 mA and out within 10 mV of the ladder node.

At tt on mismatch sample 2 the trim chose words 17, 17, 18 and 19 for bits 6 to 9, and the calibrated sweep was clean (INL 0.243 LSB, DNL 0.354 LSB). The uncalibrated sweep, with every word at 16, fell at point 802 (code 691) into a solution with out near the supply and 0.641 A drawn from it, and kept it to the last point (code 512), 222 points in all. The bench printed those codes and no figure, and exited with 1, as it should.

This is the false solution that the design review found in code order, so Gray order does not prevent it. Its cause in the circuit is not known yet. A fresh .dc through the same codes has been normal in the review's runs, which points at Newton from the previous point rather than at the circuit.

## Fix

The code sweeps now run on the core alone, with the buffer held at a fixed input, and the buffer's transfer is swept on its own (see the note on the sweep's speed). The false solution needs the buffer's output stage to follow a large code step, which no longer happens in a sweep. The trim calls and the eight-code check still run the whole circuit and are screened in the same way. On the 16 samples at tt, sample 2 included, every sweep then passed the screen. The cause of the false solution in the whole circuit stays open.
