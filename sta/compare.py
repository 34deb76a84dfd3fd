import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
TIMEOUT = 600

# OpenSTA keeps table values, indices and unit scales in single precision, so a library and its
# scaled copy agree to a few parts in 1e7 and not to the last digit printed
RELATIVE_TOLERANCE = 1e-5


class ToolOutputError(Exception):
    pass


def run_sta(script, library, **settings):
    if shutil.which("sta") is None:
        raise ToolOutputError("sta is not on PATH")
    if not Path(library).is_file():
        raise ToolOutputError(f"{library}: no such Liberty file")
    environment = dict(os.environ, SALIX_STA_LIBERTY=str(library), **settings)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ToolOutputError(f"sta on {library} did not finish within {TIMEOUT} s") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise ToolOutputError(f"sta on {library} exited with {done.returncode}:\n{output}")
    return output


def lines_of(text):
    return [line.rstrip() for line in text.splitlines()]


def read_paths(text):
    """The library name and the arrival text of each path, keyed by min or max and its points."""
    library, paths, done = None, {}, False
    for line in lines_of(text):
        if done:
            raise ToolOutputError(f"line after done: {line!r}")
        if line.startswith("library ") and library is None and not paths:
            library = line.split(" ", 1)[1]
            continue
        found = re.fullmatch(rf"path (min|max) ({NUMBER}) (\S.*)", line)
        if found and library is not None:
            key = (found[1], found[3])
            if key in paths:
                raise ToolOutputError(f"path printed twice: {line!r}")
            paths[key] = found[2]
            continue
        if line == "done" and library is not None:
            done = True
            continue
        raise ToolOutputError(f"unparsed sta line: {line!r}")
    if not done:
        raise ToolOutputError("sta output ends before done")
    if not paths:
        raise ToolOutputError("sta printed no path")
    return library, paths


def unit_scale(text, base):
    found = re.fullmatch(rf"({NUMBER})([fpnum]?){base}", text)
    if found is None:
        raise ToolOutputError(f"unit {text!r} is not a unit of {base}")
    return float(found[1]) * PREFIXES[found[2]]


# lines of report_dcalc that carry nothing that is compared
SKIPPED = [
    rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}",
    rf"------- \w+ = {NUMBER}",
    rf"\|\s+\w+ = {NUMBER}",
    rf"\|(\s+{NUMBER})+",
    r"v\s+-+",
    rf"{NUMBER} \|(\s+{NUMBER})+",
    r"Table is indexed by",
    rf"\s+\w+ = {NUMBER}",
    rf"(\s+{NUMBER})+",
    r"\s+-+",
    rf"Table value( constant)? = {NUMBER}",
    rf"PVT scale factor = {NUMBER}",
    rf"Driver waveform slew = {NUMBER}",
    r"\.+",
    r"",
]
SKIPPED = re.compile("|".join(f"(?:{pattern})" for pattern in SKIPPED))
UNITS = re.compile(r" (time|capacitance|resistance|voltage|current|power|distance) (\S+)")


def read_arcs(text):
    """The library name and each arc's delays and slews in seconds, in report order."""
    library, units, values = None, {}, {}
    arc = cell = sense = kind = edge = None
    arcs, done = [], False
    for line in lines_of(text):
        if done:
            raise ToolOutputError(f"line after done: {line!r}")
        if library is None:
            if not line.startswith("library "):
                raise ToolOutputError(f"unparsed sta line: {line!r}")
            library = line.split(" ", 1)[1]
            continue
        if found := UNITS.fullmatch(line):
            units[found[1]] = found[2]
            continue
        if found := re.fullmatch(r"arc (\S+) (\S+) (\S+)", line):
            arc, edge = found.groups(), None
            arcs.append(arc)
            continue
        if arc is None:
            raise ToolOutputError(f"unparsed sta line: {line!r}")
        if found := re.fullmatch(r"Library: (\S+)", line):
            if found[1] != library:
                raise ToolOutputError(f"arc {' '.join(arc)} timed with library {found[1]}, not {library}")
            cell = sense = kind = edge = None
            continue
        if found := re.fullmatch(r"Cell: (\S+)", line):
            cell = found[1]
            if cell != arc[0]:
                raise ToolOutputError(f"arc {' '.join(arc)} reported for cell {cell}")
            continue
        if found := re.fullmatch(r"Arc sense: (.+)", line):
            sense = found[1]
            continue
        if found := re.fullmatch(r"Arc type: (.+)", line):
            kind = found[1]
            continue
        if found := re.fullmatch(r"(\S+) ([\^v]) -> (\S+) (\S+)", line):
            if None in (cell, sense, kind):
                raise ToolOutputError(f"edge before its arc heading: {line!r}")
            edge = line
            continue
        if found := re.fullmatch(rf"(Delay|Slew) = ({NUMBER})", line):
            if edge is None:
                raise ToolOutputError(f"value before its edge: {line!r}")
            # arcs that differ only in their when condition print the same heading, so they are told
            # apart by their order
            key = (arc, sense, kind, edge, found[1].lower())
            count = sum(1 for other in values if other[:-1] == key)
            values[key + (count,)] = float(found[2])
            continue
        if line == "done":
            done = True
            continue
        if SKIPPED.fullmatch(line):
            continue
        raise ToolOutputError(f"unparsed sta line: {line!r}")

    if not done:
        raise ToolOutputError("sta output ends before done")
    for name in ("time", "capacitance"):
        if name not in units:
            raise ToolOutputError(f"report_units gave no {name} unit")
    for arc in arcs:
        keys = [key for key in values if key[0] == arc]
        if not keys:
            raise ToolOutputError(f"no delay reported for arc {' '.join(arc)}")
        for key in keys:
            other = key[:4] + ("slew" if key[4] == "delay" else "delay", key[5])
            if other not in values:
                raise ToolOutputError(f"{key[3]} of arc {' '.join(arc)} has no {other[4]}")
    scale = unit_scale(units["time"], "s")
    return library, {key: value * scale for key, value in values.items()}


def compare_paths(reference, other):
    differences = []
    for key in sorted(set(reference) | set(other)):
        mine, theirs = reference.get(key), other.get(key)
        if mine != theirs:
            differences.append(f"{key[0]} {key[1]}: {mine or 'missing'} against {theirs or 'missing'}")
    return differences


def compare_arcs(reference, other, tolerance=RELATIVE_TOLERANCE):
    differences = []
    for key in list(reference) + [key for key in other if key not in reference]:
        name = f"{' '.join(key[0])} {key[3]} {key[4]}"
        if key not in reference or key not in other:
            differences.append(f"{name}: reported for one library only")
            continue
        mine, theirs = reference[key], other[key]
        if abs(mine - theirs) > tolerance * max(abs(mine), abs(theirs)):
            differences.append(f"{name}: {mine:.9e} s against {theirs:.9e} s")
    return differences


def report(what, differences, count):
    for line in differences:
        print(f"  differs: {line}")
    verdict = "FAIL" if differences else "PASS"
    print(f"{what}: {count} compared, {len(differences)} differ, {verdict}")
    return 1 if differences else 0


def paths(arguments):
    found = []
    for library in (arguments.reference, arguments.library):
        name, delays = read_paths(run_sta(HERE / "path_delays.tcl", library))
        print(f"{library}: {name}, {len(delays)} paths")
        found.append(delays)
    worst = max(found[0].items(), key=lambda item: float(item[1]))
    print(f"worst arrival {worst[1]} s, {worst[0][0]} {worst[0][1]}")
    return report("path delays", compare_paths(*found), len(found[0]))


def arcs(arguments):
    found = []
    settings = {"SALIX_STA_ARCS": arguments.arcs, "SALIX_STA_SLEW": repr(arguments.slew),
                "SALIX_STA_LOAD": repr(arguments.load)}
    for library in (arguments.reference, arguments.library):
        name, values = read_arcs(run_sta(HERE / "arc_delays.tcl", library, **settings))
        print(f"{library}: {name}, {len(values)} delays and slews")
        found.append(values)
    for key, value in found[0].items():
        print(f"  {' '.join(key[0])} {key[3]} {key[4]} {value:.9e} s")
    return report("arc delays and slews", compare_arcs(*found), len(found[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="compare.py", description="time two libraries in OpenSTA and compare")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("paths", help="path delays of sta/designs/chain.v, to the last digit")
    command.add_argument("reference")
    command.add_argument("library")
    command.set_defaults(run=paths)

    command = commands.add_parser("arcs", help="report_dcalc delay and slew of arcs, in seconds")
    command.add_argument("reference")
    command.add_argument("library")
    command.add_argument("--arcs", required=True, help="cell, input and output triples, separated by spaces")
    command.add_argument("--slew", type=float, required=True, help="input slew in seconds")
    command.add_argument("--load", type=float, required=True, help="output load in farads")
    command.set_defaults(run=arcs)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except ToolOutputError as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
