import re
import shutil
import subprocess
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .errors import SalixError
from .kit import kit as find_kit
from .netlist import NetlistError, read_subcircuits
from .pincap.build import extracted_path
from .spice.runner import PROCESSES, atomic_write, render

TEMPLATE = Path(__file__).parent / "magic" / "extract.tcl"
VERSION = re.compile(r"^Version (\S+) revision (\S+?)\.?\s", re.M)
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
MAGIC_SECONDS = 300
# differing transistors named in a refusal, per side
SHOWN = 3


class ExtractError(SalixError):
    pass


@dataclass
class Extraction:
    cell: str
    path: Path
    transistors: int
    capacitors: int
    capacitance: float
    seconds: float


def spice_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ExtractError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def tcl_word(value):
    return '"' + re.sub(r'([\\$\[\]"])', r"\\\1", str(value)) + '"'


@dataclass
class Place:
    """Where Magic reads one cell, and where its work and the written netlist go."""
    short: str
    name: str
    layout: Path
    work: Path
    target: Path


def cell_places(kit, cells, build):
    folder = kit.pdk / "libs.ref" / kit.name / "mag"
    found = []
    for short in cells:
        name = kit.cell(short)
        layout = folder / f"{name}.mag"
        if not layout.is_file():
            raise ExtractError(f"{short}: layout {layout} is missing")
        found.append(Place(short, name, layout, Path(build) / "magic" / "work" / short, extracted_path(build, name)))
    return found


def magic_command(kit):
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    rcfile = kit.pdk / "libs.tech" / "magic" / f"{kit.pdk.name}.magicrc"
    if not rcfile.is_file():
        raise ExtractError(f"Magic technology file {rcfile} is missing")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def extract(cells, build="build", jobs=1, kit_name="sky130_fd_sc_hd", template=TEMPLATE, done=None):
    """Extract each cell with Magic and write its checked netlist. Cells that fail are reported together, after
    every cell has run."""
    kit = find_kit(kit_name)
    command = magic_command(kit)
    places = cell_places(kit, list(dict.fromkeys(cells)), build)
    kit_subcircuits = read_subcircuits(kit.spice(), [place.name for place in places])

    def one(place):
        words = ["salix extract --cells", place.short] + (["--build", str(build)] if str(build) != "build" else [])
        return extract_cell(place, kit_subcircuits[place.name], command, " ".join(words), template)

    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, place) for place in places]
        for future in futures:
            try:
                result = future.result()
            except ExtractError as error:
                failures.append(str(error))
                continue
            if done:
                done(result)
    if failures:
        raise ExtractError("; ".join(failures))


def extract_cell(place, kit_subcircuit, command, recorded, template=TEMPLATE):
    started = time.time()

    # a refused or failed extraction leaves no netlist behind
    place.target.unlink(missing_ok=True)
    shutil.rmtree(place.work, ignore_errors=True)
    place.work.mkdir(parents=True)
    work = place.work.resolve()
    output = work / f"{place.name}.spice"
    script = work / "extract.tcl"
    script.write_text(render(Path(template), {"layouts": place.layout.parent, "cell": place.name, "work": work,
                                              "output": output}, tcl_word))

    log = run_magic(place.short, command + [script.name], work)
    version = VERSION.search(log)
    if not version:
        raise ExtractError(f"{place.short}: Magic printed no version; see {work / 'magic.log'}")
    if not output.is_file():
        raise ExtractError(f"{place.short}: Magic wrote no netlist {output}; see {work / 'magic.log'}")

    header = [f"* extracted by Magic {version[1]} revision {version[2]} with {template.name}", f"* {recorded}"]
    text, counts = finish(place.short, output, kit_subcircuit, header)
    atomic_write(place.target, text)
    return Extraction(place.short, place.target, *counts, time.time() - started)


def run_magic(short, arguments, work):
    process = PROCESSES.start(arguments, cwd=work, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True)
    try:
        out, err = process.communicate(timeout=MAGIC_SECONDS)
    except subprocess.TimeoutExpired:
        process.kill()
        out, err = process.communicate()
        (work / "magic.log").write_text(out + err)
        raise ExtractError(f"{short}: Magic did not finish in {MAGIC_SECONDS} s") from None
    finally:
        PROCESSES.finished(process)
    (work / "magic.log").write_text(out + err)
    if process.returncode != 0:
        raise ExtractError(f"{short}: Magic exited with status {process.returncode}; see {work / 'magic.log'}")

    # Magic exits 0 after a failed command, and prints its errors and warnings on stderr, which is empty on a
    # clean extraction
    errors = [line.strip() for line in err.splitlines() if line.strip()]
    if errors:
        raise ExtractError(f"{short}: Magic printed '{errors[0]}'; see {work / 'magic.log'}")
    return out


def entries(short, path):
    """Magic's comment lines, its .subckt line, and each element as the lines that Magic wrote for it."""
    comments, subckt, elements, ended = [], None, [], False
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        lowered = stripped.lower()
        if ended and stripped:
            raise ExtractError(f"{short}: {path} goes on after .ends: '{stripped}'")
        if subckt is None:
            if lowered.startswith(".subckt"):
                subckt = [line]
            elif stripped and not stripped.startswith("*"):
                raise ExtractError(f"{short}: {path} has '{stripped}' before .subckt")
            elif stripped:
                comments.append(line)
        elif stripped.startswith("+"):
            (elements[-1] if elements else subckt).append(line)
        elif lowered.startswith(".ends"):
            ended = True
        elif stripped and (stripped.startswith("*") or stripped.startswith(".")):
            raise ExtractError(f"{short}: {path} has '{stripped}' inside the subcircuit")
        elif stripped:
            elements.append([line])
    if subckt is None or not ended:
        raise ExtractError(f"{short}: {path} holds no complete subcircuit")
    return comments, subckt, elements


def canonical(elements):
    """Transistors, then capacitors, each sorted by the text after the instance name, then by the name.

    Magic names instances in the order that it writes them, and it writes coupling capacitors in the order of a
    hash table keyed by memory addresses, which changes from run to run. Each capacitor is therefore renamed
    C0, C1 and so on in the sorted order, and every other word stays as Magic wrote it."""
    def key(lines):
        name, rest = split_name(lines)
        kind = name[0].upper()
        return (kind != "X", kind, rest, name)

    ordered, count = [], 0
    for lines in sorted(elements, key=key):
        name, rest = split_name(lines)
        if name[0].upper() == "C":
            lines = [f"C{count}{rest[0]}"] + lines[1:]
            count += 1
        ordered.append(lines)
    return ordered


def split_name(lines):
    first = lines[0].lstrip()
    name = first.split()[0]
    return name, [first[len(name):]] + lines[1:]


def signature(device):
    drain, gate, source, body = device.nodes
    multiplier = device.params.get("m", "1")
    return (device.model, *sorted((drain, source)), gate, body,
            *(f"{spice_value(device.params[key]):.6g}" if key in device.params else "-" for key in ("w", "l")),
            f"{spice_value(multiplier):.6g}")


def shown(counter):
    texts = [f"{model} {first}/{second} gate {gate} body {body} w={width} l={length}"
             + (f" m={multiplier}" if multiplier != "1" else "") + (f" ({count}x)" if count > 1 else "")
             for (model, first, second, gate, body, width, length, multiplier), count in sorted(counter.items())]
    more = len(texts) - SHOWN
    return ", ".join(texts[:SHOWN]) + (f" and {more} more" if more > 0 else "")


def differences(extracted, kit_subcircuit):
    found = []
    missing = [port for port in kit_subcircuit.ports if port not in extracted.ports]
    extra = [port for port in extracted.ports if port not in kit_subcircuit.ports]
    if missing:
        found.append(f"ports {' '.join(missing)} of the kit SPICE are missing")
    if extra:
        found.append(f"ports {' '.join(extra)} are not in the kit SPICE")
    if len(set(extracted.ports)) != len(extracted.ports):
        found.append("a port is repeated")

    others = [device.name for device in extracted.devices
              if device.name[0].upper() not in "XC" or (device.name[0].upper() == "X" and len(device.nodes) != 4)]
    if others:
        found.append(f"{' '.join(others)} neither transistor nor capacitor")
    kit_set = Counter(signature(device) for device in kit_subcircuit.transistors())
    extracted_set = Counter(signature(device) for device in extracted.transistors())
    if kit_set != extracted_set:
        counts = f"{sum(kit_set.values())} transistors in the kit SPICE, {sum(extracted_set.values())} extracted"
        parts = [counts]
        if kit_set - extracted_set:
            parts.append(f"only in the kit SPICE: {shown(kit_set - extracted_set)}")
        if extracted_set - kit_set:
            parts.append(f"only extracted: {shown(extracted_set - kit_set)}")
        found.append("transistors differ (" + "; ".join(parts) + ")")

    capacitors = [spice_value(device.model) for device in extracted.devices if device.name[0].upper() == "C"]
    if not any(value > 0 for value in capacitors):
        found.append(f"no capacitor ({len(capacitors)} of value 0)" if capacitors else "no capacitor")
    return found


def finish(short, path, kit_subcircuit, header):
    """The netlist to write from Magic's file at path, with the counts of its transistors and capacitors and
    the capacitance in fF, or ExtractError naming the cell and what differs from the kit SPICE."""
    try:
        found = read_subcircuits(path)
    except NetlistError as error:
        raise ExtractError(f"{short}: {error}") from None
    if list(found) != [kit_subcircuit.name]:
        raise ExtractError(f"{short}: {path} holds {', '.join(found) or 'no subcircuit'}, "
                           f"not {kit_subcircuit.name} alone")
    extracted = found[kit_subcircuit.name]
    try:
        problems = differences(extracted, kit_subcircuit)
    except ExtractError as error:
        raise ExtractError(f"{short}: {error}") from None
    if problems:
        raise ExtractError(f"{short}: extraction refused, " + "; ".join(problems))

    comments, _, elements = entries(short, path)
    lines = header + comments + ["", f".subckt {kit_subcircuit.name} {' '.join(kit_subcircuit.ports)}"]
    for element in canonical(elements):
        lines += element
    lines.append(".ends")

    capacitors = [device for device in extracted.devices if device.name[0].upper() == "C"]
    capacitance = sum(spice_value(device.model) for device in capacitors) * 1e15
    return "\n".join(lines) + "\n", (len(extracted.transistors()), len(capacitors), capacitance)
