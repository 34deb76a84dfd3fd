import itertools
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..errors import SalixError
from ..spice.runner import atomic_write, ngspice_version
from . import midpoints
from .arcs import arcs as cell_arcs
from .capacitance import HISTORIES
from .decks import make_deck
from .tables import SETTLE_AT_GREATEST_LOAD_S, SETTLE_S, delay_run, loads_for, own_for, screening_points, timing_values

QUANTITIES = ("delay", "transition")


@dataclass(frozen=True)
class Row:
    """One case at one grid point, in both histories, for one table."""
    cell: str
    arc: str
    edge: str
    quantity: str
    case: str
    slew: float
    load: float
    op: float
    prior: float

    @property
    def table(self):
        return (self.cell, self.arc, self.edge, self.quantity)

    @property
    def share(self):
        return midpoints.share(self.prior, self.op)


def case_text(arc, case):
    side = " ".join(f"{pin}={level}" for pin, level in sorted(case.state.items()))
    return f"{arc.related} {case.input_edge}" + (f", {side}" if side else "")


def plan(cell, corner, grid):
    """Both histories of every case of every combinational arc at the screening points, and the arcs left out."""
    slews = grid["slew_s"]
    points = screening_points(len(slews), len(grid["load_f"]))
    jobs, left_out = [], []
    for arc in cell_arcs(cell):
        if arc.timing_type != "combinational":
            left_out.append(arc)
            continue
        loads = loads_for(arc, grid)
        keys, runs = [], []
        for number, case in enumerate(arc.cases):
            for (row, column), history in itertools.product(points, HISTORIES):
                keys.append((number, slews[row], loads[column], history))
                runs.append(delay_run(cell, corner, arc, case, slews[row], loads[column], max(loads), history,
                                      own=own_for(arc, grid)))
        jobs.append((arc, keys, runs))
    return jobs, left_out


def measure(build, cells=None):
    """Rows of every combinational table of the cells, and the arcs left out as (cell, arc name, timing type)."""
    jobs, left_out = [], []
    for short in cells if cells is not None else build.cells:
        cell = build.cell(short)
        arcs, left = plan(cell, build.corner, build.table_grid(short, cell))
        left_out += [(short, arc.name, arc.timing_type) for arc in left]
        jobs += [(short, cell, arc, keys, runs) for arc, keys, runs in arcs]

    def run(job):
        short, cell, arc, keys, runs = job

        def make(part, chunk):
            folder = build.runs(short) / (f"histories_{arc.name}" if part is None else f"histories_{arc.name}_{part}")
            return make_deck("histories", folder, cell, build.corner, build.kit, build.subcircuits[cell.name].text(),
                             chunk, label=f"{cell.name} histories {arc.name}")
        return build.runner.run_parts(make, runs)

    with ThreadPoolExecutor(max_workers=build.runner.workers) as pool:
        results = list(pool.map(run, jobs))
    rows = []
    for (short, cell, arc, keys, runs), found in zip(jobs, results, strict=True):
        rows += compare(short, arc, keys, runs, found, build.corner)
    if not rows:
        raise SalixError("the history check compared nothing")
    return rows, left_out


def compare(short, arc, keys, runs, results, corner):
    """Rows of one arc, each case and point of the op history against the same in the prior-edge history.

    keys: (case number, slew, load, history) of each run"""
    where = f"{short} {arc.name}"
    if not len(keys) == len(runs) == len(results):
        raise SalixError(f"{where}: {len(results)} run results for {len(runs)} runs and {len(keys)} keys")
    values = {}
    for key, run, result in zip(keys, runs, results):
        if key in values:
            raise SalixError(f"{where}: run {key} appears twice")
        values[key] = timing_values(run, _checked(where, key, run, result), corner)
    rows = []
    for number, slew, load, history in keys:
        if history != "op":
            continue
        other = (number, slew, load, "prior_edge")
        if other not in values:
            raise SalixError(f"{where}: no prior-edge run of case {number} at {slew:.4g} s, {load:.4g} F")
        case = arc.cases[number]
        op, prior = values[number, slew, load, history], values[other]
        for index, quantity in enumerate(QUANTITIES):
            rows.append(Row(short, arc.name, case.output_edge, quantity, case_text(arc, case), slew, load,
                            op[index], prior[index]))
    priors = sum(1 for key in keys if key[3] == "prior_edge")
    if priors * len(QUANTITIES) != len(rows):
        raise SalixError(f"{where}: {priors} prior-edge runs for {len(rows) // len(QUANTITIES)} op runs")
    return rows


def _checked(where, key, run, result):
    if not isinstance(result, dict):
        raise SalixError(f"{where}: run {key} gave no result")
    for name in run.results:
        value = result.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SalixError(f"{where}: run {key} gave {name}={value!r}")
    return result


def worst(rows):
    """Per table, the row with the largest share and the number of rows."""
    found, counts = {}, {}
    for row in rows:
        counts[row.table] = counts.get(row.table, 0) + 1
        if row.table not in found or row.share > found[row.table].share:
            found[row.table] = row
    return found, counts


def check(build, report_path, command):
    """Run both histories of every cell of the build, write the report and return the largest share."""
    started = time.time()
    before = dict(build.runner.stats)
    rows, left_out = measure(build)
    counts = {name: build.runner.stats[name] - before[name] for name in before}
    return write(rows, report_path, build.corner.name, command, left_out, counts, time.time() - started)


def write(rows, report_path, corner_name, command, left_out=(), counts=None, seconds=None):
    if not rows:
        raise SalixError("the history check compared nothing")
    found, counts_by_table = worst(rows)
    run_text = ""
    if counts is not None and seconds is not None:
        run_text = (f" It simulated {counts['transients']} transients in {counts['processes']} ngspice processes, "
                    f"took {counts['cached_runs']} runs from the cache and ran for {seconds:.0f} s.")
    lines = [
        f"# Timing tables in both input histories, {corner_name}",
        "",
        f"Made by `{command}` with {ngspice_version()} on the grids of salix/pincap/grids/{corner_name}.toml, "
        f"in {len(rows) // len(QUANTITIES) * len(HISTORIES)} table runs.{run_text}",
        "",
        "Every sensitising side state of every combinational arc was run at the screening points of its grid, the "
        "four corners and the centre, in two histories. In `op` the run starts from the DC operating point, as "
        "every table run of the library does and as signoff simulates the edge. In `prior_edge` the related pin "
        "first makes the opposite edge at the same slew, and the measured edge starts after the time that a table "
        f"run leaves after its ramp ({SETTLE_S * 1e9:g} ns plus {SETTLE_AT_GREATEST_LOAD_S * 1e9:g} ns times the "
        "load's share of the grid's greatest load), so that the output's opposite transition has finished. Each "
        "prior-edge run echoes the related pin's level before its first edge and the output's level when the "
        "measured edge starts, and fails if either is off.",
        "",
        "The share is the difference between the histories divided by 5% of the `op` value or 2 ps, whichever is "
        "larger. Each row holds the largest share of one table over its side states and screening points, and "
        "where it occurs.",
        "",
    ]
    if left_out:
        names = ", ".join(f"{short} {name}" for short, name, _ in sorted(left_out))
        lines += [
            f"Not run: {names}. After a prior edge of the enable pin the three-state output keeps the level it "
            "was driven to, so the enable edge from the other rail that the library describes does not occur in "
            "that history. The disable arc is left out with it, so neither three-state table is covered here.",
            "",
        ]
    lines += [
        "| cell | arc | output edge | table | worst share | case | at slew ns | at load pF | op ps | "
        "prior_edge ps | points |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for key in sorted(found):
        row = found[key]
        lines.append(f"| {row.cell} | {row.arc} | {row.edge} | {row.quantity} | {row.share:.3f} | {row.case} | "
                     f"{row.slew * 1e9:.4g} | {row.load * 1e12:.5g} | {row.op * 1e12:.2f} | {row.prior * 1e12:.2f} | "
                     f"{counts_by_table[key]} |")
    largest = max(row.share for row in found.values())
    passed = [found[key] for key in sorted(found) if found[key].share > 1]
    lines += ["", f"{len(rows)} comparisons in {len(found)} tables. {len(passed)} tables pass 1, and the worst share "
                  f"is {largest:.3f}.", "", "## Findings of the library", ""]
    if passed:
        lines += ["In these tables the two histories differ by more than the allowance. The library keeps the `op` "
                  "history, because that is the edge that signoff simulates, so a design whose input makes the "
                  "opposite edge shortly before sees a different edge from the written table.", ""]
        lines += [f"- {row.cell} {row.arc} {row.edge} {row.quantity}: share {row.share:.3f} at {row.slew * 1e9:.4g} ns "
                  f"and {row.load * 1e12:.5g} pF, {row.case}, {row.op * 1e12:.2f} ps from the operating point and "
                  f"{row.prior * 1e12:.2f} ps after a prior edge" for row in passed]
    else:
        lines.append("No table passes 1 at the screening points.")
    lines.append("")
    atomic_write(Path(report_path), "\n".join(lines))
    return largest
