import json
import shlex
import statistics
import time
from dataclasses import dataclass
from pathlib import Path

from ..errors import SalixError
from ..liberty.errors import LibertyError
from ..liberty.header import unit_scale
from ..liberty.parser import parse_file
from ..liberty.tree import Complex
from ..spice.runner import atomic_write, ngspice_version
from .build import DEFAULT_CELLS, Build
from .classes import ATTRIBUTES, ClassesError, capacitances, compared, read_values, shown

NOT_INPUT = "not measured, because CharLib measures input pins only"
# the report describes the capacitance method of this release
CHARLIB_VERSION = "1.0.0"


class CharlibError(SalixError):
    pass


@dataclass(frozen=True)
class Row:
    short: str
    pin: str
    charlib_f: float | None
    note: str | None
    salix_f: dict
    kit_f: dict

    def ratio(self, other):
        """CharLib's capacitance over Salix's or the kit's, or None where CharLib gave no value."""
        if self.charlib_f is None:
            return None
        return self.charlib_f / (self.salix_f if other == "salix" else self.kit_f)["capacitance"]


# CharLib side

def one_line(error):
    return " ".join(str(error).split())


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise CharlibError(f"{path} is missing; run make charlib first")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise CharlibError(f"{path}: not a CharLib {what}: {one_line(error)}") from None
    if not isinstance(data, dict):
        raise CharlibError(f"{path}: not a CharLib {what}")
    return data


def read_run(path):
    facts = read_json(path, "run record")
    for key in ("date", "command", "charlib", "c4m-pyspice", "ngspice", "models", "section", "netlist"):
        if not isinstance(facts.get(key), str):
            raise CharlibError(f"{path}: the run record has no {key}")
    if facts["charlib"] != CHARLIB_VERSION:
        raise CharlibError(f"{path}: the run was made with CharLib {facts['charlib']}, and the report describes the "
                           f"method of CharLib {CHARLIB_VERSION}")
    return facts


def read_outcome(path, short):
    outcome = read_json(path, "outcome")
    if outcome.get("cell") != short:
        raise CharlibError(f"{path}: the outcome is of {outcome.get('cell')!r}, not {short}")
    error, liberty = outcome.get("error"), outcome.get("liberty")
    analyses, seconds = outcome.get("analyses"), outcome.get("seconds")
    if not isinstance(analyses, list) or isinstance(seconds, bool) or not isinstance(seconds, (int, float)):
        raise CharlibError(f"{path}: the outcome has no list of analyses or no seconds")
    if error is None:
        if not isinstance(liberty, str):
            raise CharlibError(f"{path}: the outcome has neither an error nor a Liberty file")
    elif not isinstance(error, str) or not error.strip() or liberty is not None:
        raise CharlibError(f"{path}: the outcome's error is not one line of text without a Liberty file")
    return outcome


def capacitance_unit(library, path):
    # CharLib writes the unit as a quoted simple attribute ("1pF"), not as Liberty's (1,pf)
    entry = library.attribute("capacitive_load_unit")
    if entry is not None:
        text, place = entry.value.text, entry.value.place(str(path))
    else:
        entry = library.complex("capacitive_load_unit")
        if entry is None or len(entry.values) != 2:
            raise CharlibError(f"{path}: no capacitive_load_unit")
        text, place = "".join(value.text for value in entry.values), entry.values[0].place(str(path))
    try:
        return unit_scale(text, "f", place, "capacitive_load_unit")
    except LibertyError as error:
        raise CharlibError(one_line(error)) from None


def read_library(path, cell_name):
    """Each input pin's capacitance, rise_capacitance and fall_capacitance in farads (None where not written)."""
    path = Path(path)
    if not path.is_file():
        raise CharlibError(f"{path} is missing; run make charlib first")
    try:
        library = parse_file(path)
    except LibertyError as error:
        raise CharlibError(f"not a CharLib library: {one_line(error)}") from None
    if library.kind != "library":
        raise CharlibError(f"{path}: the top group is {library.kind}, not library")
    scale = capacitance_unit(library, path)

    # CharLib upper-cases the cell name, because it matches it against the upper-cased .subckt line
    cells = library.groups("cell")
    if [cell.name.upper() for cell in cells] != [cell_name.upper()]:
        held = ", ".join(cell.name for cell in cells) or "no cell"
        raise CharlibError(f"{path} holds {held}, not {cell_name} alone")

    found = {}
    for pin in cells[0].groups("pin"):
        if pin.get("direction") != "input":
            continue
        values = {}
        for attribute in ATTRIBUTES:
            entry = pin.attribute(attribute)
            if entry is None and attribute != "capacitance":
                values[attribute] = None
                continue
            if entry is None or isinstance(entry, Complex):
                raise CharlibError(f"{path}: {cell_name} pin {pin.name} has no {attribute}")
            try:
                values[attribute] = entry.value.number(f"{cell_name} pin {pin.name} {attribute}", str(path)) * scale
            except LibertyError as error:
                raise CharlibError(one_line(error)) from None
        found[pin.name] = values
    if not found:
        raise CharlibError(f"{path}: {cell_name} has no input pin")
    return found


def charlib_folder(folder, corner, short=None):
    path = Path(folder) / corner
    return path if short is None else path / short


def read_charlib(folder, corner, cells, kit):
    """The run record, and per cell its outcome and, where CharLib ran, its pins."""
    facts = read_run(charlib_folder(folder, corner) / "run.json")
    outcomes, pins = {}, {}
    for short in cells:
        cell_folder = charlib_folder(folder, corner, short)
        outcome = read_outcome(cell_folder / "outcome.json", short)
        outcomes[short] = outcome
        if outcome["error"] is None:
            pins[short] = read_library(cell_folder / outcome["liberty"], kit.cell(short))
    return facts, outcomes, pins


# comparison

def compare(cells, outcomes, charlib, salix, kit_library, kit_path, header, kit):
    """One row per input and three-state output pin of the kit cell.

    charlib maps each cell that CharLib ran to its pins' values, salix maps each cell to its pins' three Salix
    capacitances, both in farads."""
    rows = []
    for short in cells:
        name = kit.cell(short)
        kit_cell = kit_library.group("cell", name)
        if kit_cell is None:
            raise CharlibError(f"{kit_path}: no cell {name}")
        try:
            pins = [pin for pin in kit_cell.groups("pin") if compared(pin, name, str(kit_path))]
        except ClassesError as error:
            raise CharlibError(str(error)) from None
        names = [pin.name for pin in pins]

        measured = charlib.get(short)
        if outcomes[short]["error"] is None and measured is None:
            raise CharlibError(f"no CharLib values for {short}, whose run recorded no error")
        if measured is not None:
            extra = [pin for pin in measured if pin not in names]
            if extra:
                raise CharlibError(f"CharLib's library of {short} has a pin {extra[0]}, which the kit cell lacks")
        lacking = [pin for pin in names if pin not in salix.get(short, {})]
        if lacking:
            raise CharlibError(f"Salix's results of {short} have no pin {lacking[0]}")

        for pin in pins:
            try:
                shipped = {attribute: value for attribute, (value, _) in
                           capacitances(pin, name, header, str(kit_path)).items()}
            except ClassesError as error:
                raise CharlibError(str(error)) from None
            if shipped["capacitance"] <= 0 or salix[short][pin.name]["capacitance"] <= 0:
                raise CharlibError(f"{short} pin {pin.name} has no positive Salix or kit capacitance to divide by")
            value, note = None, None
            if outcomes[short]["error"] is not None:
                note = f"CharLib failed: {outcomes[short]['error']}"
            elif pin.name not in measured:
                if pin.get("direction") == "input":
                    raise CharlibError(f"CharLib's library of {short} has no input pin {pin.name}")
                note = NOT_INPUT
            elif measured[pin.name]["capacitance"] <= 0:
                note = f"CharLib wrote capacitance {measured[pin.name]['capacitance']:g} F, which is no measurement"
            else:
                value = measured[pin.name]["capacitance"]
            rows.append(Row(short, pin.name, value, note, dict(salix[short][pin.name]), shipped))
    return rows


def extremes(rows, other):
    """The median, and the rows of the least and the greatest ratio of CharLib's capacitance to other's."""
    valued = [row for row in rows if row.charlib_f is not None]
    if not valued:
        return None
    ratios = [row.ratio(other) for row in valued]
    return statistics.median(ratios), min(valued, key=lambda row: row.ratio(other)), \
        max(valued, key=lambda row: row.ratio(other))


def comparison_sentence(rows):
    found = {other: extremes(rows, other) for other in ("salix", "kit")}
    if found["salix"] is None:
        return "CharLib gave no capacitance to set beside Salix's or the kit's."
    parts = []
    for other, label in (("salix", "Salix's"), ("kit", "the kit's")):
        median, least, greatest = found[other]
        parts.append(f"{median:.3f} of {label} (median), from {least.ratio(other):.3f} ({least.short} {least.pin}) "
                     f"to {greatest.ratio(other):.3f} ({greatest.short} {greatest.pin})")
    count = sum(1 for row in rows if row.charlib_f is not None)
    return f"Over the {count} pins that CharLib measured, its capacitance is {parts[0]}, and {parts[1]}."


def edges_sentence(charlib):
    written = [values for pins in charlib.values() for values in pins.values()]
    zero = [values for values in written if values["rise_capacitance"] == 0 and values["fall_capacitance"] == 0]
    if written and len(zero) == len(written):
        return ("CharLib writes rise_capacitance and fall_capacitance as 0 on every pin, so only capacitance is "
                "compared.")
    return (f"CharLib writes rise_capacitance and fall_capacitance as 0 on {len(zero)} of {len(written)} pins, and "
            f"only capacitance is compared.")


# report

def femtofarads(value):
    return "-" if value is None else f"{value / 1e-15:.3f}"


def ratio_text(value):
    return "-" if value is None else f"{value:.3f}"


def report_text(corner, rows, outcomes, charlib, facts):
    """facts: charlib_run (the run record), command, date, ngspice, results, kit_file and the runner's counts."""
    run = facts["charlib_run"]
    counts = facts["counts"]
    ran = [short for short, outcome in outcomes.items() if outcome["error"] is None]
    lines = [
        f"# CharLib and Salix input capacitance, {corner}",
        "",
        f"CharLib {run['charlib']} with c4m-pyspice {run['c4m-pyspice']} and {run['ngspice']} was run on "
        f"{run['date']} by `{run['command']}`, one process per cell, on the kit's SPICE netlists "
        f"({run['netlist']}) with the model library {run['models']}, section {run['section']}. Salix's values were "
        f"measured on the same netlists by `{facts['command']}` on {facts['date']} with {facts['ngspice']}, from the "
        f"capacitance runs under {facts['results']}/ ({counts['transients']:,} transients in {counts['processes']} "
        f"ngspice processes, {counts['cached_runs']:,} runs from the cache). The kit's values are those of "
        f"{facts['kit_file']}.",
        "",
        "CharLib's capacitance is the slope of the pin's admittance in a small-signal AC sweep from 10 Hz to 10 GHz "
        "at one bias point, with the pin driven by a current source and every other port except VPWR and VGND "
        "(the other inputs, the outputs and the well pins VPB and VNB) tied to ground through 1 pF and 10 GOhm, "
        "so that every input sits at 0 V. It therefore leaves out the other states of the side inputs, the "
        "difference between rising and falling edges, and the Miller charge of an output that switches, all of "
        "which Salix's transient measurement takes in. " + edges_sentence(charlib) + " CharLib writes the value "
        "in pF with six decimals, so its resolution is 0.001 fF.",
        "",
        comparison_sentence(rows),
        "",
        "Salix's rise and fall values are the greatest switching value over the sensitising states, and its "
        "capacitance is their mean, as the library writer takes them. Each ratio divides CharLib's capacitance by "
        "the capacitance of Salix or of the kit. A kit pin that gives capacitance alone (the three-state output) "
        "takes that value for both edges.",
        "",
        "## CharLib runs",
        "",
        "| cell | inputs | AC analyses | seconds | outcome |",
        "|---|---|---|---|---|",
    ]
    for short, outcome in outcomes.items():
        result = "Liberty written" if outcome["error"] is None else f"failed: `{outcome['error']}`"
        lines.append(f"| {short} | {', '.join(outcome['inputs'])} | {len(outcome['analyses'])} | "
                     f"{outcome['seconds']:.0f} | {result} |")
    lines += [
        "",
        f"CharLib ran on {len(ran)} of {len(outcomes)} cells.",
        "",
        "## Pin capacitance (fF)",
        "",
        "| cell | pin | CharLib | Salix rise | Salix fall | Salix | kit rise | kit fall | kit | CharLib / Salix "
        "| CharLib / kit |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    notes = []
    for row in rows:
        charlib_text = femtofarads(row.charlib_f)
        if row.note is not None:
            if row.note not in notes:
                notes.append(row.note)
            charlib_text = f"no value ({notes.index(row.note) + 1})"
        values = [charlib_text]
        values += [femtofarads(row.salix_f[attribute]) for attribute in ATTRIBUTES]
        values += [femtofarads(row.kit_f[attribute]) for attribute in ATTRIBUTES]
        values += [ratio_text(row.ratio("salix")), ratio_text(row.ratio("kit"))]
        lines.append(f"| {row.short} | {row.pin} | {' | '.join(values)} |")
    for number, note in enumerate(notes, 1):
        lines += ["", f"({number}) {note}" + ("" if note.endswith(".") else ".")]
    return "\n".join(lines) + "\n"


# command

def default_report(corner):
    return Path("reports") / f"charlib_{corner}.md"


def command_line(corner, cells, report, folder, charlib, workers):
    words = ["salix", "charlib", "--corner", corner]
    if list(cells) != list(DEFAULT_CELLS):
        words += ["--cells", ",".join(cells)]
    if Path(folder) != Path("build"):
        words += ["--build", shown(folder)]
    if Path(charlib) != Path(folder) / "charlib":
        words += ["--charlib", shown(charlib)]
    if workers is not None:
        words += ["--jobs", str(workers)]
    if Path(report) != default_report(corner):
        words += ["--report", shown(report)]
    return shlex.join(words)


def run(corner, cells=DEFAULT_CELLS, folder="build", workers=None, report=None, charlib=None,
        kit_name="sky130_fd_sc_hd"):
    cells = list(cells)
    report = Path(report or default_report(corner))
    charlib = Path(charlib or Path(folder) / "charlib")

    # CharLib's run is read and checked before any ngspice run
    build = Build(corner, cells, folder, workers, kit_name, netlist="plain")
    facts_charlib, outcomes, measured = read_charlib(charlib, corner, cells, build.kit)
    relative = lambda path: f"$PDK_ROOT/{Path(path).relative_to(build.kit.pdk_root).as_posix()}"
    salix_side = {"netlist": relative(build.kit.spice()), "models": relative(build.kit.models()),
                  "section": build.corner.section}
    for key, value in salix_side.items():
        if facts_charlib[key] != value:
            raise CharlibError(f"CharLib ran with the {key} {facts_charlib[key]}, Salix's plain runs with {value}")

    version = ngspice_version()
    build.measure(("capacitance",))
    try:
        salix = {short: read_values(build.results(short) / "capacitance.json") for short in cells}
    except ClassesError as error:
        raise CharlibError(str(error)) from None
    rows = compare(cells, outcomes, measured, salix, build.kit_library, build.kit_path, build.header, build.kit)

    facts = {
        "charlib_run": facts_charlib,
        "command": command_line(corner, cells, report, folder, charlib, workers),
        "date": time.strftime("%Y-%m-%d", time.gmtime()),
        "ngspice": version,
        "results": shown(build.results(cells[0]).parent),
        "kit_file": relative(build.kit_path),
        "counts": build.runner.stats,
    }
    atomic_write(report, report_text(corner, rows, outcomes, measured, facts))
    return report, rows, outcomes
