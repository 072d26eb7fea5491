# deliberate test bug: erases Metal1 inside a box of a cell's layout, for
# the fault els_mirror_cut
import sys

import klayout.db as db

path = sys.argv[1]
left, bottom, right, top_edge = (float(value) for value in sys.argv[2:6])
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
metal1 = layout.find_layer(8, 0)
if metal1 is None:
    sys.exit(f"{path}: no Metal1")
box = db.Region(db.DBox(left, bottom, right, top_edge).to_itype(layout.dbu))
before = db.Region(top.shapes(metal1))
if (before & box).is_empty():
    sys.exit(f"{path}: no Metal1 in the box")
top.shapes(metal1).clear()
top.shapes(metal1).insert(before - box)
layout.write(path)
print(f"{path}: Metal1 erased in {left} {bottom} {right} {top_edge}")
