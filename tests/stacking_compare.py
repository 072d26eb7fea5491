"""The band check and the full stacking check side by side on the same cells.

Each marker is placed by its rule, the group whose band it lies near, the
other cell, the mirror, where the other cell stands against that band and its
own position against the band. Both checks must give the same set.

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


def place(rule, center, rail, lower, upper, mirrored, lower_left, upper_left, lower_band, upper_band, groups,
          widths, reach):
    """A marker's place in terms that both checks share: the group whose band
    it lies within d of (the lower cell's first), the other cell, the mirror,
    where the other cell's left edge stands against the band's start, and the
    marker against the band, in units of GRID dbu, with the band's cell in the
    lower row."""
    def snap(value):
        return round(value / GRID)

    y = center.y - rail
    if lower_band is not None and lower_band[0] - reach <= center.x <= lower_band[1] + reach:
        return (rule, groups[lower], upper, mirrored, snap(upper_left - lower_band[0]),
                snap(center.x - lower_band[0]), snap(y))

    # A band's cell in the upper row is mirrored across the rail, and across
    # x where it was, to stand in the lower row as the band check lays it.
    if upper_band is not None and upper_band[0] - reach <= center.x <= upper_band[1] + reach:
        if not mirrored:
            return (rule, groups[upper], lower, False, snap(lower_left - upper_band[0]),
                    snap(center.x - upper_band[0]), snap(-y))
        width = widths[lower]
        return (rule, groups[upper], lower, True, snap(upper_band[1] - lower_left - width),
                snap(upper_band[1] - center.x), snap(-y))
    return rule, None, f"{lower} under {upper}", mirrored, None, snap(center.x - lower_left), snap(y)


def group_map(listed):
    """Each cell's group name and band extent."""
    found = {}
    for entry in listed:
        for cell in entry["cells"]:
            found[cell] = (entry["name"], entry["extents"][cell])
    return found


def full_places(library, cells, run_dir, names, filler, reach):
    os.makedirs(run_dir, exist_ok=True)
    for stale in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(stale)
    gds = os.path.join(run_dir, "stacking.gds")
    placements = stacking.lay(names, filler, gds)
    status = stacking.run_drc(gds, run_dir, "stacking")
    found = stacking.markers(run_dir)
    if status and not found:
        raise SystemExit(f"compare: the full DRC run failed, see {run_dir}/drc.log")
    site = library.site
    groups = {cell: group for cell, (group, _) in cells.items()}
    by_grid = {(placement["line"], placement["column"]): placement for placement in placements}
    places = set()
    for rule, box in found:
        center = box.center()
        if rule.startswith(bands.LATCH_UP):
            places.add((rule, None, "a latch-up marker, which the band check does not count", False, None,
                        None, None))
            continue
        spacing = placements[0]["spacing"]
        key = (round(center.y / spacing), (center.x + 5 * site) // spacing)
        if key not in by_grid:
            raise SystemExit(f"compare: a marker of {rule} at {center} lies in no stacked pair")
        placement = by_grid[key]
        lower, upper, mirrored = placement["lower"], placement["upper"], placement["mirrored"]
        lower_left = placement["origin"]
        upper_left = lower_left + placement["offset"] * site
        lower_extent = cells[lower][1]
        upper_extent = cells[upper][1]
        lower_band = None if lower_extent is None else (lower_left + lower_extent[0], lower_left + lower_extent[1])
        upper_band = None
        if upper_extent is not None:
            right = upper_left + library.widths[upper]
            upper_band = (right - upper_extent[1], right - upper_extent[0]) if mirrored else \
                (upper_left + upper_extent[0], upper_left + upper_extent[1])
        places.add(place(rule, center, placement["rail"], lower, upper, mirrored, lower_left, upper_left,
                         lower_band, upper_band, groups, library.widths, reach))
    return places, len(found)


def band_places(library, listed, reach, run_dir):
    os.makedirs(run_dir, exist_ok=True)
    for stale in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(stale)
    gds = os.path.join(run_dir, "bands.gds")
    groups = {cell: entry["name"] for entry in listed for cell in entry["cells"]}
    widths = dict(library.widths)
    records = bands.lay(library, listed, reach, gds)
    status = stacking.run_drc(gds, run_dir, "bands", bands.TABLES, "flat")
    found = stacking.markers(run_dir)
    if status and not found:
        raise SystemExit(f"compare: the band DRC run failed, see {run_dir}/drc.log")
    places = set()
    kept = bands.counted(records, found)
    for rule, record, box in kept:
        places.add(place(rule, box.center(), 0, record["lower"], record["upper"], record["mirrored"],
                         record["origin"], record["upper_left"], record["lower_band"], record["upper_band"],
                         groups, widths, reach))
    return places, len(kept), len(records)


def describe(entry):
    rule, group, other, mirrored, distance, x, y = entry
    mirror = " mirrored" if mirrored else ""
    if group is None and x is None:
        return f"{rule}: {other}"
    if group is None:
        return f"{rule}: {other}{mirror}, near no band, at x {x * GRID / 1000:.2f} y {y * GRID / 1000:.2f} um"
    return (f"{rule}: band of {group}, with {other}{mirror} above at {distance * GRID / 1000:.2f} um "
            f"from the band's start, at x {x * GRID / 1000:.2f} y {y * GRID / 1000:.2f} um")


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
                                       library.names, filler, reach)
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
