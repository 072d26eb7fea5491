"""Pairs of row cells in rows that share a rail, at every site offset.

signoff's abutment check stacks rows with their cells aligned, so a cell over
a flipped cell shifted by some sites is never judged. This lays every ordered
pair of the given cells, the upper one flipped across the shared VSS rail and
either way round, at each site offset, and runs the kit's DRC deck on it.

usage: $PYTHON_EXE tests/stacking.py RUN_DIR FILLER CELL [CELL ...]
run from the project's root, with CELL.gds in build/gds or build/corpus/gds
and CELL.lef in lef or build/corpus/lef; rows are filled up to equal length
with FILLER, a one-site cell
"""

import glob
import os
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb


def outline(path):
    """SIZE and SITE of a LEF macro, in um."""
    if not os.path.isfile(path):
        raise SystemExit(f"stacking: no LEF {path}")
    size = site = None
    with open(path) as handle:
        for line in handle:
            words = line.replace(";", " ").split()
            if words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
                size = (float(words[1]), float(words[3]))
            elif words[:1] == ["SITE"] and len(words) >= 2:
                site = words[1]
    if size is None or site is None:
        raise SystemExit(f"stacking: {path} has no SIZE or SITE")
    return size, site


# the library's views first, then the corpus's
GDS_FOLDERS = (os.path.join("build", "gds"), os.path.join("build", "corpus", "gds"))
LEF_FOLDERS = ("lef", os.path.join("build", "corpus", "lef"))


def find(folders, name):
    for folder in folders:
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            return path
    raise SystemExit(f"stacking: no {name} in {', '.join(folders)}")


def read_cells(target, names):
    cells = []
    for name in names:
        path = find(GDS_FOLDERS, f"{name}.gds")
        lef = find(LEF_FOLDERS, f"{name}.lef")
        source = db.Layout()
        try:
            source.read(path)
        except RuntimeError as error:
            raise SystemExit(f"stacking: cannot read {path}: {error}")
        tops = source.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"stacking: {path} has {len(tops)} top cells, not one")
        if tops[0].name != name:
            raise SystemExit(f"stacking: the top cell of {path} is {tops[0].name}, not {name}")
        cell = target.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        (width, _), site = outline(lef)
        cells.append((cell, width, site))
    return cells


def one_site(layout, cell, width, site):
    """The filler as a cell one site wide. A wider filler serves when its
    shapes repeat every site: its first site with what reaches past its left
    edge, and what reaches past its right edge moved one site to the left.
    Laid at each of the filler's own sites, the derived cell must give the
    filler back on every layer, or the filler is refused."""
    if width == site:
        return cell
    if width % site:
        raise SystemExit(f"stacking: the filler {cell.name} is not a whole number of sites wide")
    box = cell.bbox()
    derived = layout.create_cell(f"{cell.name}_one_site")
    for layer in layout.layer_indexes():
        drawn = db.Region(cell.begin_shapes_rec(layer)).merged()
        if drawn.is_empty():
            continue
        left = drawn & db.Region(db.Box(box.left, box.bottom, site, box.top))
        right = (drawn & db.Region(db.Box(width, box.bottom, box.right, box.top))).moved(site - width, 0)
        piece = (left + right).merged()
        laid = db.Region()
        for at in range(0, width, site):
            laid += piece.moved(at, 0)
        if not (laid.merged() ^ drawn).is_empty():
            info = layout.get_info(layer)
            raise SystemExit(f"stacking: the filler {cell.name} is wider than one site and not the same at "
                             f"every site on {info.layer}/{info.datatype}")
        derived.shapes(layer).insert(piece)
    return derived


def place_row(target, cells, widths, site, filler, entries, begin, end, x, y, flipped):
    """Cells at their site in one row, filled up with the filler from site
    begin to end; entries are (site, name, mirrored), a flipped row lies below
    y and is turned over across it."""
    filled = []
    place = begin
    for start, name, mirrored in sorted(entries):
        filled += [(at, filler, False) for at in range(place, start)]
        filled.append((start, name, mirrored))
        place = start + widths[name] // site
    filled += [(at, filler, False) for at in range(place, end)]
    for start, name, mirrored in filled:
        left = x + start * site
        right = left + widths[name]
        if flipped:
            move = db.Trans(db.Trans.R180, right, y) if mirrored else db.Trans(db.Trans.M0, left, y)
        else:
            move = db.Trans(db.Trans.M90, right, y) if mirrored else db.Trans(left, y)
        target.insert(db.CellInstArray(cells[name].cell_index(), move))


def lay(names, filler, gds):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_cells(layout, names)
    sites = {site for _, _, site in cells}
    if len(sites) != 1:
        raise SystemExit(f"stacking: the cells stand on more than one site: {sorted(sites)}")
    (site_um, _), _ = outline(os.path.join("lef", f"{sites.pop()}.lef"))
    site = round(site_um / layout.dbu)
    widths = {cell.name: round(width / layout.dbu) for cell, width, _ in cells}
    cells = {cell.name: cell for cell, _, _ in cells}
    if filler not in cells:
        raise SystemExit(f"stacking: the filler {filler} must be one of the cells")
    cells[filler] = one_site(layout, cells[filler], widths[filler], site)
    widths[filler] = site
    widest = max(widths.values()) // site
    spacing = (3 * widest + 20) * site
    top = layout.create_cell("stacking")

    def row(entries, begin, length, x, y, flipped):
        place_row(top, cells, widths, site, filler, entries, begin, length, x, y, flipped)

    placements = []
    for line, (lower, upper) in enumerate((a, b) for a in names for b in names):
        column = 0
        for mirrored in (False, True):
            for offset in range(-(widths[upper] // site) - 2, widths[lower] // site + 3):
                x, y = column * spacing, line * spacing
                base = widest + 3
                begin = min(base, base + offset) - 2
                length = max(base + widths[lower] // site, base + offset + widths[upper] // site) + 2
                row([(base, lower, False)], begin, length, x, y, False)
                row([(base + offset, upper, mirrored)], begin, length, x, y, True)
                placements.append({"lower": lower, "upper": upper, "mirrored": mirrored, "offset": offset,
                                   "origin": x + base * site, "rail": y, "column": column, "line": line,
                                   "spacing": spacing})
                column += 1
    layout.write(gds)
    return placements


def run_drc(gds, run_dir, top, tables=(), mode="deep"):
    """The kit's deck on the front-end layers, every table unless some are named."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("stacking: PDK_ROOT is not set")
    deck = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    command = [sys.executable, deck, f"--path={gds}", f"--run_dir={run_dir}", f"--topcell={top}", "--no_density",
               "--no_beol", f"--mp={len(os.sched_getaffinity(0))}", f"--run_mode={mode}"] + [f"--table={table}" for table in tables]
    with open(os.path.join(run_dir, "drc.log"), "w") as log:
        return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode


def markers(run_dir):
    """Every marker of a DRC run as (rule, box in dbu); a marker with no shape
    is an error."""
    reports = glob.glob(os.path.join(run_dir, "*.lyrdb"))
    if not reports:
        raise SystemExit(f"stacking: the DRC run left no report in {run_dir}")
    found = []
    for path in reports:
        database = rdb.ReportDatabase("")
        database.load(path)
        for item in database.each_item():
            name = database.category_by_id(item.category_id()).name()
            box = db.DBox()
            for value in item.each_value():
                if value.is_box():
                    box += value.box()
                elif value.is_polygon():
                    box += value.polygon().bbox()
                elif value.is_edge():
                    box += value.edge().bbox()
                elif value.is_edge_pair():
                    box += value.edge_pair().bbox()
                elif value.is_path():
                    box += value.path().bbox()
            if box.empty():
                raise SystemExit(f"stacking: a marker of {name} in {path} has no shape")
            found.append((name, box.to_itype(0.001)))
    return found


def violations(run_dir):
    found = {}
    for name, _ in markers(run_dir):
        found[name] = found.get(name, 0) + 1
    return found


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: stacking.py RUN_DIR FILLER CELL [CELL ...]")
    run_dir, filler, names = arguments[0], arguments[1], arguments[2:]
    os.makedirs(run_dir, exist_ok=True)
    for stale in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(stale)
    gds = os.path.join(run_dir, "stacking.gds")
    count = len(lay(list(dict.fromkeys(names + [filler])), filler, gds))
    status = run_drc(gds, run_dir, "stacking")
    found = violations(run_dir)
    for name, number in sorted(found.items()):
        print(f"stacking: {number} of {name}")
    print(f"stacking: {count} stacked pairs, {sum(found.values())} violations")
    if status and not found:
        raise SystemExit(f"stacking: the DRC run failed, see {run_dir}/drc.log")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
