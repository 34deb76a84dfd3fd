import io
import math
import shlex
import statistics
from dataclasses import dataclass
from pathlib import Path

from ..errors import SalixError
from ..kit import kit as find_kit
from ..liberty.header import read_header
from ..liberty.parser import parse_file
from ..spice.runner import atomic_write, ngspice_version

BIN_WIDTH = 0.02

ATTRIBUTES = ("rise_capacitance", "fall_capacitance", "capacitance")

KINDS = ("data", "select", "enable", "carry", "three-state output")

PIN_KINDS = {
    ("mux2i_1", "A0"): "data",
    ("mux2i_1", "A1"): "data",
    ("mux2i_1", "S"): "select",
    ("mux4_2", "A0"): "data",
    ("mux4_2", "A1"): "data",
    ("mux4_2", "A2"): "data",
    ("mux4_2", "A3"): "data",
    ("mux4_2", "S0"): "select",
    ("mux4_2", "S1"): "select",
    ("xnor3_1", "A"): "data",
    ("xnor3_1", "B"): "data",
    ("xnor3_1", "C"): "data",
    ("fa_2", "A"): "data",
    ("fa_2", "B"): "data",
    ("fa_2", "CIN"): "carry",
    ("a311oi_1", "A1"): "data",
    ("a311oi_1", "A2"): "data",
    ("a311oi_1", "A3"): "data",
    ("a311oi_1", "B1"): "data",
    ("a311oi_1", "C1"): "data",
    ("ebufn_4", "A"): "data",
    ("ebufn_4", "TE_B"): "enable",
    ("ebufn_4", "Z"): "three-state output",
}


class ClassesError(SalixError):
    pass


@dataclass(frozen=True)
class PinRatios:
    short: str
    pin: str
    kind: str
    measured_f: dict
    shipped_f: dict

    def ratio(self, attribute):
        return self.measured_f[attribute] / self.shipped_f[attribute]


@dataclass(frozen=True)
class Summary:
    count: int
    median: float
    least: float
    greatest: float


def summary(ratios):
    if not ratios:
        raise ClassesError("no ratios to summarise")
    return Summary(len(ratios), statistics.median(ratios), min(ratios), max(ratios))


def compared(pin, cell_name, source):
    direction = pin.get("direction")
    if direction is None:
        raise ClassesError(f"{source}: {cell_name} pin {pin.name} has no direction")
    return direction == "input" or (direction in ("output", "inout") and pin.attribute("three_state") is not None)


def capacitances(pin, cell_name, header, source, edges_from_capacitance=False):
    """A pin's three capacitances in farads, with their entries.

    With edges_from_capacitance, a pin that gives capacitance alone takes it for both edges, as Liberty reads
    such a pin (the kit's three-state outputs are written so)."""
    found = {}
    alone = pin.attribute("rise_capacitance") is None and pin.attribute("fall_capacitance") is None
    for attribute in ATTRIBUTES:
        entry = pin.attribute(attribute)
        if entry is None and edges_from_capacitance and alone:
            entry = pin.attribute("capacitance")
        if entry is None:
            raise ClassesError(f"{source}: {cell_name} pin {pin.name} has no {attribute}")
        what = f"{cell_name} pin {pin.name} {attribute}"
        found[attribute] = (entry.value.number(what, source, ClassesError) * header.capacitance_unit_f, entry)
    return found


def compare(measured_path, kit_path, kit):
    """Measured over shipped capacitance of every input and three-state output pin of the measured library."""
    measured_path, kit_path = str(measured_path), str(kit_path)
    measured = parse_file(measured_path)
    measured_header = read_header(measured, measured_path)
    shipped = parse_file(kit_path)
    shipped_header = read_header(shipped, kit_path)
    if measured_header.corner != shipped_header.corner:
        raise ClassesError(f"{measured_path} describes {measured_header.corner}, "
                           f"but {kit_path} describes {shipped_header.corner}")

    found = []
    for cell in measured.groups("cell"):
        short = kit.short(cell.name)
        pins = [pin for pin in cell.groups("pin") if compared(pin, cell.name, measured_path)]
        listed = [pin for (cell_short, pin) in PIN_KINDS if cell_short == short]
        for name in listed:
            if cell.group("pin", name) is None:
                raise ClassesError(f"{measured_path}: {cell.name} has no pin {name}, which the class table lists")

        kit_cell = shipped.group("cell", cell.name)
        for pin in pins:
            kind = PIN_KINDS.get((short, pin.name))
            if kind is None:
                raise ClassesError(f"{measured_path}: {cell.name} pin {pin.name} has no class")
            if kit_cell is None:
                raise ClassesError(f"{kit_path}: no cell {cell.name}, needed for pin {pin.name}")
            kit_pin = kit_cell.group("pin", pin.name)
            if kit_pin is None:
                raise ClassesError(f"{kit_path}: {cell.name} has no pin {pin.name}")

            measured_f = capacitances(pin, cell.name, measured_header, measured_path)
            shipped_f = capacitances(kit_pin, cell.name, shipped_header, kit_path, edges_from_capacitance=True)
            for attribute, (value, entry) in shipped_f.items():
                if value <= 0:
                    raise ClassesError(f"{entry.value.place(kit_path)}: {cell.name} pin {pin.name} {attribute} is "
                                       f"{entry.value.text} in the kit file, so it gives no ratio")
            found.append(PinRatios(short, pin.name, kind,
                                   {attribute: value for attribute, (value, _) in measured_f.items()},
                                   {attribute: value for attribute, (value, _) in shipped_f.items()}))

    if not found:
        raise ClassesError(f"{measured_path} has no input or three-state output pin to compare")
    return measured_header.corner, found


def by_kind(pins):
    return {kind: [pin for pin in pins if pin.kind == kind] for kind in KINDS}


def report_text(corner, pins, command, library, kit_file, version):
    lines = [
        f"# Measured and shipped pin capacitance by pin class, {corner}",
        "",
        f"Made by `{command}` with {version}, comparing {library} with the kit file {kit_file}. "
        f"Each ratio is the measured value over the shipped value of the same pin, each converted through the "
        f"capacitive_load_unit of its own file. A kit pin that gives capacitance alone (the three-state output) "
        f"is compared on that value for both edges, as Liberty reads it.",
        "",
        "| class | attribute | pins | median | least | greatest |",
        "|---|---|---|---|---|---|",
    ]
    for kind, members in by_kind(pins).items():
        for attribute in ATTRIBUTES:
            if not members:
                lines.append(f"| {kind} | {attribute} | 0 | - | - | - |")
                continue
            found = summary([pin.ratio(attribute) for pin in members])
            lines.append(f"| {kind} | {attribute} | {found.count} | {found.median:.3f} | {found.least:.3f} | "
                         f"{found.greatest:.3f} |")

    lines += [
        "",
        "| cell | pin | class | rise_capacitance | fall_capacitance | capacitance |",
        "|---|---|---|---|---|---|",
    ]
    for pin in pins:
        ratios = " | ".join(f"{pin.ratio(attribute):.3f}" for attribute in ATTRIBUTES)
        lines.append(f"| {pin.short} | {pin.pin} | {pin.kind} | {ratios} |")
    return "\n".join(lines) + "\n"


def bin_edges(values):
    # a ratio just below a multiple of the width can divide to that multiple, so step out until every value is inside
    first = math.floor(min(values) / BIN_WIDTH)
    while first * BIN_WIDTH > min(values):
        first -= 1
    last = math.floor(max(values) / BIN_WIDTH) + 1
    while last * BIN_WIDTH < max(values):
        last += 1
    return [step * BIN_WIDTH for step in range(first, last + 1)]


def histogram(kind, members, corner, caption):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    figure = Figure(figsize=(6.4, 4.4))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    if members:
        series = [[pin.ratio(attribute) for pin in members] for attribute in ATTRIBUTES]
        axes.hist(series, bins=bin_edges([value for ratios in series for value in ratios]), label=list(ATTRIBUTES))
        axes.axvline(1.0, color="grey", linestyle="--", linewidth=1)
        axes.legend()
    else:
        axes.text(0.5, 0.5, "no pin of this class in the library", ha="center", va="center",
                  transform=axes.transAxes)
    axes.set_xlabel("measured / shipped")
    axes.set_ylabel("pins")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"{kind} pins, {corner}")
    figure.text(0.01, 0.01, caption, fontsize=6, wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))

    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=100)
    return stream.getvalue()


def image_path(folder, corner, kind):
    return Path(folder) / "reports" / f"capacitance_classes_{corner}_{kind.replace(' ', '_').replace('-', '_')}.png"


def write_histograms(pins, corner, folder, caption):
    drawn = {image_path(folder, corner, kind): histogram(kind, members, corner, caption)
             for kind, members in by_kind(pins).items()}
    for path, data in drawn.items():
        atomic_write(path, data)
    return list(drawn)


def shown(path):
    path = Path(path)
    if path.is_absolute():
        try:
            return str(path.relative_to(Path.cwd()))
        except ValueError:
            return str(path)
    return str(path)


def default_library(corner, folder="build"):
    return Path(folder) / "lib" / f"salix_pincap_lib_{corner}.lib"


def default_report(corner):
    return Path("reports") / f"capacitance_classes_{corner}.md"


def command_line(corner, library, report, folder):
    words = ["salix", "classes", "--corner", corner, "--library", shown(library)]
    if Path(report) != default_report(corner):
        words += ["--report", shown(report)]
    if Path(folder) != Path("build"):
        words += ["--build", shown(folder)]
    return shlex.join(words)


def run(corner, library=None, report=None, folder="build", kit_name="sky130_fd_sc_hd"):
    library = Path(library or default_library(corner, folder))
    report = Path(report or default_report(corner))
    kit = find_kit(kit_name)
    kit_path = kit.liberty(corner)
    found_corner, pins = compare(library, kit_path, kit)
    if found_corner != corner:
        raise ClassesError(f"{library} describes {found_corner}, not {corner}")

    # every figure and the text are made before the first file is replaced, so a failure writes nothing
    command = command_line(corner, library, report, folder)
    version = ngspice_version()
    kit_file = f"$PDK_ROOT/{kit_path.relative_to(kit.pdk_root).as_posix()}"
    text = report_text(corner, pins, command, shown(library), kit_file, version)
    images = write_histograms(pins, corner, folder, f"{command} ({version})")
    atomic_write(report, text)
    return report, images, pins
