import json
import os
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
from .capacitance import Point
from .cells import cell_from_liberty
from .corner import corner_from_header
from .grid import read_grids
from .library import build_library

DEFAULT_CELLS = ("mux2i_1", "ebufn_4")


class Build:
    def __init__(self, corner_name, cells=DEFAULT_CELLS, build="build", workers=None, kit_name="sky130_fd_sc_hd"):
        self.kit = find_kit(kit_name)
        self.corner_name = corner_name
        self.cells = list(cells)
        self.build = Path(build)
        self.runner = Runner(self.build, workers or os.cpu_count() or 1)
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

    def _jobs(self, kinds):
        work = [(short, kind) for short in self.cells for kind in kinds]
        with ThreadPoolExecutor(max_workers=self.runner.workers) as pool:
            list(pool.map(lambda job: self._measure(*job), work))

    def _measure(self, short, kind):
        cell = self.cell(short)
        text = self.subcircuits[cell.name].text()
        if kind == "capacitance":
            points = capacitance.measure(self.runner, cell, self.corner, self.kit, text, self.setting,
                                         self.runs(short) / "capacitance")
            data = [asdict(point) for point in points]
        else:
            if short not in self.grids:
                raise SalixError(f"no grid for {short} at {self.corner_name}")
            data = tables.measure(self.runner, cell, self.corner, self.kit, text, self.grids[short],
                                  self.runs(short) / "tables")
        atomic_write(self.results(short) / f"{kind}.json", json.dumps(data, indent=1))

    def measure(self, kinds=("capacitance", "tables")):
        self._jobs(kinds)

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
