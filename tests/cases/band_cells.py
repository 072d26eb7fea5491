"""Cells for the band check's tests, made from the filler's own layout.

usage: $PYTHON_EXE tests/cases/band_cells.py FILLER_GDS SITE_LEF DEPTH_UM OUT
writes OUT/build/gds/CELL.gds and OUT/lef/CELL.lef for each case below, and
copies the filler and its LEF, which lies beside the site's
"""

import os
import shutil
import sys

import klayout.db as db

NWELL = (31, 0)
PSD = (14, 0)
SITE = 480
HEIGHT = 7560


def write(out, name, sites, shapes, filler_gds):
    source = db.Layout()
    source.read(filler_gds)
    filler = source.top_cell()
    layout = db.Layout()
    layout.dbu = 0.001
    base = layout.create_cell(filler.name)
    base.copy_tree(filler)
    cell = layout.create_cell(name)
    for site in range(sites):
        cell.insert(db.CellInstArray(base.cell_index(), db.Trans(site * SITE, 0)))
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(box)
    cell.flatten(True)
    layout.write(os.path.join(out, "build", "gds", f"{name}.gds"))
    with open(os.path.join(out, "lef", f"{name}.lef"), "w") as handle:
        handle.write(f"VERSION 5.7 ;\nMACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n"
                     f"  SIZE {sites * SITE / 1000:.3f} BY {HEIGHT / 1000:.3f} ;\n  SITE mishift_site ;\n"
                     f"END {name}\nEND LIBRARY\n")


def main(arguments):
    if len(arguments) != 4:
        raise SystemExit("usage: band_cells.py FILLER_GDS SITE_LEF DEPTH_UM OUT")
    filler_gds, site_lef, depth, out = arguments
    depth = round(float(depth) * 1000)
    os.makedirs(os.path.join(out, "build", "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "lef"), exist_ok=True)
    shutil.copy(site_lef, os.path.join(out, "lef", "mishift_site.lef"))
    name = os.path.splitext(os.path.basename(filler_gds))[0]
    shutil.copy(filler_gds, os.path.join(out, "build", "gds", f"{name}.gds"))
    shutil.copy(os.path.join(os.path.dirname(site_lef), f"{name}.lef"), os.path.join(out, "lef", f"{name}.lef"))

    # a well one grid step inside and one outside the depth
    write(out, "case_band_plain", 10, [], filler_gds)
    write(out, "case_band_inside", 10, [(NWELL, db.Box(5 * SITE, depth - 5, 6 * SITE, depth + 700))], filler_gds)
    write(out, "case_band_outside", 10, [(NWELL, db.Box(5 * SITE, depth + 5, 6 * SITE, depth + 700))], filler_gds)

    # bands that differ by one shape, and one band moved by two sites in a
    # cell two sites wider
    implant = (PSD, db.Box(5 * SITE, 300, 6 * SITE, 800))
    write(out, "case_band_one", 10, [implant], filler_gds)
    write(out, "case_band_two", 10, [implant, (NWELL, db.Box(5 * SITE, 1000, 6 * SITE, 1700))], filler_gds)
    write(out, "case_band_moved", 12, [(PSD, db.Box(7 * SITE, 300, 8 * SITE, 800))], filler_gds)


if __name__ == "__main__":
    main(sys.argv[1:])
