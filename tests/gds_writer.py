import json
import sys

import klayout.db as db


def write(spec):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name, boxes in spec["cells"].items():
        cell = layout.create_cell(cell_name)
        for layer, datatype, left, bottom, right, top in boxes:
            index = layout.layer(layer, datatype)
            cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(spec["file"])


if __name__ == "__main__":
    with open(sys.argv[1]) as handle:
        write(json.load(handle))
