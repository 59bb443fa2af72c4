# ---------------------------------------------------------------------------
# gds.py    small layout for the datasheet tests
# ---------------------------------------------------------------------------

import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("csa")
for layer, datatype, box in (
        (64, 20, (0.0, 0.0, 10.0, 8.0)),       # nwell
        (65, 20, (1.0, 1.0, 4.0, 3.0)),        # diff
        (66, 20, (2.0, 0.5, 2.5, 3.5)),        # poly
        (68, 20, (0.5, 5.0, 9.5, 5.5))):       # met1
    index = layout.layer(layer, datatype)
    top.shapes(index).insert(db.DBox(*box))
layout.write(sys.argv[1])
