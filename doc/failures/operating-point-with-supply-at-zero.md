# Operating point with the supply at zero

After the bias rework, the wake bench at ss_cold and the pdcurrent bench at the crossing ss 3.0 V -40 C with best-case passives still reached their first operating point only through ngspice's transient fallback. Their figures were right, but the runs logged failed gmin and source stepping.

## Cause

Both decks started their supply ramp at 0 V while the reference source stood at 1.2 V and the code, trim and pd pins at the full supply parameter. At t = 0 the reference then forward-biases the drain junctions of the bit switches' PMOS devices into an unpowered n-well, and every pin sits above the supply. Two copies of thistle_core in that state failed gmin stepping with no bias or buffer present, while one copy converged, so the state is badly conditioned for the solver. On the chip the reference and the control pins come up with the supply.

## Fix

- The code and trim pins swing to the supply node rather than to the supply parameter, so they follow a ramping supply.
- Each bench drives the reference itself. Benches function and startup ramp it with the supply, and function ramps pd with the supply as well.
- Benches wake and pdcurrent hold the supply at its value from the start, since they only need it up before pd changes, so their operating point is the power-down state.
