"""The band check against the full stacking check, into reports/stacking_compare.md.

usage: $PYTHON_EXE tests/stacking_report.py RUN_DIR FILLER "CELLS" CASE ...
run from the project's root after make all and the corpus's drawing; CELLS
is the library, and each CASE is a patch (.patch) or build script (.sh)
under tests/faults that plants a fault in mishift_lsup_1
"""

import concurrent.futures
import glob
import os
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bands  # noqa: E402

PLANTED_CELL = "mishift_lsup_1"


def compare(run_dir, filler, names, cwd="."):
    """Runs the side-by-side script; returns its lines, status and time."""
    begun = time.time()
    command = [sys.executable, os.path.abspath(os.path.join(os.path.dirname(__file__), "stacking_compare.py")),
               run_dir, filler] + names
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("compare: ")]
    if not any(line.startswith("compare: full check") for line in lines):
        raise SystemExit(f"report: the comparison of {' '.join(names)} did not finish:\n{result.stdout}{result.stderr}")
    return lines, result.returncode, time.time() - begun


def corpus_pocket_cells(filler):
    """Corpus cells whose band is not plain, from their built layouts."""
    names = sorted(os.path.splitext(os.path.basename(path))[0]
                   for path in glob.glob(os.path.join("build", "corpus", "gds", "*.gds")))
    if not names:
        raise SystemExit("report: no corpus layout in build/corpus/gds")
    reach_um, _ = bands.depth(bands.rule_file())
    library = bands.Library(names, filler)
    reach = round(reach_um / library.layout.dbu)
    found = []
    for entry in bands.groups(library, names, reach):
        if entry["band"] is not None:
            found += [cell for cell in entry["cells"] if cell != filler]
    return sorted(found)


def planted_tree(run_dir, case):
    """A copy of the sources with the case planted and every cell rebuilt."""
    tree = os.path.abspath(os.path.join(run_dir, "trees", os.path.splitext(os.path.basename(case))[0]))
    shutil.rmtree(tree, ignore_errors=True)
    os.makedirs(tree)
    for part in ("Makefile", "mishift", "cells", "scripts", "tests", "lef", "signoff"):
        source = part
        if os.path.isdir(source):
            shutil.copytree(source, os.path.join(tree, part), symlinks=True)
        else:
            shutil.copy(source, os.path.join(tree, part))
    if case.endswith(".patch"):
        with open(case) as handle:
            result = subprocess.run(["patch", "-p1"], stdin=handle, cwd=tree, capture_output=True, text=True)
        steps = [result]
        steps.append(subprocess.run(["make", "--no-print-directory", "all"], cwd=tree, capture_output=True, text=True))
    else:
        steps = [subprocess.run(["make", "--no-print-directory", "all"], cwd=tree, capture_output=True, text=True)]
        steps.append(subprocess.run(["sh", case], cwd=tree, capture_output=True, text=True))
    for step in steps:
        if step.returncode:
            raise SystemExit(f"report: planting {case} failed:\n{step.stdout}{step.stderr}")
    return tree


def summary(lines):
    for line in lines:
        if line.startswith("compare: full check"):
            return line[len("compare: "):]
    return ""


def rules(lines):
    found = []
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[2] == "full" and words[1].endswith(":"):
            found.append(line[len("compare: "):])
    return "; ".join(found) or "none"


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit('usage: stacking_report.py RUN_DIR FILLER "CELLS" CASE ...')
    run_dir, filler, cells, cases = arguments[0], arguments[1], arguments[2].split(), arguments[3:]
    run_dir = os.path.abspath(run_dir)
    rows = []
    details = []

    def record(name, names, lines, status, seconds):
        rows.append(f"| {name} | {' '.join(names)} | {summary(lines)} | {rules(lines)} | "
                    f"{'same' if status == 0 else 'differ'} | {seconds:.0f} |")
        details.extend(f"    {line}" for line in lines if line.startswith("compare: only in"))
        print(f"report: {name}: {'same' if status == 0 else 'differ'}", flush=True)

    def planted(case):
        tree = planted_tree(run_dir, case)
        return compare(os.path.join(tree, "build", "compare"), filler, [PLANTED_CELL], cwd=tree)

    # each full check spends most of its time in one process of the deck, so
    # the comparisons run side by side
    jobs = [("library", cells, lambda: compare(os.path.join(run_dir, "library"), filler, cells))]
    for cell in corpus_pocket_cells(filler):
        jobs.append((f"corpus {cell}", [cell],
                     lambda cell=cell: compare(os.path.join(run_dir, "corpus", cell), filler, [cell])))
    for case in cases:
        jobs.append((f"planted {os.path.splitext(os.path.basename(case))[0]}", [PLANTED_CELL],
                     lambda case=case: planted(case)))
    workers = max(1, (os.cpu_count() or 2) // 2)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for _, _, job in jobs]
        for (name, names, _), future in zip(jobs, futures):
            lines, status, seconds = future.result()
            record(name, names, lines, status, seconds)

    commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout.strip()
    revision = commit + (" with uncommitted changes" if changes else "")
    text = ["# Band check against the full stacking check", "",
            f"Generated by tests/stacking_report.py (make stacking-compare) on commit {revision}.",
            "Each row runs tests/stacking_compare.py, which lays the cells with the band check and with the full "
            "check of every ordered pair at every site offset, and compares the markers by rule, the group whose "
            "band a marker lies near, the other cell, the mirror, where the other cell stands against the band "
            "and where the marker lies against it. Planted cases are built in a copy of the sources and stacked "
            "with the filler. Times are of both checks together, with several comparisons sharing the machine's "
            "cores.", "",
            "| Case | Cells | Markers | Places by rule (full, band) | Verdict | Time (s) |",
            "|---|---|---|---|---|---|"] + rows + [""]
    if details:
        text += ["Markers that only one check found:", ""] + details + [""]
    path = os.path.join("reports", "stacking_compare.md")
    with open(path, "w") as handle:
        handle.write("\n".join(text))
    print(f"report: wrote {path}")
    return 0 if all("| same |" in row for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
