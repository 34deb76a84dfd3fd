import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIMEOUT = 600

# messages that every run of small.v prints: read_verilog on its tri-state driver, and ABC on a
# purely combinational network and on multi-output cells (fa_2), which its mapper leaves out
EXPECTED_WARNINGS = [
    r".*small\.v:\d+: Warning: Yosys has only limited support for tri-state logic at the moment\.",
    r"ABC: Warning: The network is combinational \(run \"fraig\" or \"fraig_sweep\"\)\.",
    r"ABC: Warning: Detected \d+ multi-output cells \(for example, \"\S+\"\)\.",
]
EXPECTED_WARNINGS = re.compile("|".join(f"(?:{pattern})" for pattern in EXPECTED_WARNINGS))


class ToolOutputError(Exception):
    pass


def run(command, what, **settings):
    if shutil.which(command[0]) is None:
        raise ToolOutputError(f"{command[0]} is not on PATH")
    # abc hangs where TERM is unset or dumb and TMPDIR is long, so TMPDIR is kept short
    environment = dict(os.environ, TMPDIR="/tmp", **settings)
    try:
        done = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ToolOutputError(f"{what} did not finish within {TIMEOUT} s") from None
    return done.returncode, done.stdout + done.stderr


# ABC reading a library
ABC_LINES = [
    r"======== ABC command line .*",
    rf"Parsing finished successfully\.  Parsing time = +{NUMBER} sec",
    r"Scl_LibertyReadGenlib\(\) skipped .*",
    rf"Memory = +{NUMBER} MB\. Time = +{NUMBER} sec",
    r"Warning: Detected \d+ multi-output cells \(for example, \"\S+\"\)\.",
]
ABC_LINES = re.compile("|".join(f"(?:{pattern})" for pattern in ABC_LINES))
ABC_READ = re.compile(r"Library \"(\S+)\" from \"(.+)\" has (\d+) cells \((\d+) skipped: .*")
ABC_CLASSES = re.compile(r"Library \"(\S+)\" has (\d+) cells in (\d+) classes\. .*")
ABC_CLASS = re.compile(r"Class +\d+ : .*")
ABC_CELL = re.compile(r" +\d+ +: (\S+) .*")


def read_abc_library(text):
    """The cells that ABC can map with, and the class lines that describe them."""
    name = classes = None
    cells, lines = [], []
    for line in text.splitlines():
        line = line.rstrip()
        if not line or ABC_LINES.fullmatch(line):
            continue
        if found := ABC_READ.fullmatch(line):
            name = found[1]
            continue
        if found := ABC_CLASSES.fullmatch(line):
            classes = int(found[3])
            lines.append(line)
            continue
        if ABC_CLASS.fullmatch(line):
            lines.append(line)
            continue
        if found := ABC_CELL.fullmatch(line):
            cells.append(found[1])
            lines.append(line)
            continue
        # for example "Library with only 1 cell classes cannot be used.", which Yosys does not pass on
        raise ToolOutputError(f"yosys-abc: {line}")
    if name is None or classes is None:
        raise ToolOutputError("yosys-abc printed no library")
    return cells, [line for line in text.splitlines() if line.startswith("Scl_")] + lines


def abc_library(library):
    status, output = run(["yosys-abc", "-c", f'read_lib -w "{library}"; print_lib'], "yosys-abc")
    if status != 0:
        raise ToolOutputError(f"yosys-abc exited with {status}:\n{output}")
    return read_abc_library(output)


STAT_SKIPPED = [
    r"",
    r"\d+\. Printing statistics\.",
    r"=== small ===",
    r"\s+\+-+Local Count, excluding submodules\.",
    r"\s+\|\s+\+-Local Area, excluding submodules\.",
    r"\s+\|\s+\|",
    r"\s+\d+\s+-\s+(?:wires|wire bits|public wires|public wire bits|ports|port bits|memories|memory bits|"
    r"processes)",
    rf"\s+\d+\s+(?:{NUMBER}|-)\s+cells",
    rf"\s+of which used for sequential elements: {NUMBER} \({NUMBER}%\)",
]
STAT_SKIPPED = re.compile("|".join(f"(?:{pattern})" for pattern in STAT_SKIPPED))


def read_stat(text):
    """Cell counts, chip area and the unmapped cell types of `stat -liberty`."""
    counts, unmapped, area = {}, set(), None
    for line in text.splitlines():
        line = line.rstrip()
        if STAT_SKIPPED.fullmatch(line):
            continue
        if found := re.fullmatch(rf"\s+(\d+)\s+({NUMBER}|-)\s+(\S+)", line):
            if found[3] in counts:
                raise ToolOutputError(f"stat lists {found[3]} twice")
            counts[found[3]] = int(found[1])
            if found[2] == "-" or found[3].startswith("$"):
                unmapped.add(found[3])
            continue
        if found := re.fullmatch(r"\s+Area for cell type (\S+) is unknown!", line):
            unmapped.add(found[1].removeprefix("\\"))
            continue
        if found := re.fullmatch(rf"\s+Chip area for module '\\small': ({NUMBER})", line):
            area = found[1]
            continue
        raise ToolOutputError(f"unparsed stat line: {line!r}")
    if area is None:
        raise ToolOutputError("stat gave no chip area")
    if not counts:
        raise ToolOutputError("stat listed no cell")
    return counts, area, unmapped


def unexpected_warnings(log):
    return [line for line in log.splitlines()
            if re.search(r"warning|error", line, re.IGNORECASE)
            and not EXPECTED_WARNINGS.fullmatch(line.rstrip())
            and not re.fullmatch(r"Warnings: \d+ unique messages, \d+ total", line.rstrip())]


def map_design(library, output):
    output.mkdir(parents=True, exist_ok=True)
    for stale in ("stat.txt", "small_mapped.v"):
        (output / stale).unlink(missing_ok=True)
    log = output / "map.log"
    status, printed = run(["yosys", "-q", "-l", str(log), "-c", str(HERE / "map.tcl")], "yosys",
                          SALIX_SYNTH_LIBERTY=str(library), SALIX_SYNTH_OUTPUT=str(output))
    text = log.read_text() if log.is_file() else ""
    if status != 0:
        raise ToolOutputError(f"yosys map on {library} exited with {status}:\n{printed}")
    problems = unexpected_warnings(text)
    if problems:
        raise ToolOutputError(f"yosys map on {library}: " + "; ".join(problems))
    if not (output / "stat.txt").is_file() or not (output / "small_mapped.v").is_file():
        raise ToolOutputError(f"yosys map on {library} wrote no statistics or netlist")
    return read_stat((output / "stat.txt").read_text())


def prove(library, netlist, output):
    log = output / "equiv.log"
    status, printed = run(["yosys", "-q", "-l", str(log), "-c", str(HERE / "equiv.tcl")], "yosys",
                          SALIX_SYNTH_LIBERTY=str(library), SALIX_SYNTH_NETLIST=str(netlist))
    text = log.read_text() if log.is_file() else ""
    if status != 0:
        raise ToolOutputError(f"equivalence of {netlist} failed (yosys exited with {status}):\n{printed}")
    problems = unexpected_warnings(text)
    if problems:
        raise ToolOutputError(f"equivalence of {netlist}: " + "; ".join(problems))
    proofs = re.findall(r"^SAT proof finished - no model found: SUCCESS!$", text, re.MULTILINE)
    levels = re.findall(r"^equivalence with a disabled driver read as ([01])$", text, re.MULTILINE)
    if len(proofs) != 2 or levels != ["0", "1"]:
        raise ToolOutputError(f"equivalence of {netlist}: {len(proofs)} proofs for levels {levels}, "
                              "not one for each of 0 and 1")


def describe(counts, area):
    cells = ", ".join(f"{count} {name}" for name, count in sorted(counts.items()))
    return f"{sum(counts.values())} cells, area {area} ({cells})"


def check_map(arguments):
    cells, _ = abc_library(arguments.library)
    print(f"{arguments.library}: ABC maps with {len(cells)} cells")
    counts, area, unmapped = map_design(arguments.library, arguments.output)
    print(f"mapped: {describe(counts, area)}")
    failures = [f"unmapped cell {name}" for name in sorted(unmapped)]
    failures += [f"{name} is not in the mapped netlist" for name in arguments.cells if name not in counts]
    if not failures:
        prove(arguments.library, arguments.output / "small_mapped.v", arguments.output)
        print("equivalent to the RTL with a disabled driver read as 0 and as 1")
    for line in failures:
        print(f"  {line}")
    print(f"synthesis of small.v: {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


def check_compare(arguments):
    found = []
    for label, library in (("reference", arguments.reference), ("library", arguments.library)):
        cells, lines = abc_library(library)
        counts, area, unmapped = map_design(library, arguments.output / label)
        if unmapped:
            raise ToolOutputError(f"{library}: unmapped cells {', '.join(sorted(unmapped))}")
        print(f"{library}: ABC maps with {len(cells)} cells; {describe(counts, area)}")
        found.append((lines, counts, area))
    failures = []
    if found[0][0] != found[1][0]:
        changed = sum(1 for mine, theirs in zip(*(entry[0] for entry in found)) if mine != theirs)
        failures.append(f"ABC reads the libraries differently ({changed} lines of print_lib differ, "
                        f"{len(found[0][0])} against {len(found[1][0])} lines)")
    if found[0][1] != found[1][1]:
        failures.append("cell counts differ")
    if found[0][2] != found[1][2]:
        failures.append(f"area {found[0][2]} against {found[1][2]}")
    for line in failures:
        print(f"  differs: {line}")
    print(f"synthesis with either library: {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="check.py", description="map synth/designs/small.v with Yosys and ABC")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("map", help="map, check for unmapped cells and prove against the RTL")
    command.add_argument("library", type=Path)
    command.add_argument("--output", type=Path, required=True)
    command.add_argument("--cells", type=lambda text: [name for name in text.split(",") if name], default=[],
                         help="cells that the mapped netlist must use, separated by commas")
    command.set_defaults(run=check_map)

    command = commands.add_parser("compare", help="map with two libraries and compare counts and area")
    command.add_argument("reference", type=Path)
    command.add_argument("library", type=Path)
    command.add_argument("--output", type=Path, required=True)
    command.set_defaults(run=check_compare)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (ToolOutputError, OSError) as error:
        print(f"check.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
