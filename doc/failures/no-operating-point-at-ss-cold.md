# No operating point at ss_cold

At ss_cold (ss, 3.0 V, -40 C, worst-case passives) the benches that start from an operating point stopped before they measured. The linearity bench failed at its first .dc after moving from 3.3 V and 27 C to the corner, and benches noise and loop failed at their .op. Dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback all failed with a time step too small.

## Cause

There were two causes, found one after the other with thistle_bias alone and with thistle_bias and thistle_buffer together.

- The first start-up decided between the dead and live states at node sense, where about 0.45 uA from a 200 um hold stack balanced a 16/4 PMOS copy a few mV below vdd. thistle_bias alone had no operating point at ss_cold.
- With a new start-up, thistle_bias alone converged at every corner, but thistle_bias and thistle_buffer together still failed gmin stepping at ss at every temperature, and two copies of thistle_bias side by side failed as well. Two copies of the buffer on ideal current sources converged. Gmin stepping stalled near 5e-7 S, a fold in its path. The fold went away when the cascode gate nc was no longer fed by a copy of the loop current (xmpc had its gate on pg), which gave the loop a second, low-current branch.

## Fix

- The start-up now holds node kick high with a weak always-on PMOS and pulls it down with a copy of the pair's input device. In the live state kick sits a few mV above vss with the copy in triode, and in the dead state it sits at vdd with the pull-up in triode.
- The cascode gate nc takes its own trickle from a long PMOS that is off in power-down.
- thistle_bias with thistle_buffer now converges by dynamic gmin stepping alone at tt, ss_cold, ff_hot and the crossings ss 3.0 V 125 C, ff 3.6 V -40 C, ff 3.0 V 125 C and ss 3.6 V -40 C, and the noise and loop benches log no failed stepping and no transient fallback at the three corners.
- The loop bench breaks the loop with a series voltage source in place of a 1 MH choke, so that its operating point is the closed loop's own.
