import tomllib
from pathlib import Path

from ..errors import SalixError
from ..spice.runner import atomic_write

GRIDS = Path(__file__).parent / "grids"
NS, PF = 1e-9, 1e-12


def read_grids(corner_name, grids=GRIDS):
    """The capacitance setting, the index values of each cell, and the tables that each cell leaves out."""
    path = Path(grids) / f"{corner_name}.toml"
    if not path.is_file():
        raise SalixError(f"no grid file {path} for corner {corner_name}")
    try:
        data = tomllib.loads(path.read_text())
        setting = {"slew_s": data["capacitance"]["slew_ns"] * NS, "load_f": data["capacitance"]["load_pf"] * PF}
        cells, left_out = {}, {}
        for short, entry in data["cells"].items():
            slews, loads = [value * NS for value in entry["slew_ns"]], [value * PF for value in entry["load_pf"]]
            if len(slews) < 2 or len(loads) < 2 or slews != sorted(set(slews)) or loads != sorted(set(loads)):
                raise SalixError(f"{path}: {short} needs at least two rising index values on each axis")
            cells[short] = {"slew_s": slews, "load_f": loads}
            left_out[short] = list(entry.get("left_out", []))
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SalixError(f"{path}: {error!r}") from None
    return setting, cells, left_out


def _values(values, scale):
    return "[" + ", ".join(f"{value / scale:.6g}" for value in values) + "]"


def write_grids(corner_name, setting, cells, left_out, command, grids=GRIDS):
    lines = [f"# index values of the measured tables, written by `{command}`",
             "# from the grids that it started with; it adds a point where a midpoint misses 5% or 2 ps",
             "",
             "[capacitance]",
             f"slew_ns = {setting['slew_s'] / NS:.6g}",
             f"load_pf = {setting['load_f'] / PF:.6g}"]
    for short, grid in cells.items():
        lines += ["", f"[cells.{short}]", f"slew_ns = {_values(grid['slew_s'], NS)}", f"load_pf = {_values(grid['load_f'], PF)}"]
        if left_out.get(short):
            lines.append("left_out = [" + ", ".join(f'"{name}"' for name in left_out[short]) + "]")
    atomic_write(Path(grids) / f"{corner_name}.toml", "\n".join(lines) + "\n")
