"""Rows that share a VSS rail, laid where the cells' bands can meet.

The template's numbers prove the device layers across a shared rail, so the
cells differ near it only in their pocket and implant layers. Each cell's band
is where those layers, within a depth d of the rail, differ from a row of the
filler; d is the largest rule distance of those layers in the kit's deck.
Cells with equal bands form a group, and a cell with no band is plain. Every
group is laid over every group, plain included, in both mirrors at every site
offset where the two bands come within d. Each piece is the two rows cut d
beyond the bands, and only markers within d of the rail and of a band count,
because the cut makes errors of its own.

usage: $PYTHON_EXE tests/bands.py [--plan] RUN_DIR FILLER CELL [CELL ...]
run from the project's root, with the views that tests/stacking.py finds;
--plan prints the groups and pieces and runs no DRC
"""

import glob
import json
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stacking  # noqa: E402

KEY_LAYERS = {"NWell": (31, 0), "pSD": (14, 0), "nSD": (7, 0), "ThickGateOx": (44, 0)}

# device layers, which the group key also holds within d of a band, so that
# one cell stands for every cell of its group
DEVICE_LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0)}
KEY_RULES = ("NW", "pSD", "nSD", "TGO")
PLAIN = "plain"

# every table of the deck's front end; naming tables would also drop the
# deck's extra rules, among them TGO.a and TGO.e
# The pieces are flat, and the deck's flat mode took half the time of its
# deep one on them.
TABLES = ()

# Pieces hold the diffusion, gate, implant and well layers only; contacts
# and metal made the deck run twice as long.
PIECE_LAYERS = {(1, 0), (5, 0), (7, 0), (14, 0), (31, 0), (44, 0), (46, 0)}

# Without contacts the latch-up rules find no tie and fire in the pocket. A
# neighbour across the rail only adds ties, so stacking cannot break them, and
# signoff's drc judges them in each cell between taps.
LATCH_UP = "LU."


def rule_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("bands: PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                        "sg13g2_tech_default.json")


def depth(path):
    """The largest distance among the rules of the key layers, and its rules."""
    try:
        with open(path) as handle:
            rules = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"bands: cannot read the rule values in {path}: {error}")
    values = {name: value for name, value in rules.items() if name.split("_")[0] in KEY_RULES}
    if not values or not all(isinstance(value, (int, float)) for value in values.values()):
        raise SystemExit(f"bands: {path} has no numeric rules of {', '.join(KEY_RULES)}")
    largest = max(values.values())
    return largest, sorted(name for name, value in values.items() if value == largest)


class Library:
    """The cells in one layout, with their widths and the site, in dbu."""

    def __init__(self, names, filler):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.names = list(dict.fromkeys(names + [filler]))
        cells = stacking.read_cells(self.layout, self.names)
        sites = {site for _, _, site in cells}
        if len(sites) != 1:
            raise SystemExit(f"bands: the cells stand on more than one site: {sorted(sites)}")
        (site_um, height_um), _ = stacking.outline(os.path.join("lef", f"{sites.pop()}.lef"))
        self.site = round(site_um / self.layout.dbu)
        self.height = round(height_um / self.layout.dbu)
        self.widths = {cell.name: round(width / self.layout.dbu) for cell, width, _ in cells}
        self.cells = {cell.name: cell for cell, _, _ in cells}
        self.filler = filler
        self.cells[filler] = stacking.one_site(self.layout, self.cells[filler], self.widths[filler], self.site)
        self.widths[filler] = self.site
        self.key = {name: self.layout.layer(*number) for name, number in KEY_LAYERS.items()}
        self.devices = {name: self.layout.layer(*number) for name, number in DEVICE_LAYERS.items()}
        self.check_filler()

    def check_filler(self):
        """A plain row stands for either mirror only if the filler equals its
        own mirror image."""
        cell = self.cells[self.filler]
        width = self.widths[self.filler]
        for name, layer in self.key.items():
            drawn = db.Region(cell.begin_shapes_rec(layer)).merged()
            mirrored = drawn.transformed(db.Trans(db.Trans.M90, width, 0)).merged()
            if not (drawn ^ mirrored).is_empty():
                raise SystemExit(f"bands: the filler {self.filler} is not its own mirror image on {name}")

    def row(self, target, entries, begin, end, x, y, flipped):
        stacking.place_row(target, self.cells, self.widths, self.site, self.filler, entries, begin, end, x, y,
                           flipped)


def band(library, name, reach):
    """The x range, in the cell's own coordinates, where the key layers within
    reach of the VSS rail differ from a row of the filler, and the band's key;
    None for a plain cell."""
    layout = library.layout
    site = library.site
    pad = math.ceil(2 * reach / site) + 2
    sites = library.widths[name] // site
    work = layout.create_cell(f"band_{name}")
    plain = layout.create_cell(f"plain_{name}")
    library.row(work, [(pad, name, False)], 0, 2 * pad + sites, 0, 0, False)
    library.row(plain, [], 0, 2 * pad + sites, 0, 0, False)
    window = db.Box(0, -library.height, (2 * pad + sites) * site, reach)
    origin = pad * site
    differ = db.Region()
    shapes = {}
    for layer_name, layer in library.key.items():
        drawn = (db.Region(work.begin_shapes_rec(layer)) & db.Region(window)).merged()
        filled = (db.Region(plain.begin_shapes_rec(layer)) & db.Region(window)).merged()
        differ += drawn ^ filled
        shapes[layer_name] = drawn
    for layer_name, layer in library.devices.items():
        shapes[layer_name] = (db.Region(work.begin_shapes_rec(layer)) & db.Region(window)).merged()
    layout.delete_cell(work.cell_index())
    layout.delete_cell(plain.cell_index())
    if differ.is_empty():
        return None
    box = differ.bbox()
    start, stop = box.left - origin, box.right - origin
    anchor = math.floor(start / site) * site
    cut = db.Region(db.Box(origin + start - reach, -library.height, origin + stop + reach, reach))
    key = []
    for layer_name in sorted(shapes):
        part = (shapes[layer_name] & cut).moved(-(origin + anchor), 0)
        key.append((layer_name, tuple(sorted(str(polygon) for polygon in part.each()))))
    return start, stop, (stop - anchor, tuple(key))


def groups(library, names, reach):
    """Groups of equal bands, each {name, cell, cells, band, extents}, plain
    first if any; cell is the one laid, and extents gives each cell's band."""
    found = {}
    order = []
    for name in names:
        result = band(library, name, reach)
        if result is None:
            key = PLAIN
            extent = None
        else:
            start, stop, key = result
            extent = (start, stop)
        if key not in found:
            found[key] = {"cells": [], "band": extent, "extents": {}}
            order.append(key)
        found[key]["cells"].append(name)
        found[key]["extents"][name] = extent
    listed = []
    for key in sorted(order, key=lambda key: key != PLAIN):
        entry = found[key]
        entry["name"] = PLAIN if key == PLAIN else entry["cells"][0]
        entry["cell"] = library.filler if key == PLAIN else entry["cells"][0]
        listed.append(entry)
    return listed


def upper_span(library, name, extent, offset, mirrored, base):
    """The band of the flipped upper cell, in row coordinates."""
    left = (base + offset) * library.site
    right = left + library.widths[name]
    start, stop = extent
    return (right - stop, right - start) if mirrored else (left + start, left + stop)


def pieces(library, listed, reach):
    """Every laid pair as (lower cell, upper cell, mirrored, offset, group,
    own_lower): the cell that stands for each group with a band, in the lower
    row, under every cell of the library flipped, in both mirrors, at every
    site offset where the band comes within d of the other cell. Turned by
    half a turn and mirrored, a pair with the band's cell above is one of
    these, because the filler is its own mirror image. Two plain cells are the
    template's."""
    site = library.site
    reach_sites = math.ceil(reach / site) + 1
    laid = []
    for entry in listed:
        if entry["band"] is None:
            continue
        own = entry["cell"]
        for other in library.names:
            for own_lower in (True,):
                lower, upper = (own, other) if own_lower else (other, own)
                lower_width = library.widths[lower] // site
                upper_width = library.widths[upper] // site
                for mirrored in (False, True):
                    for offset in range(-upper_width - reach_sites, lower_width + reach_sites + 1):
                        if own_lower:
                            band = entry["band"]
                            left = offset * site
                            span = (left, left + library.widths[upper])
                        else:
                            band = upper_span(library, upper, entry["band"], offset, mirrored, 0)
                            span = (0, library.widths[lower])
                        gap = max(band[0], span[0]) - min(band[1], span[1])
                        if gap <= reach:
                            laid.append((lower, upper, mirrored, offset, entry, own_lower))
    return laid


def lay(library, listed, reach, gds):
    """Lays every piece into one top cell; returns the pieces with the
    windows in which their markers count."""
    layout = library.layout
    site = library.site
    top = layout.create_cell("bands")
    laid = pieces(library, listed, reach)
    spacing = 0
    for lower, upper, _, _, _, _ in laid:
        spacing = max(spacing, library.widths[lower] + library.widths[upper])
    spacing += 4 * math.ceil(2 * reach / site) * site + 20 * site
    extents = {}
    for entry in listed:
        for cell in entry["cells"]:
            extents[cell] = (entry["name"], entry["extents"][cell])
    records = []
    layers = [layer for layer in layout.layer_indexes()
              if (layout.get_info(layer).layer, layout.get_info(layer).datatype) in PIECE_LAYERS]
    pad = math.ceil(2 * reach / site) + 2
    for index, (lower, upper, mirrored, offset, entry, own_lower) in enumerate(laid):
        lower_width = library.widths[lower] // site
        upper_width = library.widths[upper] // site
        base = upper_width + pad
        begin = min(base, base + offset) - pad
        end = max(base + lower_width, base + offset + upper_width) + pad
        work = layout.create_cell(f"piece_{index}")
        library.row(work, [(base, lower, False)], begin, end, 0, 0, False)
        library.row(work, [(base + offset, upper, mirrored)], begin, end, 0, 0, True)

        # the bands of both cells in row coordinates, where they have one
        lower_group, lower_extent = extents[lower]
        upper_group, upper_extent = extents[upper]
        lower_band = None if lower_extent is None else \
            (base * site + lower_extent[0], base * site + lower_extent[1])
        upper_band = None if upper_extent is None else \
            upper_span(library, upper, upper_extent, offset, mirrored, base)
        own = lower_band if own_lower else upper_band
        cut = db.Box(own[0] - 2 * reach, -2 * reach, own[1] + 2 * reach, 2 * reach)
        count = db.Box(own[0] - reach, -reach, own[1] + reach, reach)

        x = index * spacing
        move = db.Trans(x - cut.left, 0)
        for layer in layers:
            region = db.Region(work.begin_shapes_rec_touching(layer, cut))
            if not region.is_empty():
                top.shapes(layer).insert(region.transformed(move))
        layout.delete_cell(work.cell_index())
        shift = move.disp.x
        records.append({"lower": lower, "upper": upper, "mirrored": mirrored, "offset": offset,
                        "group": entry["name"], "own_lower": own_lower,
                        "lower_group": lower_group, "upper_group": upper_group,
                        "count": count.transformed(move), "origin": shift + base * site,
                        "upper_left": shift + (base + offset) * site,
                        "lower_band": None if lower_band is None else (shift + lower_band[0], shift + lower_band[1]),
                        "upper_band": None if upper_band is None else (shift + upper_band[0], shift + upper_band[1])})
    for name in library.names:
        layout.prune_cell(library.cells[name].cell_index(), -1)
    layout.write(gds)
    return records


def counted(records, found):
    """The markers inside a piece's counting window, as (rule, record, box),
    latch-up markers aside."""
    kept = []
    for name, box in found:
        if name.startswith(LATCH_UP):
            continue
        for record in records:
            if record["count"].overlaps(box) or record["count"].contains(box.center()):
                kept.append((name, record, box))
                break
    return kept


def main(arguments):
    plan = arguments[:1] == ["--plan"]
    if plan:
        arguments = arguments[1:]
    if len(arguments) < 3:
        raise SystemExit("usage: bands.py [--plan] RUN_DIR FILLER CELL [CELL ...]")
    run_dir, filler, names = arguments[0], arguments[1], arguments[2:]
    os.makedirs(run_dir, exist_ok=True)
    for stale in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(stale)
    reach_um, rules = depth(rule_file())
    library = Library(names, filler)
    reach = round(reach_um / library.layout.dbu)
    listed = groups(library, library.names, reach)
    print(f"bands: d = {reach_um} um, from {', '.join(rules)}")
    for entry in listed:
        extent = "no band" if entry["band"] is None else \
            f"band {entry['band'][0] / 1000:.3f} to {entry['band'][1] / 1000:.3f} um"
        print(f"bands: group {entry['name']}: {' '.join(entry['cells'])} ({extent})")
    if plan:
        for lower, upper, mirrored, offset, entry, own_lower in pieces(library, listed, reach):
            print(f"bands: piece {lower} under {upper}{' mirrored' if mirrored else ''}, offset {offset}, "
                  f"band of {entry['name']} in the {'lower' if own_lower else 'upper'} row")
        return 0
    gds = os.path.join(run_dir, "bands.gds")
    records = lay(library, listed, reach, gds)
    print(f"bands: {len(records)} pieces laid")
    status = stacking.run_drc(gds, run_dir, "bands", TABLES, "flat")
    found = stacking.markers(run_dir)
    kept = counted(records, found)
    totals = {}
    for name, record, box in kept:
        totals[name] = totals.get(name, 0) + 1
        print(f"bands: {name} with {record['lower']} under {record['upper']}"
              f"{' mirrored' if record['mirrored'] else ''}, offset {record['offset']}, at x "
              f"{(box.center().x - record['origin']) / 1000:.3f} y {box.center().y / 1000:.3f} um")
    for name, number in sorted(totals.items()):
        print(f"bands: {number} of {name}")
    latch_up = sum(1 for name, _ in found if name.startswith(LATCH_UP))
    print(f"bands: {latch_up} latch-up markers not counted, {len(found) - len(kept) - latch_up} markers outside "
          f"the counting windows, {len(kept)} violations")
    if status and not found:
        raise SystemExit(f"bands: the DRC run failed, see {run_dir}/drc.log")
    return 1 if kept else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
