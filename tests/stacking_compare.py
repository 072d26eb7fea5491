"""The band check and the full stacking check side by side on the same cells.

Each marker is placed by its rule, the groups of the two cells, the mirror,
the distance between the two bands and its own position against the band of
the lower cell, or of the upper one over a plain row. Both checks must give
the same set.

usage: $PYTHON_EXE tests/stacking_compare.py RUN_DIR FILLER CELL [CELL ...]
run from the project's root; prints one line per check and the markers that
only one of them found, and exits 1 when the sets differ
"""

import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bands  # noqa: E402
import stacking  # noqa: E402

GRID = 10


def place(rule, lower, upper, mirrored, lower_band, upper_band, center, rail):
    """A marker's place in terms that both checks share, in units of GRID dbu."""
    def snap(value):
        return round(value / GRID)

    y = snap(center.y - rail)
    if lower_band is not None and upper_band is not None:
        return rule, lower, upper, mirrored, snap(upper_band - lower_band), snap(center.x - lower_band), y
    if lower_band is not None:
        return rule, lower, upper, mirrored, None, snap(center.x - lower_band), y
    if upper_band is not None:
        return rule, lower, upper, mirrored, None, snap(center.x - upper_band), y
    return rule, lower, upper, mirrored, None, None, y


def group_map(listed):
    """Each cell's group name and band extent."""
    found = {}
    for entry in listed:
        for cell in entry["cells"]:
            found[cell] = (entry["name"], entry["extents"][cell])
    return found


def full_places(library, cells, run_dir, names, filler):
    os.makedirs(run_dir, exist_ok=True)
    for stale in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(stale)
    gds = os.path.join(run_dir, "stacking.gds")
    placements = stacking.lay(names, filler, gds)
    status = stacking.run_drc(gds, run_dir, "stacking")
    found = bands.markers(run_dir)
    if status and not found:
        raise SystemExit(f"compare: the full DRC run failed, see {run_dir}/drc.log")
    site = library.site
    by_grid = {(placement["line"], placement["column"]): placement for placement in placements}
    places = set()
    for rule, box in found:
        center = box.center()
        spacing = placements[0]["spacing"]
        key = (round(center.y / spacing), (center.x + 5 * site) // spacing)
        if key not in by_grid:
            raise SystemExit(f"compare: a marker of {rule} at {center} lies in no stacked pair")
        placement = by_grid[key]
        lower_group, lower_extent = cells[placement["lower"]]
        upper_group, upper_extent = cells[placement["upper"]]
        lower_band = None if lower_extent is None else placement["origin"] + lower_extent[0]
        upper_band = None
        if upper_extent is not None:
            left = placement["origin"] + placement["offset"] * site
            right = left + library.widths[placement["upper"]]
            upper_band = right - upper_extent[1] if placement["mirrored"] else left + upper_extent[0]
        places.add(place(rule, lower_group, upper_group, placement["mirrored"], lower_band, upper_band,
                         center, placement["rail"]))
    return places, len(found)


def band_places(library, listed, reach, run_dir):
    os.makedirs(run_dir, exist_ok=True)
    for stale in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(stale)
    gds = os.path.join(run_dir, "bands.gds")
    records = bands.lay(library, listed, reach, gds)
    status = stacking.run_drc(gds, run_dir, "bands", bands.TABLES)
    found = bands.markers(run_dir)
    if status and not found:
        raise SystemExit(f"compare: the band DRC run failed, see {run_dir}/drc.log")
    places = set()
    kept = bands.counted(records, found)
    for rule, record, box in kept:
        places.add(place(rule, record["lower"], record["upper"], record["mirrored"], record["lower_band"],
                         record["upper_band"], box.center(), 0))
    return places, len(kept), len(records)


def describe(entry):
    rule, lower, upper, mirrored, distance, x, y = entry
    where = "" if distance is None else f", bands {distance * GRID / 1000:.2f} um apart"
    at = "" if x is None else f" x {x * GRID / 1000:.2f}"
    return f"{rule}: {lower} under {upper}{' mirrored' if mirrored else ''}{where}, at{at} y {y * GRID / 1000:.2f} um"


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: stacking_compare.py RUN_DIR FILLER CELL [CELL ...]")
    run_dir, filler, names = arguments[0], arguments[1], arguments[2:]
    reach_um, _ = bands.depth(bands.rule_file())
    library = bands.Library(names, filler)
    reach = round(reach_um / library.layout.dbu)
    listed = bands.groups(library, library.names, reach)
    cells = group_map(listed)
    for entry in listed:
        print(f"compare: group {entry['name']}: {' '.join(entry['cells'])}")

    band_set, band_count, pieces = band_places(library, listed, reach, os.path.join(run_dir, "bands"))
    full_set, full_count = full_places(bands.Library(names, filler), cells, os.path.join(run_dir, "full"),
                                       library.names, filler)
    rules = sorted({entry[0] for entry in full_set | band_set})
    print(f"compare: full check {full_count} markers at {len(full_set)} places; "
          f"band check {band_count} markers at {len(band_set)} places in {pieces} pieces")
    for rule in rules:
        print(f"compare: {rule}: full {sum(1 for entry in full_set if entry[0] == rule)} places, "
              f"band {sum(1 for entry in band_set if entry[0] == rule)} places")
    for entry in sorted(full_set - band_set, key=str):
        print(f"compare: only in the full check: {describe(entry)}")
    for entry in sorted(band_set - full_set, key=str):
        print(f"compare: only in the band check: {describe(entry)}")
    same = full_set == band_set
    print(f"compare: {'the same rules at the same places' if same else 'the checks differ'}")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
