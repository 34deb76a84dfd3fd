import io
import itertools
import json
import math
import re
import shlex
import statistics
import time
from dataclasses import dataclass, fields
from pathlib import Path

import numpy

from ..errors import SalixError
from ..liberty.header import read_header
from ..spice.runner import atomic_write, ngspice_version
from .build import DEFAULT_CELLS, Build, extracted_path
from .capacitance import EDGES, Point
from .library import LibraryError, pin_capacitances

BIN_WIDTH = 0.02

# a median ratio this close to 1 agrees with the kit, as the extracted library's kit median is held to 10%
AGREEMENT = 0.10

ATTRIBUTES = ("rise_capacitance", "fall_capacitance", "capacitance")

NETLISTS = ("plain", "extracted")

CLASSES = ("data", "select", "enable", "carry", "three-state output")

PIN_CLASSES = {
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

POINT_KINDS = ("switching", "clamped", "held", "disabled")
MAGIC_VERSION = re.compile(r"^\*.*?\b(Magic \S+ revision [^,\s]+)", re.M)


class ClassesError(SalixError):
    pass


@dataclass(frozen=True)
class PinValues:
    short: str
    pin: str
    pin_class: str
    measured_f: dict
    shipped_f: dict

    def ratio(self, netlist, attribute):
        return self.measured_f[netlist][attribute] / self.shipped_f[attribute]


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


# measured side

def read_points(path):
    """The capacitance points of one cell's capacitance.json, by pin."""
    path = Path(path)
    if not path.is_file():
        raise ClassesError(f"{path} is missing; measure the capacitance of this cell first")
    names = {field.name for field in fields(Point)}
    try:
        entries = json.loads(path.read_text())
        if not isinstance(entries, list) or not all(isinstance(entry, dict) and entry.keys() <= names
                                                    for entry in entries):
            raise ValueError("not a list of capacitance points")
        points = [Point(**entry) for entry in entries]
    except (ValueError, TypeError) as error:
        raise ClassesError(f"{path}: {error}") from None

    grouped = {}
    for point in points:
        value = point.value_f
        if (not isinstance(point.pin, str) or point.edge not in EDGES or point.kind not in POINT_KINDS
                or not isinstance(point.state, dict) or not isinstance(point.floating, dict)):
            raise ClassesError(f"{path}: point {point.pin} {point.edge} {point.kind} is not a capacitance point")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ClassesError(f"{path}: pin {point.pin} {point.edge} {point.kind} has the value {value!r}")
        grouped.setdefault(point.pin, []).append(point)
    if not grouped:
        raise ClassesError(f"{path} holds no capacitance point")
    return grouped


def read_values(path):
    """Each pin's rise_capacitance, fall_capacitance and capacitance in farads, as the library writer takes them."""
    found = {}
    for pin, points in read_points(path).items():
        try:
            values = pin_capacitances(points)
        except LibraryError as error:
            raise ClassesError(f"{path}: {error}") from None
        found[pin] = {attribute: values[attribute] for attribute in ATTRIBUTES}
    return found


# shipped side

def compared(pin, cell_name, source):
    direction = pin.get("direction")
    if direction is None:
        raise ClassesError(f"{source}: {cell_name} pin {pin.name} has no direction")
    return direction == "input" or (direction in ("output", "inout") and pin.attribute("three_state") is not None)


def capacitances(pin, cell_name, header, source):
    """A kit pin's three capacitances in farads, with their entries.

    A pin that gives capacitance alone takes it for both edges, as Liberty reads such a pin (the kit's three-state
    outputs are written so)."""
    found = {}
    alone = pin.attribute("rise_capacitance") is None and pin.attribute("fall_capacitance") is None
    for attribute in ATTRIBUTES:
        entry = pin.attribute(attribute)
        if entry is None and alone:
            entry = pin.attribute("capacitance")
        if entry is None:
            raise ClassesError(f"{source}: {cell_name} pin {pin.name} has no {attribute}")
        what = f"{cell_name} pin {pin.name} {attribute}"
        found[attribute] = (entry.value.number(what, source, ClassesError) * header.capacitance_unit_f, entry)
    return found


def compare(corner, cells, measured, shipped, shipped_path, kit):
    """Every input and three-state output pin of the cells, measured on each netlist kind and shipped.

    measured maps netlist kind, then short cell name, then pin, to the pin's three capacitances in farads."""
    shipped_path = str(shipped_path)
    header = read_header(shipped, shipped_path)
    if header.corner != corner:
        raise ClassesError(f"{shipped_path} describes {header.corner}, not {corner}")
    for netlist in NETLISTS:
        if netlist not in measured:
            raise ClassesError(f"no {netlist} results to compare")

    found = []
    for short in cells:
        name = kit.cell(short)
        kit_cell = shipped.group("cell", name)
        if kit_cell is None:
            raise ClassesError(f"{shipped_path}: no cell {name}")
        pins = [pin for pin in kit_cell.groups("pin") if compared(pin, name, shipped_path)]
        names = [pin.name for pin in pins]
        for cell_short, listed in PIN_CLASSES:
            if cell_short == short and listed not in names:
                raise ClassesError(f"{shipped_path}: {name} has no input or three-state output pin {listed}, "
                                   f"which the class table lists")
        for pin in names:
            if (short, pin) not in PIN_CLASSES:
                raise ClassesError(f"{name} pin {pin} has no class")

        for netlist in NETLISTS:
            held = measured[netlist].get(short)
            if held is None:
                raise ClassesError(f"no {netlist} results for {short}")
            extra = [pin for pin in held if pin not in names]
            if extra:
                raise ClassesError(f"{shipped_path}: {name} has no input or three-state output pin {extra[0]}, "
                                   f"which the {netlist} results hold")
            lacking = [pin for pin in names if pin not in held]
            if lacking:
                raise ClassesError(f"the {netlist} results of {short} have no pin {lacking[0]}")

        for pin in pins:
            shipped_f = capacitances(pin, name, header, shipped_path)
            for attribute, (value, entry) in shipped_f.items():
                if value <= 0:
                    raise ClassesError(f"{entry.value.place(shipped_path)}: {name} pin {pin.name} {attribute} is "
                                       f"{entry.value.text} in the kit file, so it gives no ratio")
            found.append(PinValues(
                short, pin.name, PIN_CLASSES[(short, pin.name)],
                {netlist: {attribute: measured[netlist][short][pin.name][attribute] for attribute in ATTRIBUTES}
                 for netlist in NETLISTS},
                {attribute: value for attribute, (value, _) in shipped_f.items()}))

    if not found:
        raise ClassesError(f"no input or three-state output pin to compare in {', '.join(cells)}")
    return found


def by_class(pins):
    return {pin_class: [pin for pin in pins if pin.pin_class == pin_class] for pin_class in CLASSES}


# report

def verdict(pins):
    """One sentence on what the medians of capacitance over all pins say about the shipped values."""
    plain = statistics.median(pin.ratio("plain", "capacitance") for pin in pins)
    extracted = statistics.median(pin.ratio("extracted", "capacitance") for pin in pins)
    medians = (f"Over the {len(pins)} pins the median capacitance is {plain:.3f} of the shipped value on the plain "
               f"netlists and {extracted:.3f} on the extracted ones")
    if extracted < 1 - AGREEMENT:
        return (f"{medians}, so the shipped values lie more than {AGREEMENT:.0%} above even a C-only extraction of "
                f"the kit layouts, which adds the wiring capacitance that the kit's SPICE leaves out.")
    if extracted > 1 + AGREEMENT:
        return (f"{medians}, so a C-only extraction of the kit layouts lies more than {AGREEMENT:.0%} above the "
                f"shipped values, which hold less wiring capacitance than the extraction finds.")
    if plain < 1 - AGREEMENT:
        return (f"{medians}, so the shipped values hold the wiring capacitance that the kit's SPICE leaves out, "
                f"and agree with a C-only extraction of the kit layouts within {AGREEMENT:.0%}.")
    return (f"{medians}, so the shipped values agree within {AGREEMENT:.0%} with both netlists, and the wiring "
            f"capacitance that the extraction adds is small beside them.")


def far_classes(pins):
    """One sentence naming each class whose extracted capacitance median lies outside the agreement."""
    far = []
    for pin_class, members in by_class(pins).items():
        if members:
            median = summary([pin.ratio("extracted", "capacitance") for pin in members]).median
            if abs(median - 1) > AGREEMENT:
                far.append(f"{pin_class} ({median:.3f})")
    if not far:
        return f"The extracted capacitance median of every class lies within {AGREEMENT:.0%} of the shipped values."
    return (f"The extracted capacitance median lies more than {AGREEMENT:.0%} from the shipped values for "
            f"{', '.join(far)}.")


def femtofarads(value):
    return f"{value / 1e-15:.3f}"


def report_text(corner, pins, facts):
    """facts: command, date, ngspice and magic versions, results, extractions and kit_file as shown, and the runner's
    counts with the seconds of each netlist kind."""
    counts = [f"{counts['transients']:,} transients in {counts['processes']} ngspice processes on the {netlist} "
              f"netlists in {counts['seconds']:.0f} s ({counts['cached_runs']:,} runs from the cache)"
              for netlist, counts in facts["counts"].items()]
    lines = [
        f"# Plain, extracted and shipped pin capacitance by pin class, {corner}",
        "",
        f"Made on {facts['date']} by `{facts['command']}` with {facts['ngspice']}, from the capacitance runs under "
        f"{facts['results']['plain']}/ (the kit's SPICE) and {facts['results']['extracted']}/ (the C-only extraction "
        f"of {facts['magic']} in {facts['extractions']}/), against the kit file {facts['kit_file']}. The measurement ran "
        f"{' and '.join(counts)}.",
        "",
        f"{verdict(pins)} {far_classes(pins)}",
        "",
        "Each measured value is taken from the pin's runs as the library writer takes it (rise and fall the greatest "
        "switching value over the sensitising states, capacitance their mean). Each ratio is the measured value "
        "over the shipped value of the same pin, converted through the capacitive_load_unit of the kit file. A kit "
        "pin that gives capacitance alone (the three-state output) is compared on that value for both edges, as "
        "Liberty reads it.",
        "",
        "## Ratios by class",
        "",
        "| class | attribute | netlist | pins | median | least | greatest |",
        "|---|---|---|---|---|---|---|",
    ]
    for pin_class, members in by_class(pins).items():
        for attribute in ATTRIBUTES:
            for netlist in NETLISTS:
                if not members:
                    lines.append(f"| {pin_class} | {attribute} | {netlist} | 0 | - | - | - |")
                    continue
                found = summary([pin.ratio(netlist, attribute) for pin in members])
                lines.append(f"| {pin_class} | {attribute} | {netlist} | {found.count} | {found.median:.3f} | "
                             f"{found.least:.3f} | {found.greatest:.3f} |")

    for attribute in ATTRIBUTES:
        lines += [
            "",
            f"## {attribute}",
            "",
            "| cell | pin | class | plain (fF) | extracted (fF) | shipped (fF) | plain / shipped | extracted / shipped |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for pin in pins:
            values = [femtofarads(pin.measured_f[netlist][attribute]) for netlist in NETLISTS]
            values.append(femtofarads(pin.shipped_f[attribute]))
            values += [f"{pin.ratio(netlist, attribute):.3f}" for netlist in NETLISTS]
            lines.append(f"| {pin.short} | {pin.pin} | {pin.pin_class} | {' | '.join(values)} |")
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


def filled_bins(values, edges):
    """(lower edge, count) of every bin that holds a value, the last bin closed on both sides."""
    counts, _ = numpy.histogram(values, bins=edges)
    if counts.sum() != len(values):
        raise ClassesError(f"{len(values) - counts.sum()} of {len(values)} ratios fall outside the bins")
    return [(edges[index], int(counts[index])) for index in counts.nonzero()[0]]


def histogram(pin_class, netlist, members, corner, caption):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    figure = Figure(figsize=(6.4, 4.4))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    if members:
        # both netlist kinds of a class share their bins, so that their figures can be laid side by side
        shared = [pin.ratio(kind, attribute) for pin in members for kind in NETLISTS for attribute in ATTRIBUTES]
        edges = bin_edges(shared + [1.0])

        # only filled bins get a bar, because matplotlib takes milliseconds per bar and a wide range has hundreds
        width = BIN_WIDTH / len(ATTRIBUTES)
        for offset, attribute in enumerate(ATTRIBUTES):
            filled = filled_bins([pin.ratio(netlist, attribute) for pin in members], edges)
            axes.bar([low + offset * width for low, _ in filled], [count for _, count in filled], width=width,
                     align="edge", label=attribute)
        axes.set_xlim(edges[0], edges[-1])
        axes.axvline(1.0, color="grey", linestyle="--", linewidth=1)
        axes.legend()
    else:
        axes.text(0.5, 0.5, "no pin of this class among the cells", ha="center", va="center",
                  transform=axes.transAxes)
    axes.set_xlabel("measured / shipped")
    axes.set_ylabel("pins")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"{pin_class} pins, {netlist} netlists, {corner}")
    figure.text(0.01, 0.01, caption, fontsize=6, wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))

    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=100)
    return stream.getvalue()


def image_path(folder, corner, netlist, pin_class):
    name = pin_class.replace(" ", "_").replace("-", "_")
    return Path(folder) / "reports" / f"capacitance_classes_{corner}_{netlist}_{name}.png"


def draw_histograms(pins, corner, folder, caption):
    return {image_path(folder, corner, netlist, pin_class): histogram(pin_class, netlist, members, corner, caption)
            for pin_class, members in by_class(pins).items() for netlist in NETLISTS}


def write_histograms(pins, corner, folder, caption):
    drawn = draw_histograms(pins, corner, folder, caption)
    for path, data in drawn.items():
        atomic_write(path, data)
    return list(drawn)


# command

def shown(path):
    path = Path(path)
    if path.is_absolute():
        try:
            return str(path.relative_to(Path.cwd()))
        except ValueError:
            return str(path)
    return str(path)


def default_report(corner):
    return Path("reports") / f"capacitance_classes_{corner}.md"


def command_line(corner, cells, report, folder, workers):
    words = ["salix", "classes", "--corner", corner]
    if list(cells) != list(DEFAULT_CELLS):
        words += ["--cells", ",".join(cells)]
    if Path(folder) != Path("build"):
        words += ["--build", shown(folder)]
    if workers is not None:
        words += ["--jobs", str(workers)]
    if Path(report) != default_report(corner):
        words += ["--report", shown(report)]
    return shlex.join(words)


def magic_version(folder, kit, cells):
    """The Magic version that each extraction records, joined where they differ."""
    found = []
    for short in cells:
        path = extracted_path(folder, kit.cell(short))
        with open(path) as stream:
            head = "".join(itertools.takewhile(lambda line: line.startswith("*"), stream))
        match = MAGIC_VERSION.search(head)
        if not match:
            raise ClassesError(f"{path} records no Magic version; extract {short} again with salix extract")
        if match[1] not in found:
            found.append(match[1])
    return " and ".join(found)


def run(corner, cells=DEFAULT_CELLS, folder="build", workers=None, report=None, kit_name="sky130_fd_sc_hd"):
    cells = list(cells)
    report = Path(report or default_report(corner))

    # the extracted build first, because it refuses a missing extraction before the kit Liberty is parsed
    builds = {netlist: Build(corner, cells, folder, workers, kit_name, netlist=netlist)
              for netlist in ("extracted", "plain")}
    plain = builds["plain"]
    magic = magic_version(folder, plain.kit, cells)
    version = ngspice_version()

    seconds = {}
    for netlist in NETLISTS:
        started = time.time()
        builds[netlist].measure(("capacitance",))
        seconds[netlist] = time.time() - started
    measured = {netlist: {short: read_values(builds[netlist].results(short) / "capacitance.json") for short in cells}
                for netlist in NETLISTS}
    pins = compare(corner, cells, measured, plain.kit_library, plain.kit_path, plain.kit)

    # every figure and the text are made before the first file is replaced, so a failure writes nothing
    command = command_line(corner, cells, report, folder, workers)
    facts = {
        "command": command,
        "date": time.strftime("%Y-%m-%d", time.gmtime()),
        "ngspice": version,
        "magic": magic,
        "results": {netlist: shown(builds[netlist].results(cells[0]).parent) for netlist in NETLISTS},
        "extractions": shown(extracted_path(folder, plain.kit.cell(cells[0])).parent),
        "kit_file": f"$PDK_ROOT/{plain.kit_path.relative_to(plain.kit.pdk_root).as_posix()}",
        "counts": {netlist: {**builds[netlist].runner.stats, "seconds": seconds[netlist]} for netlist in NETLISTS},
    }
    text = report_text(corner, pins, facts)
    drawn = draw_histograms(pins, corner, folder, f"{command} ({version}, {magic})")
    for path, data in drawn.items():
        atomic_write(path, data)
    atomic_write(report, text)
    return report, list(drawn), pins
