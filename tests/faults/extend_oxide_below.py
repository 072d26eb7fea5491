# deliberate test bug: draws ThickGateOx further below the lower edge at the
# lower-right corner of a cell, for the fault oxide_past_lower_edge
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

# TGO.f wide, so that the cell alone stays clean, and TGO.a deep, which
# brings it within TGO.b of the lv Activ of a flipped pocket cell over it
width = round(rules["TGO_f"] / layout.dbu)
depth = round(rules["TGO_a"] / layout.dbu)
tab = db.Region(db.Box(outline.right - width, outline.bottom - depth, outline.right, outline.bottom))
top.shapes(layer).clear()
top.shapes(layer).insert((oxide + tab).merged())
layout.write(path)
print(f"{path}: ThickGateOx drawn {depth * layout.dbu:g} um further down over the last {width * layout.dbu:g} um")
