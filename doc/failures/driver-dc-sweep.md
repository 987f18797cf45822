# Slow DC code sweeps with cross-coupled drivers

The first break-before-make drivers met the carry glitch, but the core's code sweep at the ladder node (bench core_linearity, extracted core, tt) took 859 s where it had taken about 60 s. A Gray-order .dc sweep of 32 codes of the schematic core needed 14,929 Newton iterations and 18 dynamic gmin steppings, against 4,340 and 5 with the old NAND and inverter drivers.

## Cause

Each side's gate was a NOR or NAND of the request and the other side's buffered gate, so the two sides formed a loop. In a transient the loop only orders the edges, but at a DC point where a code bit flips Newton had to settle the whole loop at once from the previous code's state, and about every other point fell back to gmin stepping.

## Fix

The drivers now have no loop. The request NAND feeds the vref side's inverter directly and the vss side's through one more inverter, and each of those two inverters has a strong pull-down and a weak pull-up, so a side lets go before the other one makes. The 32-code sweep takes 1,504 iterations with one gmin stepping, and the core's sweep 58.6 s at tt. The carry glitch on the extracted core reads 0.49, 0.64 and 0.46 nV s on 511 to 512 and 0.05, 0.07 and 0.03 nV s on 512 to 511 at tt, ss_cold and ff_hot (`signoff sim signoff/thistle.toml step`).

## Not fixed at every corner and sample

The fix held in the runs above but not in CI. On a clean clone of a194ef6, .ci/run failed after 4013 s in signoff/thistle.toml. The core's sweep in the linearity bench took from 54 s to 934 s across the 20 runs, the run of mismatch sample 12 had not finished after 30 minutes, and the current and model benches had not finished after 20. In a given run either every rising bit converged in about 32 iterations or nearly every one fell back to gmin stepping, so the sweep times split into two groups.

## The shared vss route

The drivers were not the whole cause. The macro's drawing joined the buffer's and the bias's vss to the core's left vss spine, so the benches put all three blocks behind the core's 0.75 ohm vss route, where on the earlier macro only the core had been. We took the deck of mismatch sample 14 from the failed run and swept 64 Gray codes of the extracted blocks at tt.

| Deck | gmin fallbacks | Time |
|---|---|---|
| as in the failed run | 22 | 47 s |
| itl2 raised to 400 | 22 | 117 s |
| buffer on ground, bias on the route | 17 | 38 s |
| bias on ground, buffer on the route | 18 | 39 s |
| both on ground | 1 | 7 s |
| both on a 2.5 ohm route of their own | 1 | 7 s |
| shared route at 0.4, 0.6, 1 and 2 ohm | 1, 17, 18, 3 | |

A rising bit's first Newton steps carry large currents through the shared route, and the two blocks' loops are thrown far from their solution. The deck as run printed 5,145 warnings that the buffer's zero resistor saw more than its rated voltage during iterations, where the buffer is idle, and the deck with the blocks on their own route printed none. A smaller shared route is no fix, since the fallbacks do not fall steadily with its resistance.

## Fix

The buffer and the bias return to the vss pin on a TopMetal1 route of their own over the core (route_vss_analog_ohm, 4.06 ohm), and the decks that place the blocks apart put them behind it. The ladder's code-dependent current then never flows in their ground either. The linearity bench's sweeps on three mismatch samples at tt took 52 to 62 s (`signoff sim signoff/thistle.toml linearity --corner tt --samples 3`), against 152 to 249 s for the same samples in the failed run.
