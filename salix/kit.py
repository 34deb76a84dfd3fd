import os
from dataclasses import dataclass
from pathlib import Path

from .errors import KitError

KITS = {"sky130_fd_sc_hd": "sky130A"}
PROCESS_SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}


@dataclass(frozen=True)
class Kit:
    name: str
    pdk_root: Path

    @property
    def pdk(self):
        return self.pdk_root / KITS[self.name]

    def liberty(self, corner):
        return self._existing(self.pdk / "libs.ref" / self.name / "lib" / f"{self.name}__{corner}.lib")

    def spice(self):
        return self._existing(self.pdk / "libs.ref" / self.name / "spice" / f"{self.name}.spice")

    def models(self):
        return self._existing(self.pdk / "libs.tech" / "combined" / "sky130.lib.spice")

    def cell(self, short):
        return f"{self.name}__{short}"

    def short(self, cell):
        prefix = f"{self.name}__"
        if not cell.startswith(prefix):
            raise KitError(f"cell {cell} is not a {self.name} cell")
        return cell[len(prefix):]

    @staticmethod
    def _existing(path):
        if not path.is_file():
            raise KitError(f"kit file {path} is missing")
        return path


def kit(name="sky130_fd_sc_hd"):
    if name not in KITS:
        raise KitError(f"unknown kit {name}; known: {', '.join(sorted(KITS))}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    if not Path(root, KITS[name]).is_dir():
        raise KitError(f"{Path(root, KITS[name])} is missing")
    return Kit(name, Path(root))


def model_section(process_corner):
    if process_corner not in PROCESS_SECTIONS:
        raise KitError(f"no model section for process corner {process_corner}")
    return PROCESS_SECTIONS[process_corner]
