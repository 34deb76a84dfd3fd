import math
from concurrent.futures import ThreadPoolExecutor

from . import midpoints
from .grid import GRIDS, write_grids

ADDED_PER_AXIS = 3


def table_of(row):
    """The table that a midpoint row judges: arc, output edge and quantity."""
    return row[1], row[2], row[4]


def worst_misses(rows):
    """Per table, its worst midpoint row where that row misses the allowance."""
    worst = {}
    for row in rows:
        key = table_of(row)
        if row[3] > 1 and (key not in worst or row[3] > worst[key][3]):
            worst[key] = row
    return worst


def _on_index(value, index):
    return any(math.isclose(value, point, rel_tol=1e-9) for point in index)


def additions(rows, grid, added, limit=ADDED_PER_AXIS, offsets=None):
    """Index values to add to one cell's grid where its tables miss at a midpoint.

    Each missing table adds the coordinates of its worst midpoint that lie between index points, up to limit
    added points per axis and table; added counts them and is updated. offsets gives, by arc name, what an arc's
    load index adds to the grid's external loads (a three-state output's own capacitance). Returns the new slews
    and loads, and the tables that could add no more."""
    offsets = offsets or {}
    slews, loads, stopped = set(), set(), []
    for key, row in sorted(worst_misses(rows).items()):
        slew, load = row[5], row[6]
        if load is not None:
            load -= offsets.get(row[1], 0.0)
        axes = []
        if not _on_index(slew, grid["slew_s"]):
            axes.append(("slew", slew))
        if load is not None and not _on_index(load, grid["load_f"]):
            axes.append(("load", load))
        counts = added.setdefault(key, {"slew": 0, "load": 0})
        if any(counts[axis] >= limit for axis, _ in axes):
            stopped.append(key)
            continue
        for axis, value in axes:
            counts[axis] += 1
            (slews if axis == "slew" else loads).add(value)
    return sorted(slews), sorted(loads), stopped


def refine(build, report_path, command, limit=ADDED_PER_AXIS, grids=GRIDS):
    """Add index points where a midpoint misses, until every table passes or has added its count.

    Each cell refines on its own thread, and the runner keeps the number of ngspice processes to its workers."""
    found, log = {}, {short: [] for short in build.cells}

    def cell(short):
        added = {}
        while True:
            # capacitance comes from the cache after the first round, and the build that follows finds every deck there
            build.measure(("capacitance", "tables"), [short])
            found[short] = midpoints.measure(build, [short])
            misses = {" ".join(key): row[3] for key, row in worst_misses(found[short]).items()}
            slews, loads, _ = additions(found[short], build.grids[short], added, limit, build.index_offsets(short))
            if not slews and not loads:
                return
            grid = build.grids[short]
            grid["slew_s"] = sorted(grid["slew_s"] + slews)
            grid["load_f"] = sorted(grid["load_f"] + loads)
            log[short].append((slews, loads, misses))

    with ThreadPoolExecutor(max_workers=len(build.cells)) as pool:
        list(pool.map(cell, build.cells))

    rows = [row for short in build.cells for row in found[short]]
    left_out = {}
    for short in build.cells:
        missing = worst_misses(found[short])
        build.left_out[short] = sorted(" ".join(key) for key in missing)
        left_out[short] = {" ".join(key): row[3] for key, row in missing.items()}
    write_grids(build.corner_name, build.setting, build.grids, build.left_out, command, grids)
    notes = _notes(log, left_out, limit)
    worst = midpoints.write(rows, report_path, build, command, notes)
    return worst, left_out


def _notes(log, left_out, limit):
    lines = ["## Points added", ""]
    for short, rounds in log.items():
        if not rounds:
            lines.append(f"- {short}: none; every midpoint passed on the grid that this run started from.")
            continue
        parts = []
        for slews, loads, misses in rounds:
            text = [f"slew {value * 1e9:.6g} ns" for value in slews] + [f"load {value * 1e12:.6g} pF" for value in loads]
            tables = ", ".join(f"{name} {share:.3f}" for name, share in sorted(misses.items()))
            parts.append(", ".join(text) + f" (where {tables} missed)")
        lines.append(f"- {short}: " + "; then ".join(parts) + ".")
    lines += ["", f"## Tables left out after {limit} added points per axis", ""]
    missing = [(short, name, share) for short, tables in left_out.items() for name, share in sorted(tables.items())]
    if not missing:
        lines.append("None.")
    for short, name, share in missing:
        lines.append(f"- {short} {name}: worst share {share:.3f}")
    lines.append("")
    return lines
