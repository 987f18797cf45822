import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# RESISTOR CELLS
# Each is the kit's own rppd PCell, so EXTBlock and the bends come out as the kit draws them.
CELLS = {
    "unit": {"w": "1u", "l": "93.145u"},
    "unit_short": {"w": "1u", "l": "90.225u"},
    "unit_top": {"w": "1u", "l": "90.97u"},
    "calibration_unit": {"w": "0.5u", "l": "188.77u"},
    "attenuator6": {"w": "0.5u", "l": "141.51u"},
    "attenuator7": {"w": "0.5u", "l": "129.36u", "b": "3"},
    "attenuator8": {"w": "0.5u", "l": "158.84u", "b": "7"},
    "attenuator9": {"w": "0.5u", "l": "173.58u", "b": "15"},
}

layout = db.Layout()
layout.dbu = 0.001
for name, parameters in CELLS.items():
    device = layout.create_cell("rppd", "SG13_dev", parameters)
    wrapper = layout.create_cell(name)
    wrapper.insert(db.CellInstArray(device.cell_index(), db.Trans()))
layout.write(sys.argv[1])
