import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# RESISTOR CELLS
# Each is the kit's own rppd PCell, so EXTBlock and the bends come out as the kit draws them.
# Calibration units and attenuators are folded to the main unit's height, so
# that every resistor stands in the one row of the array.
CELLS = {
    "unit": {"w": "1u", "l": "93.145u"},
    "unit_short": {"w": "1u", "l": "90.225u"},
    "unit_top": {"w": "1u", "l": "90.97u"},
    "calibration_unit": {"w": "0.5u", "l": "94.02u", "b": "1"},
    "attenuator6": {"w": "0.5u", "l": "70.39u", "b": "1"},
    "attenuator7": {"w": "0.5u", "l": "86u", "b": "5"},
    "attenuator8": {"w": "0.5u", "l": "90.455u", "b": "13"},
    "attenuator9": {"w": "0.5u", "l": "92.235u", "b": "29"},
    "ring_unit": {"w": "1u", "l": "80.5u"},
}

# Cells of every drawn block. A cell is rppd unless it names its PCell.
BLOCKS = {
    "thistle_core": CELLS,
    "thistle_buffer": {
        "zero": {"w": "1u", "l": "19.2u"},
        # LVS measures a bent resistor along its centre line, corners included, which
        # for these eight stripes is the schematic's 184 um.
        "well": {"pcell": "rhigh", "w": "0.5u", "l": "21.97u", "b": "7"},
        "miller": {"pcell": "cmim", "w": "52u", "l": "52u"},
        "well_filter": {"pcell": "cmim", "w": "73.5u", "l": "73.5u"},
    },
    "thistle_bias": {
        "bias": {"w": "1u", "l": "48u"},
    },
}

if len(sys.argv) != 3 or sys.argv[1] not in BLOCKS:
    sys.exit("usage: pcells.py BLOCK OUTPUT.gds, BLOCK one of " + ", ".join(BLOCKS))

layout = db.Layout()
layout.dbu = 0.001
for name, parameters in BLOCKS[sys.argv[1]].items():
    parameters = dict(parameters)
    pcell = parameters.pop("pcell", "rppd")
    device = layout.create_cell(pcell, "SG13_dev", parameters)
    if device is None:
        sys.exit(f"the kit has no PCell {pcell} for cell {name}")
    # The macro reads every block's GDS into one layout, so each device cell
    # takes its block's cell name, not the kit's shared variant name.
    fixed = layout.cell(layout.convert_cell_to_static(device.cell_index()))
    fixed.name = f"{name}_{pcell}"
    layout.delete_cell(device.cell_index())
    wrapper = layout.create_cell(name)
    wrapper.insert(db.CellInstArray(fixed.cell_index(), db.Trans()))
layout.write(sys.argv[2])
