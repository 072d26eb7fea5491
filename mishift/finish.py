"""Finishing step: ThickGateOx and edge implants in place of Magic's own.

Run as: $PYTHON_EXE mishift/finish.py IN.gds IN.finish OUT.gds
"""

import sys

import klayout.db as db

# GDS layers of the kit, by the names of its layer table
LAYERS = {"ThickGateOx": (44, 0), "pSD": (14, 0), "NWell": (31, 0)}


def read_finish(path):
    replace, rects = set(), []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "replace" and len(words) == 2 and words[1] in LAYERS:
                replace.add(words[1])
            elif words[0] == "rect" and len(words) == 6 and words[1] in LAYERS:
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
    replace, rects = read_finish(finish)
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"finish: {source} has {len(tops)} top cells, not one")
    top = tops[0]
    scale = 0.001 / layout.dbu
    for name in replace:
        top.shapes(layout.layer(*LAYERS[name])).clear()
    for name, (x0, y0, x1, y1) in rects:
        box = db.Box(round(x0 * scale), round(y0 * scale), round(x1 * scale), round(y1 * scale))
        top.shapes(layout.layer(*LAYERS[name])).insert(box)
    for name in replace:
        shapes = top.shapes(layout.layer(*LAYERS[name]))
        merged = db.Region(shapes)
        merged.merge()
        shapes.clear()
        shapes.insert(merged)
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1:])
