# Extraction refused by its own configuration

The first clean-clone CI run after the merged netlist came in stopped at `make extract`. `signoff extract signoff/thistle_core.toml thistle_core` refused to run, because that configuration names build/extracted/thistle_core_merged.spice as the core's netlist, and the merge only writes that file after the extraction. Our working tree still held the file from earlier runs, so the fault did not show there.

## Fix

`make extract` runs the extraction through layout/thistle_core_extract.toml, which names the layout and schematic but no merged netlist, and then merges the fingers.
