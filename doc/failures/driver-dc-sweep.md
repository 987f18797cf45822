# Slow DC code sweeps with cross-coupled drivers

The first break-before-make drivers met the carry glitch, but the core's code sweep at the ladder node (bench core_linearity, extracted core, tt) took 859 s where it had taken about 60 s. A Gray-order .dc sweep of 32 codes of the schematic core needed 14,929 Newton iterations and 18 dynamic gmin steppings, against 4,340 and 5 with the old NAND and inverter drivers.

## Cause

Each side's gate was a NOR or NAND of the request and the other side's buffered gate, so the two sides formed a loop. In a transient the loop only orders the edges, but at a DC point where a code bit flips Newton had to settle the whole loop at once from the previous code's state, and about every other point fell back to gmin stepping.

## Fix

The drivers now have no loop. The request NAND feeds the vref side's inverter directly and the vss side's through one more inverter, and each of those two inverters has a strong pull-down and a weak pull-up, so a side lets go before the other one makes. The 32-code sweep takes 1,504 iterations with one gmin stepping, and the core's sweep 58.6 s at tt. The carry glitch on the extracted core reads 0.49, 0.64 and 0.46 nV s on 511 to 512 and 0.05, 0.07 and 0.03 nV s on 512 to 511 at tt, ss_cold and ff_hot (`signoff sim signoff/thistle.toml step`).

## Not fixed at every corner and sample

The fix held in the runs above but not in CI. On a clean clone of a194ef6, .ci/run failed after 4013 s in signoff/thistle.toml. The core's sweep in the linearity bench took from 54 s to 934 s across the 20 runs, the run of mismatch sample 12 had not finished after 30 minutes, and the current and model benches had not finished after 20. In a 32-code Gray sweep of the schematic core the landed driver needs 9 gmin steppings and 6,502 iterations at ss_cold against one and 1,490 at tt. Its first rising flip falls back to gmin stepping in 20 of 54 conditions of process, temperature and supply, where the old NAND and inverter driver does in 7. In a given run either every rising flip converges in about 32 iterations or every one falls back, which is why the sweep times split into two groups. A resizing with 4 um pull-downs and a 0.5 um vss-side pull-up converged at ss_cold (one gmin stepping) but not at ff_hot (13) and was not landed. DC convergence at every corner and sample has to become a design target of the driver before it can land.
