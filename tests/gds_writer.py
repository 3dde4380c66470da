import json
import sys

import klayout.db as db


def write(spec):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: layout.create_cell(name) for name in spec["cells"]}
    for name, boxes in spec["cells"].items():
        for layer, datatype, left, bottom, right, top in boxes:
            index = layout.layer(layer, datatype)
            cells[name].shapes(index).insert(db.DBox(left, bottom, right, top))
    for parent, child, dx, dy in spec.get("instances", []):
        transform = db.DCplxTrans(db.DVector(dx, dy))
        cells[parent].insert(db.DCellInstArray(cells[child].cell_index(), transform))
    layout.write(spec["file"])


if __name__ == "__main__":
    with open(sys.argv[1]) as handle:
        write(json.load(handle))
