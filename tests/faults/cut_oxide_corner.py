# deliberate test bug: clears ThickGateOx below the pocket opening in the
# lower-left corner of a cell, for the fault pocket_opening_through_corner
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import oxide as kit  # noqa: E402

path = sys.argv[1]
rules = kit.rules()
layout, top, layer, oxide = kit.read(path)
outline = oxide.bbox()
side = -outline.left
strip_top = outline.bottom + round(rules["TGO_f"] / layout.dbu)

above = db.Region(db.Box(outline.left, strip_top, 0, strip_top + side))
if not (oxide & above).is_empty():
    sys.exit(f"{path}: the pocket opening does not run through the left edge")

# a side neighbour's oxide reaches as far into the cell as this one reaches
# past its edge, so the cut leaves a gap exactly TGO.e wide beside it
right = side + round(rules["TGO_e"] / layout.dbu)
cut = db.Region(db.Box(outline.left, outline.bottom, right, strip_top))
top.shapes(layer).clear()
top.shapes(layer).insert(oxide - cut)
layout.write(path)
print(f"{path}: ThickGateOx cleared up to {right * layout.dbu:g} um, below {strip_top * layout.dbu:g} um")
