"""Parse and write time of the Salix Liberty reader beside OpenSTA's and Yosys's readers.

Run from the project folder:
    build/venv/bin/python reports/study/liberty_speed.py --output reports/liberty_speed.md
"""
import argparse
import json
import os
import re
import shlex
import statistics
import subprocess
import sys
import tempfile
import time
from datetime import datetime, timezone
from importlib.metadata import version
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

KIT_FOLDER = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = ("tt_025C_1v80", "ff_n40C_1v95_ccsnoise")
TARGET = 4.0

PEAK = re.compile(r"Maximum resident set size \(kbytes\): (\d+)")


def fail(message):
    print(f"liberty_speed: {message}", file=sys.stderr)
    raise SystemExit(1)


def child(action, path):
    # runs inside the measured process, after interpreter start
    from salix.liberty.parser import parse_file
    from salix.liberty.writer import write_file

    start = time.perf_counter()
    library = parse_file(path)
    parsed = time.perf_counter()
    result = {"parse_s": parsed - start}
    if action == "write":
        with tempfile.TemporaryDirectory(prefix="liberty_speed.") as folder:
            write_file(library, Path(folder) / Path(path).name)
            result["write_s"] = time.perf_counter() - parsed
    print(json.dumps(result))


def measure(command, environment):
    with tempfile.TemporaryDirectory(prefix="liberty_speed.") as folder:
        usage = Path(folder) / "usage.txt"
        start = time.perf_counter()
        run = subprocess.run(["/usr/bin/time", "-v", "-o", str(usage), *command], capture_output=True, text=True,
                             env=environment, cwd=folder, timeout=1200)
        wall = time.perf_counter() - start
        report = usage.read_text() if usage.exists() else ""

    said = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^(Error|ERROR)\b", said, re.M):
        fail(f"{shlex.join(command)} ended with status {run.returncode}: {said.strip()[-400:]}")
    peak = PEAK.search(report)
    if peak is None:
        fail(f"/usr/bin/time gave no peak memory for {shlex.join(command)}")
    return {"wall_s": wall, "peak_kib": int(peak.group(1)), "stdout": run.stdout}


def tool_version(command, pattern):
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        fail(f"{command[0]} is not on PATH")
    found = re.search(pattern, run.stdout + run.stderr)
    if run.returncode != 0 or found is None:
        fail(f"cannot read the version of {command[0]}")
    return found.group(1)


def readers(path, folder):
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    yosys_environment = dict(os.environ, TMPDIR="/tmp")
    me = [sys.executable, str(Path(__file__).resolve())]
    return {
        "OpenSTA read_liberty": (["sta", "-no_init", "-no_splash", "-exit", str(script)], None),
        "Yosys read_liberty -lib": (["yosys", "-q", "-p", f"read_liberty -lib {path}"], yosys_environment),
        "Salix parse": ([*me, "--child", "parse", str(path)], None),
        "Salix parse and write": ([*me, "--child", "write", str(path)], None),
    }


def interpreter():
    python = Path(sys.executable)
    return str(python.relative_to(ROOT)) if python.is_relative_to(ROOT) else str(python)


def median(runs, key):
    return statistics.median(run[key] for run in runs)


def file_section(corner, path, results):
    size_mb = path.stat().st_size / 1e6
    opensta = median(results["OpenSTA read_liberty"], "wall_s")
    yosys = median(results["Yosys read_liberty -lib"], "wall_s")
    salix = median(results["Salix parse"], "wall_s")

    lines = [f"## {corner}", "",
             f"sky130_fd_sc_hd__{corner}.lib, {size_mb:.1f} MB.", "",
             "| Reader | Median wall time (s) | Range (s) | Peak memory (MiB) | Throughput (MB/s) "
             "| Salix parse time over this reader's |",
             "|---|---|---|---|---|---|"]
    for name, runs in results.items():
        wall = median(runs, "wall_s")
        low = min(run["wall_s"] for run in runs)
        high = max(run["wall_s"] for run in runs)
        peak = median(runs, "peak_kib") / 1024
        ratio = f"{salix / wall:.2f}" if not name.startswith("Salix") else ""
        lines.append(f"| {name} | {wall:.2f} | {low:.2f} to {high:.2f} | {peak:.0f} | {size_mb / wall:.1f} | {ratio} |")

    inside = [json.loads(run["stdout"]) for run in results["Salix parse and write"]]
    parse_inside = statistics.median(run["parse_s"] for run in inside)
    write_inside = statistics.median(run["write_s"] for run in inside)
    lines += ["",
              f"Inside the Salix process, parsing took {parse_inside:.2f} s and writing {write_inside:.2f} s (medians), "
              f"so writing is {write_inside / (parse_inside + write_inside):.0%} of a parse and write. "
              f"Salix parsed the file in {salix / opensta:.2f} times OpenSTA's time and {salix / yosys:.2f} times "
              f"Yosys's.", ""]
    return lines, salix / opensta


def main():
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--child", nargs=2, metavar=("ACTION", "FILE"), help=argparse.SUPPRESS)
    arguments.add_argument("--runs", type=int, default=5, help="runs of each reader on each file (at least 5)")
    arguments.add_argument("--output", type=Path, help="report to write; standard output when absent")
    options = arguments.parse_args()

    if options.child:
        child(*options.child)
        return
    if options.runs < 5:
        arguments.error("--runs must be at least 5")
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT must name the kit folder")
    if not Path("/usr/bin/time").exists():
        fail("/usr/bin/time is missing; peak memory cannot be measured")

    versions = {
        "OpenSTA": tool_version(["sta", "-version"], r"^(\S+)"),
        "Yosys": tool_version(["yosys", "-V"], r"Yosys (\S+)"),
        "Python": sys.version.split()[0],
        "lark": version("lark"),
    }
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, cwd=ROOT)
    started = datetime.now(timezone.utc)
    load = os.getloadavg()[0]

    lines = ["# Liberty reader speed", ""]
    ratios = {}
    with tempfile.TemporaryDirectory(prefix="liberty_speed.") as folder:
        for corner in CORNERS:
            path = Path(os.environ["PDK_ROOT"]) / KIT_FOLDER / f"sky130_fd_sc_hd__{corner}.lib"
            if not path.is_file():
                fail(f"{path} is missing")
            tools = readers(path, Path(folder))
            results = {name: [] for name in tools}

            # one run of each reader in turn, so that a change of load falls on all of them alike
            for number in range(options.runs):
                for name, (command, environment) in tools.items():
                    results[name].append(measure(command, environment))
                    print(f"{corner} run {number + 1}/{options.runs} {name}: "
                          f"{results[name][-1]['wall_s']:.2f} s", file=sys.stderr)
            section, ratios[corner] = file_section(corner, path, results)
            lines += section

    tt = ratios["tt_025C_1v80"]
    head = [
        f"Each figure is the median of {options.runs} whole processes per reader and file, each reader run once in turn "
        "so that a change of load on the machine falls on all of them alike. The wall time is that of the whole process, "
        "from start to exit, and peak memory is the maximum resident set size that `/usr/bin/time -v` reports. A Salix "
        "process starts Python, imports the reader and parses the file (Salix parse), or also writes the library to a "
        "temporary file (Salix parse and write). OpenSTA runs `read_liberty` from a script and exits, and Yosys runs "
        "`read_liberty -lib`.",
        "",
        f"The target for the tt_025C_1v80 file is a Salix parse within {TARGET:g} times OpenSTA's `read_liberty` in the "
        f"same run. In this run the ratio is {tt:.2f}, so the target is {'met' if tt <= TARGET else 'missed'}.",
        "",
    ]
    lines[2:2] = head

    lines += ["## Run", "",
              "| Item | Value |", "|---|---|",
              f"| Command | `{shlex.join([interpreter(), *sys.argv])}` |",
              f"| Date | {started:%Y-%m-%d %H:%M} UTC |",
              f"| Cores | {os.cpu_count()} in the machine, {len(os.sched_getaffinity(0))} open to the run |",
              f"| Load average (1 min) at start and end | {load:.2f} and {os.getloadavg()[0]:.2f} |",
              f"| Salix | {commit.stdout.strip() or 'unknown commit'} |",
              *[f"| {name} | {value} |" for name, value in versions.items()],
              "",
              "This page is written by reports/study/liberty_speed.py. Run it again rather than editing the figures.",
              ""]

    text = "\n".join(lines)
    if options.output:
        options.output.write_text(text)
    else:
        print(text)


if __name__ == "__main__":
    main()
