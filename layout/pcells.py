# ==============================================================================
# pcells.py: kit PCells written one at a time to GDS
# ==============================================================================
# Runs under the kit's Python ($PYTHON_EXE), which has the klayout module. Each
# argument is NAME=CELL:KEY=VALUE,KEY=VALUE and becomes OUT/NAME.gds.
import os
import sys

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [root, os.path.join(root, "pycell4klayout-api/source/python")]

import pya                 # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401  registers SG13_dev


def value(text):
    try:
        return int(text)
    except ValueError:
        return text


def main(out, specs):
    os.makedirs(out, exist_ok=True)
    for spec in specs:
        name, rest = spec.split("=", 1)
        cell, _, params = rest.partition(":")
        params = dict(item.split("=", 1) for item in params.split(",") if item)
        layout = pya.Layout()
        layout.dbu = 0.001
        device = layout.create_cell(cell, "SG13_dev", {key: value(text) for key, text in params.items()})
        if device is None:
            sys.exit(f"pcells: no PCell {cell} in SG13_dev")
        device.name = name
        layout.write(os.path.join(out, name + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
