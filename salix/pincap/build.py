import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from ..errors import SalixError
from ..kit import kit as find_kit
from ..liberty.header import read_header
from ..liberty.parser import parse_file
from ..liberty.writer import write_file
from ..netlist import read_subcircuits
from ..spice.runner import Runner, atomic_write
from . import capacitance, tables
from .arcs import arcs as cell_arcs
from .capacitance import Point
from .cells import cell_from_liberty
from .corner import corner_from_header
from .decks import make_deck
from .grid import read_grids
from .library import build_library, pin_capacitances
from .tables import OwnLoad

DEFAULT_CELLS = ("mux2i_1", "mux4_2", "xnor3_1", "fa_2", "a311oi_1", "ebufn_4")
DEFAULT_LIBRARY = "salix_pincap_lib"
NETLISTS = ("extracted", "plain")


def extracted_path(build, name):
    return Path(build) / "magic" / f"{name}.spice"


class Build:
    def __init__(self, corner_name, cells=DEFAULT_CELLS, build="build", workers=None, kit_name="sky130_fd_sc_hd",
                 library=DEFAULT_LIBRARY, netlist="extracted"):
        self.kit = find_kit(kit_name)
        self.library = library
        self.corner_name = corner_name
        self.cells = list(cells)
        self.build = Path(build)
        if netlist not in NETLISTS:
            raise SalixError(f"no netlist kind {netlist}; known: {', '.join(NETLISTS)}")
        self.netlist = netlist
        self.runner = Runner(self.build, os.cpu_count() or 1 if workers is None else workers, progress=sys.stderr)

        # cheap refusals first, before the kit Liberty is parsed
        names = [self.kit.cell(short) for short in self.cells]
        self.kit_subcircuits = read_subcircuits(self.kit.spice(), names)
        self.setting, self.grids, self.left_out = read_grids(corner_name)
        for short in self.cells:
            self.grid(short)
        self.subcircuits = self.read_netlists(names)

        self.kit_path = self.kit.liberty(corner_name)
        self.kit_library = parse_file(self.kit_path)
        self.header = read_header(self.kit_library, str(self.kit_path))
        self.corner = corner_from_header(self.header)
        if self.corner.name != corner_name:
            raise SalixError(f"{self.kit_path} describes {self.corner.name}, not {corner_name}")
        self.kit_cells = {}
        for short, name in zip(self.cells, names):
            group = self.kit_library.group("cell", name)
            if group is None:
                raise SalixError(f"{self.kit_path} has no cell {name}")
            self.kit_cells[short] = group

    def read_netlists(self, names):
        """The kit's subcircuits, or those of salix extract, each through the netlist reader."""
        if self.netlist == "plain":
            return self.kit_subcircuits
        missing = [name for name in names if not extracted_path(self.build, name).is_file()]
        if missing:
            shorts = ",".join(self.kit.short(name) for name in missing)
            raise SalixError(f"no extracted netlist {extracted_path(self.build, missing[0])}; "
                             f"run salix extract --cells {shorts} first")
        found = {}
        for name in names:
            found.update(read_subcircuits(extracted_path(self.build, name), [name]))
        return found

    def cell(self, short):
        name = self.kit.cell(short)
        return cell_from_liberty(self.kit_cells[short], self.subcircuits[name].ports)

    def results(self, short):
        return self.build / "pincap" / self.corner_name / self.netlist / short

    def runs(self, short):
        return self.build / "runs" / self.corner_name / self.netlist / short

    def _measure(self, short, kinds):
        """Every run of one cell: capacitance, the screening pass, then the tables, each in one ngspice process."""
        cell = self.cell(short)
        if "capacitance" in kinds:
            points, runs = capacitance.plan(cell, self.corner, self.setting)
            measured = capacitance.collect(cell, points, runs, self._run("capacitance", cell, short, runs))
            atomic_write(self.results(short) / "capacitance.json", json.dumps([asdict(point) for point in measured], indent=1))
        if "tables" in kinds:
            grid = self.table_grid(short, cell)
            arcs = cell_arcs(cell)
            first, first_runs = tables.first_plan(cell, self.corner, grid, arcs)
            results = self._run("screening", cell, short, first_runs)
            kept, screened = tables.choose(arcs, first, first_runs, results, self.corner)
            second, second_runs = tables.second_plan(cell, self.corner, grid, arcs, kept, first)
            if second_runs:
                results = results + self._run("tables", cell, short, second_runs)
            data = tables.collect(cell, grid, arcs, first + second, first_runs + second_runs, results, self.corner, kept,
                                  screened)
            atomic_write(self.results(short) / "tables.json", json.dumps(data, indent=1))

    def _run(self, name, cell, short, runs):
        def make(part, chunk):
            folder = name if part is None else f"{name}_{part}"
            return make_deck(name, self.runs(short) / folder, cell, self.corner, self.kit,
                             self.subcircuits[cell.name].text(), chunk, label=short)
        return self.runner.run_parts(make, runs)

    def grid(self, short):
        if short not in self.grids:
            raise SalixError(f"no grid for {short} at {self.corner_name}")
        return self.grids[short]

    def own_loads(self, short, cell):
        """The own written capacitance of each three-state output of a cell, from its measured capacitance."""
        points = self.load(short, "capacitance")
        least = min(self.grid(short)["load_f"])
        found = {}
        for output in cell.outputs:
            if output.three_state is not None:
                values = pin_capacitances(points.get(output.name, []))
                found[output.name] = OwnLoad(values["rise_capacitance"], values["fall_capacitance"], least)
        return found

    def table_grid(self, short, cell):
        """The cell's grid with the own capacitance of its three-state outputs, which their load index includes."""
        return dict(self.grid(short), own=self.own_loads(short, cell))

    def index_offsets(self, short):
        """What each arc's load index adds to the grid's external loads, by arc name."""
        cell = self.cell(short)
        grid = self.table_grid(short, cell)
        return {arc.name: tables.loads_for(arc, grid)[0] - grid["load_f"][0] for arc in cell_arcs(cell)
                if arc.timing_type != "three_state_disable"}

    def measure(self, kinds=("capacitance", "tables"), cells=None):
        # the largest cells start first, so that the last to finish is a small one
        cells = sorted(cells if cells is not None else self.cells, key=self.size, reverse=True)
        with ThreadPoolExecutor(max_workers=self.runner.workers) as pool:
            list(pool.map(lambda short: self._measure(short, kinds), cells))

    def size(self, short):
        """Runs of a cell before screening, to order the cells."""
        cell = self.cell(short)
        grid = self.grids.get(short, {"slew_s": [], "load_f": []})
        cases = sum(len(arc.cases) for arc in cell_arcs(cell))
        return len(capacitance.plan(cell, self.corner, self.setting)[1]) + cases * len(grid["slew_s"]) * len(grid["load_f"])

    def load(self, short, kind):
        path = self.results(short) / f"{kind}.json"
        if not path.is_file():
            raise SalixError(f"{path} is missing; measure {kind} for {short} first")
        data = json.loads(path.read_text())
        if kind == "capacitance":
            points = [Point(**entry) for entry in data]
            grouped = {}
            for point in points:
                grouped.setdefault(point.pin, []).append(point)
            return grouped
        return data

    def library_name(self):
        return f"{self.library}_{self.corner_name}"

    def target(self):
        return self.build / "lib" / f"{self.library_name()}.lib"

    def check_target(self, replace=False):
        """Refuse to write over a library that holds other cells, unless replace is given."""
        target = self.target()
        if replace or not target.is_file():
            return
        held = sorted(group.name for group in parse_file(target).groups("cell"))
        wanted = sorted(self.kit.cell(short) for short in self.cells)
        if held != wanted:
            raise SalixError(f"{target} holds {len(held)} cells ({', '.join(held) or 'none'}), not the "
                             f"{len(wanted)} asked for; name another library with --library, or give --replace "
                             f"to write over it")

    def write(self, target=None):
        entries = [{"short": short, "kit_cell": self.kit_cells[short], "capacitance": self.load(short, "capacitance"),
                    "tables": self.load(short, "tables"), "left_out": self.left_out.get(short, [])}
                   for short in self.cells]
        for entry in entries:
            check_own(entry["short"], entry["tables"], self.own_loads(entry["short"], self.cell(entry["short"])))
        library = build_library(self.library_name(), self.kit_library, self.header, entries)
        target = Path(target or self.target())
        target.parent.mkdir(parents=True, exist_ok=True)
        write_file(library, target)
        return target


def check_own(short, data, own):
    """Refuse tables whose load index was made from another own capacitance than the one measured now."""
    for arc in data["arcs"]:
        if arc.get("own_f") is None:
            if arc["output"] in own and arc["timing_type"] != "three_state_disable":
                raise SalixError(f"{short}: the tables of {arc['related']} to {arc['output']} were indexed by external "
                                 f"load, and {arc['output']} is a three-state output; measure the tables again")
            continue
        if arc["output"] not in own:
            raise SalixError(f"{short}: the tables of {arc['related']} to {arc['output']} include an own capacitance, "
                             f"and {arc['output']} has none measured")
        now = asdict(own[arc["output"]])
        if arc["own_f"] != now:
            raise SalixError(f"{short}: the tables of {arc['related']} to {arc['output']} were measured with "
                             f"{arc['output']}'s own capacitance {_femtofarads(arc['own_f'])}, and the capacitance "
                             f"measured since gives {_femtofarads(now)}; measure the tables again")


def _femtofarads(own):
    return f"rise {own['rise_f'] * 1e15:.6g} fF and fall {own['fall_f'] * 1e15:.6g} fF"
