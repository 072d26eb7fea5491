"""The routed block as GDS, each placed cell from its own GDS."""

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402

# purposes of the kit's map that the block does not take: the instances'
# names as text and their outlines, which no check reads
DROPPED = {"COMP"}


def read_map(path):
    """The map file's lines, less those of DROPPED, as text for KLayout."""
    kept = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SystemExit(f"gds: cannot read the layer map {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4 or not words[2].isdigit() or not words[3].isdigit():
            raise SystemExit(f"gds: {path} line {number}: cannot read '{line.strip()}'")
        if words[0] in DROPPED or words[1] in DROPPED:
            continue
        kept.append(line)
    if not kept:
        raise SystemExit(f"gds: {path} maps no layer")
    return kept


def placed_masters(text, path):
    """The cell names that the DEF's COMPONENTS section places."""
    if "END DESIGN" not in text:
        raise SystemExit(f"gds: {path} is cut off or has no COMPONENTS section")
    try:
        masters = {entry.split()[2] for entry in figures.section(text, "COMPONENTS", path) if entry.startswith("-")}
    except figures.Unreadable as error:
        raise SystemExit(f"gds: {error}")
    if not masters:
        raise SystemExit(f"gds: {path} places no cell")
    return masters


def lef_sizes(paths):
    """{macro: (width, height)} in nm, from the LEF files."""
    try:
        sizes = figures.lef_sizes(paths)
    except figures.Unreadable as error:
        raise SystemExit(f"gds: {error}")
    return {name: (round(width * 1000), round(height * 1000)) for name, (width, height) in sizes.items()}


def outline_layer(lines, path):
    """The GDS layer of the die area in the map, which is also the cells' outline."""
    for line in lines:
        words = line.split()
        if words[0] == "DIEAREA":
            return int(words[2]), int(words[3])
    raise SystemExit(f"gds: {path} maps no DIEAREA")


def cell_layouts(paths):
    """{cell name: layout} from GDS files of one top cell each."""
    found = {}
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise SystemExit(f"gds: cannot read {path}: {error}")
        tops = layout.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"gds: {path} has {len(tops)} top cells, not one")
        name = tops[0].name
        if name in found:
            raise SystemExit(f"gds: two files hold the cell {name}")
        found[name] = layout
    return found


def main(arguments):
    if len(arguments) < 5:
        raise SystemExit("usage: gds.py BLOCK.def OUT.gds MAP TECH.lef CELL.lef... CELL.gds...")
    def_path, target, map_path, *views = arguments
    lefs = [path for path in views if path.endswith(".lef")]
    cells = [path for path in views if path.endswith(".gds")]
    if strange := [path for path in views if path not in lefs + cells]:
        raise SystemExit(f"gds: {strange[0]} is neither LEF nor GDS")
    try:
        with open(def_path) as handle:
            text = handle.read()
    except OSError as error:
        raise SystemExit(f"gds: cannot read {def_path}: {error.strerror}")
    masters = placed_masters(text, def_path)
    layouts = cell_layouts(cells)
    if missing := sorted(masters - set(layouts)):
        raise SystemExit(f"gds: no GDS of {', '.join(missing)}, which {def_path} places")
    sizes = lef_sizes(lefs)
    if missing := sorted(masters - set(sizes)):
        raise SystemExit(f"gds: no LEF view of {', '.join(missing)}, which {def_path} places")
    lines = read_map(map_path)

    # The reader places a flipped cell by its LEF size, so a LEF view that
    # is not the size of the cell's GDS would move it.
    outline = outline_layer(lines, map_path)
    for name in sorted(masters):
        layout = layouts[name]
        drawn = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*outline))).bbox()
        box = db.Box(0, 0, round(sizes[name][0] * 0.001 / layout.dbu), round(sizes[name][1] * 0.001 / layout.dbu))
        if drawn != box:
            raise SystemExit(f"gds: the outline of {name} on {outline[0]}/{outline[1]} is {drawn}, "
                             f"and its LEF view is {sizes[name][0] / 1000:.3f} by {sizes[name][1] / 1000:.3f} um")

    # the kit's map less the dropped lines, beside the output while it is read
    kept = os.path.abspath(target + ".map")
    with open(kept, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    config = db.LEFDEFReaderConfiguration()
    config.lef_files = [os.path.abspath(path) for path in lefs]
    config.read_lef_with_def = False
    config.map_file = kept
    config.macro_resolution_mode = 2
    config.macro_layouts = [layouts[name] for name in sorted(masters)]
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    try:
        layout.read(def_path, options)
    except RuntimeError as error:
        raise SystemExit(f"gds: cannot read {def_path}: {error}")
    finally:
        os.remove(kept)
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1:])
