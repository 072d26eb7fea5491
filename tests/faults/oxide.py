# helper of the deliberate test bugs that plant stacking faults: the kit's
# rule values and the ThickGateOx of a built cell
import json
import os
import sys

import klayout.db as db


def rules():
    deck = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")
    with open(os.environ.get("MISHIFT_RULES") or deck) as handle:
        return json.load(handle)["drc_rules"]


def read(path):
    """The layout, its top cell, the ThickGateOx layer and that layer's region."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    layer = layout.find_layer(44, 0)
    if layer is None:
        sys.exit(f"{path}: no ThickGateOx")
    return layout, top, layer, db.Region(top.shapes(layer))
