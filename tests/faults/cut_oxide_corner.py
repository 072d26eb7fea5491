# deliberate test bug: clears ThickGateOx below the pocket opening in the
# lower-left corner of a cell, for the fault pocket_opening_through_corner
import json
import os
import sys

import klayout.db as db

path = sys.argv[1]
deck = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                    "rule_decks", "sg13g2_tech_default.json")
with open(os.environ.get("MISHIFT_RULES") or deck) as handle:
    rules = json.load(handle)["drc_rules"]

layout = db.Layout()
layout.read(path)
top = layout.top_cell()
layer = layout.find_layer(44, 0)
if layer is None:
    sys.exit(f"{path}: no ThickGateOx")
oxide = db.Region(top.shapes(layer))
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
