# Slow code sweeps on the extracted core

Once the benches held the drawn core's extraction, the DC benches slowed down. Bench core_linearity at tt did not finish within its 20 minutes, bench current at tt did not finish its first code sweep in 20 minutes, and mismatch sample 12 of bench linearity had not finished its sweep after 11 minutes, when the run was stopped.

## Cause

We found three causes, each by timing the same deck with one change.

- Magic extracts every finger as a transistor of its own, which gave 858 devices where the schematic has 242.
- The extraction's 1,883 capacitors stay in the sparse matrix at DC. A sweep of codes 500 to 563 at tt with the buffer held took 23.3 s with them and 5.5 s without them. The schematic core took 5.4 s.
- In sample 12, the rppd models' inner nodes met singular matrices during the sweep, and ngspice fell back to gmin stepping at many points. Four of those fallbacks failed and went on to source stepping.

## Fix

- `make extract` merges parallel fingers into one device with scripts/merge_fingers.tcl. The merged netlist is what every bench simulates.
- The DC benches (linearity, core_linearity and current) read the core without its capacitors, through scripts/dc_netlist.tcl. A capacitor is open at DC.
- The linearity bench sets a 1 Tohm shunt from every node to ground. We replayed sample 12's sweep with it, and it finished in 318 s with no failed fallback. Raising itl2 to 400 did worse: the replay had not finished after 15 minutes, which matches what itl2 did on the schematic.
