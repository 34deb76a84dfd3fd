from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..errors import SalixError
from ..liberty.lookup import Table
from ..spice.runner import atomic_write, ngspice_version
from .arcs import arc_name, arcs as cell_arcs
from .decks import make_deck
from .tables import OwnLoad, delay_run, slowest, timing_values

RELATIVE = 0.05
NETLIST_TEXT = {"plain": "kit's SPICE netlists", "extracted": "Magic C-only extractions of the kit layouts"}
ABSOLUTE_S = 2e-12


def middles(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def points(slews, loads):
    """Every interval midpoint in each axis, and the centre of every cell."""
    found = []
    if loads == [None]:
        return [(slew, None) for slew in middles(slews)]
    found += [(slew, load) for slew in middles(slews) for load in loads]
    found += [(slew, load) for slew in slews for load in middles(loads)]
    found += [(slew, load) for slew in middles(slews) for load in middles(loads)]
    return found


def share(interpolated, direct):
    return abs(interpolated - direct) / max(RELATIVE * abs(direct), ABSOLUTE_S)


def check(build, report_path):
    return write(measure(build), report_path, build)


def built_arcs(short, data):
    """The built tables of a cell by arc name, which names the output too: fa_2's A to COUT and A to SUM are both
    positive_unate, and only the output tells them apart."""
    found = {}
    for arc in data["arcs"]:
        name = arc_name(arc["related"], arc["output"], arc["timing_type"], arc["sense"])
        if name in found:
            raise SalixError(f"{short}: the built tables hold {name} twice")
        found[name] = arc
    return found


def measure(build, cells=None):
    """Midpoint rows of every table of the cells, each against its own slowest side state."""
    rows, jobs = [], []
    for short in cells if cells is not None else build.cells:
        cell = build.cell(short)
        built = built_arcs(short, build.load(short, "tables"))
        for number, arc in enumerate(cell_arcs(cell)):
            if arc.name not in built:
                raise SalixError(f"{short}: no built table for {arc.name}")
            jobs.append((short, cell, number, arc, built[arc.name]))

    def run(job):
        short, cell, number, arc, table = job
        grid = points(table["slew_s"], table["load_f"])
        runs, keys = [], []
        greatest = max((load for load in table["load_f"] if load is not None), default=None)
        own = OwnLoad(**table["own_f"]) if table.get("own_f") else None
        for case_number, case in enumerate(arc.cases):
            for slew, load in grid:
                runs.append(delay_run(cell, build.corner, arc, case, slew, load, greatest, own=own))
                keys.append((case_number, slew, load))
        def make(part, chunk):
            folder = build.runs(short) / (f"midpoints_{number}" if part is None else f"midpoints_{number}_{part}")
            return make_deck("midpoints", folder, cell, build.corner, build.kit, build.subcircuits[cell.name].text(),
                             chunk, label=f"{cell.name} midpoints {arc.name}")
        return job, keys, runs, build.runner.run_parts(make, runs)

    with ThreadPoolExecutor(max_workers=build.runner.workers) as pool:
        done = list(pool.map(run, jobs))
    for (short, cell, number, arc, table), keys, runs, results in done:
        measured = {}
        for (case_number, slew, load), run_, result in zip(keys, runs, results, strict=True):
            edge = arc.cases[case_number].output_edge
            measured.setdefault(edge, {}).setdefault(case_number, {})[slew, load] = timing_values(run_, result, build.corner)
        rows += compare(short, arc.name, table, measured)
    if not rows:
        raise SalixError("the midpoint check compared nothing")
    return rows


def compare(short, arc_name, table, measured):
    """Rows of each table against its own slowest case at each midpoint.

    measured: {output edge: {case: {(slew, load): (delay, transition)}}}"""
    rows = []
    for edge, cases in measured.items():
        grid = list(next(iter(cases.values())))
        delays = [[[values[point][0]] for point in grid] for values in cases.values()]
        transitions = [[[values[point][1]] for point in grid] for values in cases.values()]
        has_transition = all(row[0] is not None for case_table in transitions for row in case_table)
        delay, transition, _ = slowest(delays, transitions if has_transition else None)
        entry = table["edges"][edge]
        for quantity, column in (("delay", delay), ("transition", transition)):
            if column is None or entry[quantity] is None:
                continue
            lookup_table = _table(table, entry[quantity])
            for (slew, load), (value,) in zip(grid, column, strict=True):
                lookup = lookup_table.lookup(slew, load)
                rows.append((short, arc_name, edge, share(lookup, value), quantity, slew, load, lookup, value))
    return rows


def _table(table, values):
    if table["load_f"] == [None]:
        return Table(table["slew_s"], None, [row[0] for row in values])
    return Table(table["slew_s"], table["load_f"], values)


def write(rows, report_path, build, command=None, notes=()):
    if not rows:
        raise SalixError("the midpoint check compared nothing")
    netlist = build.netlist
    command = command or (f"salix midpoints --corner {build.corner.name} --cells {','.join(build.cells)} "
                          f"--netlist {netlist}")
    worst = {}
    for row in rows:
        key = row[:3] + (row[4],)
        if key not in worst or row[3] > worst[key][3]:
            worst[key] = row
    lines = [
        f"# Interpolation error at interval midpoints, {build.corner.name}",
        "",
        f"Made by `{command}` with {ngspice_version()} on the {NETLIST_TEXT[netlist]} "
        f"and the grids of salix/pincap/grids/{build.corner.name}.toml. "
        f"Each midpoint of every interval in each axis, and each cell centre, was run in every sensitising side state, "
        f"and each table was compared with bilinear interpolation at its own slowest state. "
        f"The allowance is 5% or 2 ps, whichever is larger; a share above 1 misses it.",
        "",
        "| cell | arc | output edge | table | worst share | at slew ns | at load pF | table ps | ngspice ps | points |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    counts = {}
    for row in rows:
        key = row[:3] + (row[4],)
        counts[key] = counts.get(key, 0) + 1
    for key in sorted(worst):
        short, arc, edge, value, quantity, slew, load, lookup, direct = worst[key]
        load_text = "-" if load is None else f"{load * 1e12:.5g}"
        lines.append(f"| {short} | {arc} | {edge} | {quantity} | {value:.3f} | {slew * 1e9:.4g} | {load_text} | "
                     f"{lookup * 1e12:.2f} | {direct * 1e12:.2f} | {counts[key]} |")
    largest = max(row[3] for row in rows)
    missed = sum(1 for row in rows if row[3] > 1)
    lines += ["", f"{len(rows)} comparisons; {missed} miss the allowance; worst share {largest:.3f}.", ""]
    lines += list(notes)
    atomic_write(Path(report_path), "\n".join(lines))
    return largest
