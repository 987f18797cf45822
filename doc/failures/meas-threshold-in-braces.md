# Measure threshold written as a parameter expression

Benches wake and startup printed no figure at tt because the measure release_time found nothing.

## Cause

The threshold of the pd edge was written as `{vdd/2}` inside the .control block. Parameter expressions are not evaluated there, and no vector vdd exists, so the measure failed and every figure built on it was left undefined.

## Fix

Each bench drives a node half from a source of `{vdd/2}` in the netlist, where the parameter is known, and the measure compares v(pd) with v(half).
