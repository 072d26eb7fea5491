"""Figures of the routed block, from its DEF, the cells' LEF and OpenROAD's log."""

import re
import sys

FILL = re.compile(r"_fill_\d+$")
TAP = re.compile(r"_tap_\d+$")


class Unreadable(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise Unreadable(f"cannot read {path}: {error.strerror}")


def section(text, name, path):
    found = re.search(rf"^\s*{name} (\d+) ;(.*?)^\s*END {name}\b", text, re.M | re.S)
    if not found:
        raise Unreadable(f"{path} has no {name} section")
    entries = [" ".join(entry.split()) for entry in found[2].split(";") if entry.strip()]
    if len(entries) != int(found[1]):
        raise Unreadable(f"{path}: {name} says {found[1]} entries and holds {len(entries)}")
    return entries


def lef_sizes(paths):
    """{macro or site: (width, height)} in um from the LEF files."""
    sizes = {}
    for path in paths:
        text = read(path)
        for name, body in re.findall(r"^\s*(?:MACRO|SITE) (\S+)\s*$(.*?)^\s*END \1\s*$", text, re.M | re.S):
            size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
            if not size:
                raise Unreadable(f"{path}: macro {name} has no SIZE")
            sizes[name] = (float(size[1]), float(size[2]))
    return sizes


def routes(entry, path):
    """[(layer, x0, y0, x1, y1)] of one NETS entry's wire segments, in DEF units."""
    segments = []
    for statement in re.split(r"\+ ROUTED |\bNEW ", entry)[1:]:
        statement = re.split(r" \+ ", statement)[0]
        words = statement.replace("(", " ( ").replace(")", " ) ").split()
        layer, rest = words[0], words[1:]
        points, via = [], False
        index = 0
        while index < len(rest):
            if rest[index] == "(":
                if via:
                    raise Unreadable(f"{path}: a point after a via in '{statement}'")
                close = rest.index(")", index)
                values = rest[index + 1:close]
                if len(values) not in (2, 3):
                    raise Unreadable(f"{path}: cannot read the point in '{statement}'")
                last = points[-1] if points else None
                point = []
                for axis, value in enumerate(values[:2]):
                    if value == "*":
                        if last is None:
                            raise Unreadable(f"{path}: '*' in the first point of '{statement}'")
                        point.append(last[axis])
                    elif re.fullmatch(r"-?\d+", value):
                        point.append(int(value))
                    else:
                        raise Unreadable(f"{path}: cannot read the point in '{statement}'")
                points.append(tuple(point))
                index = close + 1
            elif rest[index] == "RECT":
                # a patch of metal at the last point, which adds no wire length
                if rest[index + 1:index + 2] != ["("] or ")" not in rest[index + 2:] or rest.index(")", index) - index != 6:
                    raise Unreadable(f"{path}: cannot read the RECT in '{statement}'")
                via = True
                index = rest.index(")", index) + 1
            elif rest[index] in ("VIRTUAL", "MASK"):
                raise Unreadable(f"{path}: {rest[index]} in '{statement}' is not read")
            else:
                via = True
                index += 1
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise Unreadable(f"{path}: a diagonal segment in '{statement}'")
            segments.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    return segments


# The detailed router rounds its totals to whole um, so each layer's sum from
# the DEF must agree with the last of them within 1 um.
def router_totals(log, path):
    """{layer: um} from the last block of the detailed router's wire-length lines."""
    blocks = re.findall(r"((?:^Total wire length on LAYER \S+ = \d+ um\.\n)+)", log, re.M)
    if not blocks:
        raise Unreadable(f"{path} has no wire length by layer from the detailed router")
    return {layer: int(value) for layer, value in re.findall(r"LAYER (\S+) = (\d+) um", blocks[-1])}


def iterations(log, path):
    """The detailed router's iterations and its last violation count."""
    counts = re.findall(r"DRT-0195\] Start (\d+)\w* optimization iteration", log)
    left = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts or not left or "DRT-0198] Complete detail routing" not in log:
        raise Unreadable(f"{path} holds no finished detailed route")
    return int(counts[-1]) + 1, int(left[-1])


def pin_access(log, path):
    no_access = re.findall(r"^#stdCellPinNoAp\s*=\s*(\d+)", log, re.M)
    pins = re.findall(r"^#stdCellPinCnt\s*=\s*(\d+)", log, re.M)
    if not no_access or not pins:
        raise Unreadable(f"{path} has no pin access figures")
    return int(no_access[-1]), int(pins[-1])


def report_violations(text):
    return len(re.findall(r"^\s*violation type:", text, re.M))


def placed(components, sizes, unit, path):
    """[(name, master, x0, y0, x1, y1)] in um."""
    cells = []
    for entry in components:
        words = entry.split()
        place = re.search(r"\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)", entry)
        if len(words) < 3 or not place:
            raise Unreadable(f"{path}: cannot read the component '{entry[:80]}'")
        master = words[2]
        if master not in sizes:
            raise Unreadable(f"{path}: no LEF view of {master}")
        width, height = sizes[master]
        if place[3] in ("E", "W", "FE", "FW"):
            width, height = height, width
        x, y = int(place[1]) / unit, int(place[2]) / unit
        cells.append((words[1], master, x, y, x + width, y + height))
    return cells


def tap_gaps(cells):
    """The largest distance between the centres of neighbouring taps in one row,
    in um, and the number of rows with taps."""
    rows = {}
    for _, master, x0, y0, x1, _ in cells:
        if TAP.search(master):
            rows.setdefault(round(y0, 3), []).append((x0 + x1) / 2)
    widest = 0.0
    for centres in rows.values():
        centres.sort()
        for left, right in zip(centres, centres[1:]):
            widest = max(widest, right - left)
    return widest, len(rows)


def overlap(segment, box):
    """The length of a vertical or horizontal segment inside a box, in um."""
    x0, y0, x1, y1 = segment
    bx0, by0, bx1, by1 = box
    if x0 == x1:
        return max(0.0, min(y1, by1) - max(y0, by0)) if bx0 <= x0 <= bx1 else 0.0
    return max(0.0, min(x1, bx1) - max(x0, bx0)) if by0 <= y0 <= by1 else 0.0


def figures(def_path, log_path, drc_path, lef_paths):
    text, log = read(def_path), read(log_path)
    drc = read(drc_path)
    units = re.search(r"UNITS DISTANCE MICRONS (\d+) ;", text)
    die = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text)
    if not units or not die or "END DESIGN" not in text:
        raise Unreadable(f"{def_path} is cut off or is not DEF")
    unit = int(units[1])
    sizes = lef_sizes(lef_paths)
    cells = placed(section(text, "COMPONENTS", def_path), sizes, unit, def_path)
    rows = [entry.split() for entry in re.findall(r"^\s*ROW .*;", text, re.M)]
    if not rows:
        raise Unreadable(f"{def_path} has no rows")
    row_boxes = []
    for words in rows:
        try:
            x, y, count, step = int(words[3]), int(words[4]), int(words[7]), int(words[11])
        except (IndexError, ValueError):
            raise Unreadable(f"{def_path}: cannot read '{' '.join(words)}'")
        site = sizes.get(words[2])
        height = site[1] if site else None
        if height is None:
            raise Unreadable(f"{def_path}: no size of the site {words[2]}")
        row_boxes.append((x / unit, y / unit, (x + count * step) / unit, y / unit + height))
    core = (min(box[0] for box in row_boxes), min(box[1] for box in row_boxes),
            max(box[2] for box in row_boxes), max(box[3] for box in row_boxes))
    core_area = sum((box[2] - box[0]) * (box[3] - box[1]) for box in row_boxes)
    logic = [cell for cell in cells if not FILL.search(cell[1]) and not TAP.search(cell[1])]
    taps = [cell for cell in cells if TAP.search(cell[1])]
    fills = [cell for cell in cells if FILL.search(cell[1])]
    area = lambda group: sum((cell[4] - cell[2]) * (cell[5] - cell[3]) for cell in group)
    filled = area(cells)

    wires = {}
    vertical_m2, vertical_m2_over = 0.0, 0.0
    for entry in section(text, "NETS", def_path):
        for layer, x0, y0, x1, y1 in routes(entry, def_path):
            length = (x1 - x0 + y1 - y0) / unit
            wires[layer] = wires.get(layer, 0.0) + length
            if layer == "Metal2" and x0 == x1:
                vertical_m2 += length
                box = (x0 / unit, y0 / unit, x1 / unit, y1 / unit)
                vertical_m2_over += sum(overlap(box, cell[2:]) for cell in logic)
    totals = router_totals(log, log_path)
    for layer in sorted(set(wires) | set(totals)):
        mine, theirs = wires.get(layer, 0.0), totals.get(layer)
        if theirs is None or abs(mine - theirs) > 1.0:
            raise Unreadable(f"{layer}: {mine:.2f} um summed from {def_path} against the detailed router's {theirs} um")
    passes, left = iterations(log, log_path)
    reported = report_violations(drc)
    if reported != left:
        raise Unreadable(f"{drc_path} lists {reported} violations and {log_path} ends with {left}")
    no_access, pins = pin_access(log, log_path)
    gap, tapped = tap_gaps(cells)

    lines = [
        f"die_um = {(int(die[3]) - int(die[1])) / unit:.3f} x {(int(die[4]) - int(die[2])) / unit:.3f}",
        f"core_um = {core[2] - core[0]:.3f} x {core[3] - core[1]:.3f}",
        f"rows = {len(row_boxes)}",
        f"cells = {len(logic)}",
        f"taps = {len(taps)}",
        f"fills = {len(fills)}",
        f"utilisation_pct = {100 * area(logic + taps) / core_area:.1f}",
        f"filled_pct = {100 * filled / core_area:.1f}",
        f"tap_gap_um = {gap:.2f}",
        f"rows_with_taps = {tapped}",
    ]
    lines += [f"wire_um {layer} = {wires.get(layer, 0.0):.2f}" for layer in sorted(set(wires) | set(totals))]
    lines += [
        f"metal2_vertical_um = {vertical_m2:.2f}",
        f"metal2_vertical_over_cells_um = {vertical_m2_over:.2f}",
        f"pins_without_access = {no_access} of {pins}",
        f"route_iterations = {passes}",
        f"route_violations = {left}",
    ]
    return lines


def main(arguments):
    if len(arguments) < 5:
        raise SystemExit("usage: figures.py BLOCK.def ROUTE.log DRC.rpt OUT.txt CELL.lef...")
    def_path, log_path, drc_path, target, *lefs = arguments
    try:
        lines = figures(def_path, log_path, drc_path, lefs)
    except Unreadable as error:
        raise SystemExit(f"figures: {error}")
    text = f"# written by block/figures.py from {def_path} and {log_path}\n" + "\n".join(lines) + "\n"
    with open(target, "w") as handle:
        handle.write(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1:])
