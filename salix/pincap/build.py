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
from .library import build_library

DEFAULT_CELLS = ("mux2i_1", "ebufn_4")


class Build:
    def __init__(self, corner_name, cells=DEFAULT_CELLS, build="build", workers=None, kit_name="sky130_fd_sc_hd"):
        self.kit = find_kit(kit_name)
        self.corner_name = corner_name
        self.cells = list(cells)
        self.build = Path(build)
        self.runner = Runner(self.build, workers or os.cpu_count() or 1, progress=sys.stderr)
        self.kit_path = self.kit.liberty(corner_name)
        self.kit_library = parse_file(self.kit_path)
        self.header = read_header(self.kit_library, str(self.kit_path))
        self.corner = corner_from_header(self.header)
        if self.corner.name != corner_name:
            raise SalixError(f"{self.kit_path} describes {self.corner.name}, not {corner_name}")
        self.setting, self.grids = read_grids(corner_name)
        names = [self.kit.cell(short) for short in self.cells]
        self.subcircuits = read_subcircuits(self.kit.spice(), names)
        self.kit_cells = {}
        for short, name in zip(self.cells, names):
            group = self.kit_library.group("cell", name)
            if group is None:
                raise SalixError(f"{self.kit_path} has no cell {name}")
            self.kit_cells[short] = group

    def cell(self, short):
        name = self.kit.cell(short)
        return cell_from_liberty(self.kit_cells[short], self.subcircuits[name].ports)

    def results(self, short):
        return self.build / "pincap" / self.corner_name / short

    def runs(self, short):
        return self.build / "runs" / self.corner_name / short

    def _measure(self, short, kinds):
        """Every run of one cell, in one ngspice process and so one model load."""
        cell = self.cell(short)
        runs, parts = [], []
        if "capacitance" in kinds:
            points, capacitance_runs = capacitance.plan(cell, self.corner, self.setting)
            parts.append(("capacitance", len(capacitance_runs), points))
            runs += capacitance_runs
        if "tables" in kinds:
            if short not in self.grids:
                raise SalixError(f"no grid for {short} at {self.corner_name}")
            arcs = cell_arcs(cell)
            jobs, table_runs = tables.plan(cell, self.corner, self.grids[short], arcs)
            parts.append(("tables", len(table_runs), (arcs, jobs)))
            runs += table_runs
        deck = make_deck("pincap", self.runs(short) / "pincap", cell, self.corner, self.kit,
                         self.subcircuits[cell.name].text(), runs, label=short)
        results = self.runner.run(deck)
        first = 0
        for kind, count, planned in parts:
            part_runs, part_results = runs[first:first + count], results[first:first + count]
            first += count
            if kind == "capacitance":
                data = [asdict(point) for point in capacitance.collect(cell, planned, part_runs, part_results)]
            else:
                arcs, jobs = planned
                data = tables.collect(cell, self.grids[short], arcs, jobs, part_runs, part_results, self.corner)
            atomic_write(self.results(short) / f"{kind}.json", json.dumps(data, indent=1))

    def measure(self, kinds=("capacitance", "tables")):
        with ThreadPoolExecutor(max_workers=self.runner.workers) as pool:
            list(pool.map(lambda short: self._measure(short, kinds), self.cells))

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
        return f"salix_pincap_{self.corner_name}"

    def write(self, target=None):
        entries = [{"short": short, "kit_cell": self.kit_cells[short], "capacitance": self.load(short, "capacitance"),
                    "tables": self.load(short, "tables")} for short in self.cells]
        library = build_library(self.library_name(), self.kit_library, self.header, entries)
        target = Path(target or self.build / "lib" / f"{self.library_name()}.lib")
        target.parent.mkdir(parents=True, exist_ok=True)
        write_file(library, target)
        return target
