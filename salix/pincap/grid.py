import tomllib
from pathlib import Path

from ..errors import SalixError

GRIDS = Path(__file__).parent / "grids"


def read_grids(corner_name, grids=GRIDS):
    path = Path(grids) / f"{corner_name}.toml"
    if not path.is_file():
        raise SalixError(f"no grid file {path} for corner {corner_name}")
    data = tomllib.loads(path.read_text())
    ns, pf = 1e-9, 1e-12
    setting = {"slew_s": data["capacitance"]["slew_ns"] * ns, "load_f": data["capacitance"]["load_pf"] * pf}
    grids = {short: {"slew_s": [value * ns for value in entry["slew_ns"]], "load_f": [value * pf for value in entry["load_pf"]]}
             for short, entry in data["cells"].items()}
    return setting, grids
