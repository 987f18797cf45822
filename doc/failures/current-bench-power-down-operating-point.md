# No operating point for the current bench on the schematic

After the current bench moved to separate blocks and a core without capacitors, its run on the all-schematic netlist stopped at its first operating point, which is in power-down. Both gmin stepping and the transient fallback failed ("timestep too small"). The same deck ran on the extracted core.

## Cause

In power-down several nodes have no DC path but the leakage of off devices, for example the stack node of a switch driver whose code bit is low. The extraction adds floating-net resistors that the schematic lacks.

## Fix

The deck sets a 1 Tohm shunt from every node to ground, which adds under 4 nA to a supply current of 160 uA. The schematic run then gave 160.4 uA, as the extraction does.
