# Wake ramp stops at ff, 3.6 V, -40 C

In `make crossings` the wake bench's slow supply ramp at code 512 stopped at ff, 3.6 V, -40 C with best-case passives, with ngspice's time step too small at 27.4 us, near vdd = 1 V, naming node code0. The other eight transients of that run and every transient at the other crossings and at the CI corners finished, but a run with an error gives the row no figure, so the crossings table shows none for wake.

## Cause

Not found yet. At 1 V of supply the bias and buffer are turning on, and the code pins follow the supply through their 1 kOhm sources. The kit's models have stopped like this before near a device's turn-on, and gear integration at reltol 1e-4 is already set.

## Fix

None yet. The case stands in signoff/pending until the bench or the circuit converges there.
