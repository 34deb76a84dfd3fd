import argparse
import os
import re
import sys
from pathlib import Path

from ..errors import SalixError
from ..liberty.errors import LibertyError
from ..liberty.header import read_header
from ..liberty.parser import parse_file
from ..spice.runner import Runner
from . import capacitance
from .cells import cell_from_liberty
from .corner import corner_from_header
from .decks import make_deck
from .grid import read_grids

RELATIVE = 0.05
ABSOLUTE_F = 0.05e-15
FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range", "fall_capacitance_range")


def allowance(direct_f):
    return max(RELATIVE * abs(direct_f), ABSOLUTE_F)


def error_share(written_f, direct_f):
    return abs(written_f - direct_f) / allowance(direct_f)


def ports_of(netlist, cell):
    text = Path(netlist).read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined)
    if not found:
        raise SalixError(f"{netlist} has no subcircuit {cell}")
    return [word for word in found[1].split() if "=" not in word]


def direct_figures(points):
    """The written figures as the direct runs give them, by pin (farads)."""
    figures = {}
    for pin in sorted({point.pin for point in points}):
        mine = [point for point in points if point.pin == pin and point.kind != "clamped"]
        values = {}
        for edge in ("rise", "fall"):
            edge_points = [point.value_f for point in mine if point.edge == edge]
            moving = [point.value_f for point in mine if point.edge == edge and point.kind == "switching"]
            if not edge_points:
                raise SalixError(f"pin {pin} has no {edge} run")
            values[f"{edge}_capacitance"] = max(moving or edge_points)
            values[f"{edge}_capacitance_range"] = (min(edge_points), max(edge_points))
        values["capacitance"] = 0.5 * (values["rise_capacitance"] + values["fall_capacitance"])
        figures[pin] = values
    return figures


def written_figures(cell_group, unit_f, source=None):
    figures = {}
    for pin in cell_group.groups("pin"):
        found = {}
        for name in FIGURES:
            what = f"{pin.name} {name}"
            if name.endswith("_range"):
                item = pin.complex(name)
                if item is not None:
                    if len(item.values) != 2:
                        place = item.values[0].place(source) if item.values else source
                        raise SalixError(f"{place}: {what} has {len(item.values)} values")
                    found[name] = tuple(value.number(what, source) * unit_f for value in item.values)
            else:
                item = pin.attribute(name)
                if item is not None:
                    found[name] = item.value.number(what, source) * unit_f
        if found:
            figures[pin.name] = found
    return figures


def compare(written, direct):
    rows = []
    for pin, values in direct.items():
        if pin not in written:
            raise SalixError(f"the library writes no capacitance for {pin}")
        for name in FIGURES:
            if name not in written[pin]:
                raise SalixError(f"the library writes no {name} for {pin}")
            if name.endswith("_range"):
                for part, label in ((0, "min"), (1, "max")):
                    rows.append((pin, f"{name} {label}", written[pin][name][part], values[name][part]))
            else:
                rows.append((pin, name, written[pin][name], values[name]))
    return [(pin, name, mine, theirs, error_share(mine, theirs)) for pin, name, mine, theirs in rows]


def run(cell_name, liberty, folder):
    settings = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")}
    missing = [name for name, setting in settings.items() if not setting]
    if missing:
        raise SalixError(f"{', '.join(missing)} must be set for the bench")
    header_path, netlist, wanted = settings.values()

    library = parse_file(liberty)
    header = read_header(library, str(liberty))
    corner = corner_from_header(header)
    if corner.name != wanted:
        raise SalixError(f"{liberty} is for {corner.name}, signoff asks for {wanted}")
    group = library.group("cell", cell_name)
    if group is None:
        raise SalixError(f"{liberty} has no cell {cell_name}")

    # read the written figures before any deck, to fail on a garbled number before ngspice starts
    written = written_figures(group, header.capacitance_unit_f, str(liberty))

    cell = cell_from_liberty(group, ports_of(netlist, cell_name))
    setting, _, _ = read_grids(corner.name)
    preamble = f'.include "{Path(header_path).resolve()}"\n.include "{Path(netlist).resolve()}"'
    points, runs = capacitance.plan(cell, corner, setting)
    deck = make_deck("bench", folder, cell, corner, None, None, runs, preamble=preamble)
    runner = Runner(folder, workers=1, cache=False)
    for point, run_, result in zip(points, runs, runner.run(deck)):
        point.value_f = -result["charge"] / run_.swing
        if not point.value_f > 0:
            raise SalixError(f"{cell_name} {point.pin} {point.edge} {point.state}: no positive capacitance")
    return compare(written, direct_figures(points))


def report(rows):
    lines = ["| pin | figure | written fF | direct fF | share of allowance |", "|---|---|---|---|---|"]
    lines += [f"| {pin} | {name} | {mine * 1e15:.4f} | {theirs * 1e15:.4f} | {share:.3f} |"
              for pin, name, mine, theirs, share in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="salix-cap-bench")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--liberty", required=True)
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bench")) / "salix"
    # imported here because the three-state bench takes ports_of from this module; its tables are read before any
    # run, so that a bad library fails at once
    from .three_state_bench import measure, prepare
    try:
        prepared = prepare(arguments.cell, arguments.liberty)
        rows = run(arguments.cell, arguments.liberty, folder)
        three_state_share = None if prepared is None else measure(prepared, folder)
    except (SalixError, LibertyError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "capacitance.md").write_text(report(rows))
    print(f"cap_error_share = {max(row[4] for row in rows):.6g}")
    if three_state_share is not None:
        print(f"three_state_table_share = {three_state_share:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
