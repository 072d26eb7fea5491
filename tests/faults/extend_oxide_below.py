# deliberate test bug: draws ThickGateOx further below the lower edge at the
# lower-right corner of a cell, for the fault oxide_past_lower_edge
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import oxide as kit  # noqa: E402

path = sys.argv[1]
rules = kit.rules()
layout, top, layer, oxide = kit.read(path)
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
