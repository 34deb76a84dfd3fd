"""Step limit and run length of table runs, checked against runs limited to the print step alone.

Run from the project folder: build/venv/bin/python reports/study/table_step.py > reports/study/table_step.md
"""
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from salix.pincap.arcs import arcs  # noqa: E402
from salix.pincap.build import Build  # noqa: E402
from salix.pincap.decks import make_deck  # noqa: E402
from salix.pincap.tables import delay_run, timing_values  # noqa: E402
from salix.spice.runner import Runner, ngspice_version  # noqa: E402

CELLS = ("mux4_2", "fa_2", "a311oi_1", "mux2i_1")
SLEWS_S = (0.01e-9, 0.025e-9, 0.14e-9, 1.5e-9)
FOLDER = Path("build/study/table_step")


def runs_of(build, short):
    cell = build.cell(short)
    loads = build.grids[short]["load_f"]
    chosen = (loads[0], loads[len(loads) // 2], loads[-1])
    found = []
    for arc in (arcs(cell)[0], arcs(cell)[-1]):
        for case in dict.fromkeys((0, len(arc.cases) - 1)):
            for slew in SLEWS_S:
                for load in chosen:
                    found.append(delay_run(cell, build.corner, arc, arc.cases[case], slew, load, loads[-1]))
    return cell, found


def main():
    build = Build("tt_025C_1v80", list(CELLS), build="build", netlist="plain")
    runner = Runner(FOLDER, workers=1, cache=False)
    print("# Step limit and length of table runs, tt_025C_1v80")
    print()
    print(f"Made by `build/venv/bin/python reports/study/table_step.py` with {ngspice_version()}. Each cell runs two")
    print("arcs in their first and last side state, at slews of 10 ps, 25 ps, 140 ps and 1.5 ns and at the least,")
    print("middle and greatest load of its grid, once as the build runs them and once with ngspice's largest step")
    print("held to the print step. The last column is the latest 80% crossing of the output after the end of the")
    print("input ramp, against the 4.5 ns that a run lasts there at the greatest load.")
    print()
    print("| cell | runs | largest delay change ps | largest transition change ps | latest 80% crossing after ramp ns |")
    print("|---|---|---|---|---|")
    for short in CELLS:
        cell, built = runs_of(build, short)
        plain = [replace(run, max_step=None) for run in built]
        text = build.subcircuits[cell.name].text()
        results = {}
        for name, runs in (("built", built), ("plain", plain)):
            deck = make_deck(name, FOLDER / short / name, cell, build.corner, build.kit, text, runs)
            results[name] = runner.run(deck)
        delays = [(timing_values(run, one, build.corner), timing_values(run, other, build.corner))
                  for run, one, other in zip(built, results["built"], results["plain"])]
        delay_change = max(abs(one[0] - other[0]) for one, other in delays)
        transition_change = max(abs(one[1] - other[1]) for one, other in delays)
        latest = max(max(result["t_low"], result["t_high"]) - run.params["tstart"] - run.params["ramp"]
                     for run, result in zip(built, results["built"]))
        print(f"| {short} | {len(built)} | {delay_change * 1e12:.3f} | {transition_change * 1e12:.3f} | "
              f"{latest * 1e9:.2f} |")


if __name__ == "__main__":
    main()
