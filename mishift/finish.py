import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# layers a finish file can name
NAMES = ("ThickGateOx", "pSD", "NWell")


def layer_table():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("finish: PDK_ROOT is not set, so the kit's layer table cannot be found")
    return os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def kit_layers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise SystemExit(f"finish: cannot read the layer table {path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise SystemExit(f"finish: cannot read the layer table {path}: {error}")
    layers = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        layer, _, purpose = name.partition(".")
        if layer not in NAMES or purpose != "drawing":
            continue
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)", source)
        if not match:
            raise SystemExit(f"finish: {path} gives {name} the source '{source}', not LAYER/DATATYPE")
        if layer in layers:
            raise SystemExit(f"finish: {path} names {name} twice")
        layers[layer] = (int(match[1]), int(match[2]))
    for layer in NAMES:
        if layer not in layers:
            raise SystemExit(f"finish: {path} names no layer {layer}.drawing")
    return layers


def read_finish(path):
    replace, rects = set(), []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "replace" and len(words) == 2 and words[1] in NAMES:
                replace.add(words[1])
            elif words[0] == "rect" and len(words) == 6 and words[1] in NAMES:
                try:
                    box = [int(word) for word in words[2:]]
                except ValueError:
                    raise SystemExit(f"finish: {path} line {number}: not whole nm: {line.strip()}")
                if box[2] <= box[0] or box[3] <= box[1]:
                    raise SystemExit(f"finish: {path} line {number}: empty rectangle")
                rects.append((words[1], box))
            else:
                raise SystemExit(f"finish: {path} line {number}: cannot read '{line.strip()}'")
    if not rects:
        raise SystemExit(f"finish: {path} holds no rectangle")
    return replace, rects


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: finish.py IN.gds IN.finish OUT.gds")
    source, finish, target = arguments
    layers = kit_layers(layer_table())
    replace, rects = read_finish(finish)
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"finish: {source} has {len(tops)} top cells, not one")
    top = tops[0]
    scale = 0.001 / layout.dbu
    for name in replace:
        top.shapes(layout.layer(*layers[name])).clear()
    for name, (x0, y0, x1, y1) in rects:
        box = db.Box(round(x0 * scale), round(y0 * scale), round(x1 * scale), round(y1 * scale))
        top.shapes(layout.layer(*layers[name])).insert(box)
    for name in replace:
        shapes = top.shapes(layout.layer(*layers[name]))
        merged = db.Region(shapes)
        merged.merge()
        shapes.clear()
        shapes.insert(merged)
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1:])
