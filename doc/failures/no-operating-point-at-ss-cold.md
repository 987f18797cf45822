# No operating point at ss_cold

At ss_cold (ss, 3.0 V, -40 C, worst-case passives) the benches that start from an operating point stop before they measure. The linearity bench fails at the first .dc after moving from 3.3 V and 27 C to the corner, and benches noise and loop fail at their .op. In each, dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback all fail with a time step too small. The transient benches (function, wake, startup) ramp the supply or release pd and pass at ss_cold.

## Cause

The design review traced the same failure of thistle_bias alone to its start-up. Node sense decides between the dead and live states, and there about 0.45 uA from the long hold stack balances the 16/4 PMOS a few mV below vdd, a node of very high gain. We have not run that block-level deck here. Our runs show only the failures above, which name the same corner.

## Fix

Not fixed yet. The start-up has to be reworked so that its DC equations are well conditioned at every corner, after which every bench that starts from an operating point must converge from scratch at ss_cold. Until then inl, dnl, monotonic, noise and phase_margin stand in signoff/pending with their figures at tt and ff_hot.
