# Slow DC code sweeps with cross-coupled drivers

The first break-before-make drivers met the carry glitch, but the core's code sweep at the ladder node (bench core_linearity, extracted core, tt) took 859 s where it had taken about 60 s. A Gray-order .dc sweep of 32 codes of the schematic core needed 14,929 Newton iterations and 18 dynamic gmin steppings, against 4,340 and 5 with the old NAND and inverter drivers.

## Cause

Each side's gate was a NOR or NAND of the request and the other side's buffered gate, so the two sides formed a loop. In a transient the loop only orders the edges, but at a DC point where a code bit flips Newton had to settle the whole loop at once from the previous code's state, and about every other point fell back to gmin stepping.

## Fix

The drivers now have no loop. The request NAND feeds the vref side's inverter directly and the vss side's through one more inverter, and each of those two inverters has a strong pull-down and a weak pull-up, so a side lets go before the other one makes. The 32-code sweep takes 1,504 iterations with one gmin stepping, and the core's sweep 58.6 s at tt. The carry glitch on the extracted core reads 0.49, 0.64 and 0.46 nV s on 511 to 512 and 0.05, 0.07 and 0.03 nV s on 512 to 511 at tt, ss_cold and ff_hot (`signoff sim signoff/thistle.toml step`).
