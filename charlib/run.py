import argparse
import json
import logging
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from importlib import metadata
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
KIT = "sky130_fd_sc_hd"
PDK = "sky130A"
CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$")
ANALYSIS = re.compile(r"^Running input_capacitance for pin (\S+) of cell \S+$", re.M)
COLOUR = re.compile(r"\x1b\[[0-9;]*m")
EXCEPTION = re.compile(r"^[A-Za-z_][\w.]*(Error|Exception|Interrupt|Exit)\b")


class RunError(Exception):
    pass


def conditions(corner):
    """Model section, temperature and supply of a kit corner name such as tt_025C_1v80."""
    match = CORNER.match(corner)
    if not match:
        raise RunError(f"{corner} is not a kit corner name such as tt_025C_1v80")
    section, minus, degrees, volts, fraction = match.groups()
    return section, -int(degrees) if minus else int(degrees), f"{volts}.{fraction}"


def read_cells(path, wanted):
    try:
        cells = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    for short in wanted:
        pins = cells.get(short)
        if pins is None:
            raise RunError(f"{path} has no cell {short}")
        if not isinstance(pins, list) or not pins or not all(isinstance(pin, str) and pin.isidentifier()
                                                             for pin in pins):
            raise RunError(f"{path}: the inputs of {short} are not a list of pin names")
    return {short: cells[short] for short in wanted}


def ngspice_version():
    # PySpice logs a warning for every ngspice newer than it knows, which the runs record on their own
    from PySpice.Spice.NgSpice.Shared import NgSpiceShared
    logging.disable(logging.WARNING)
    try:
        shared = NgSpiceShared.new_instance()
        return f"ngspice-{shared.ngspice_version} ({shared.library_path})"
    finally:
        logging.disable(logging.NOTSET)


def kit_files(pdk_root):
    kit = Path(pdk_root) / PDK
    return kit / "libs.tech" / "combined" / "sky130.lib.spice", kit / "libs.ref" / KIT / "spice" / f"{KIT}.spice"


def configuration(short, inputs, corner, results, pdk_root):
    section, temperature, vdd = conditions(corner)
    models, netlist = kit_files(pdk_root)
    return Template((HERE / "library.yml").read_text()).substitute(
        cell=short,
        results=results,
        vdd=vdd,
        temperature=temperature,
        models=models,
        section=section,
        # CharLib finds the subcircuit by comparing the cell name with the upper-cased .subckt line
        subcircuit=f"{KIT}__{short}".upper(),
        netlist=netlist,
        inputs=", ".join(inputs),
    )


def failure(returncode, errors, analysed, inputs, liberty):
    if returncode < 0:
        return f"killed by signal {-returncode}"
    if returncode != 0:
        # the exception line of the traceback, else the last line that CharLib wrote
        lines = [COLOUR.sub("", line).strip() for line in errors.splitlines() if line.strip()]
        raised = [line for line in lines if EXCEPTION.match(line)]
        if raised or lines:
            return (raised or lines)[-1]
        return f"exit status {returncode}"
    if analysed != list(inputs):
        return (f"CharLib ran {len(analysed)} input capacitance analyses ({', '.join(analysed) or 'none'}) "
                f"for the inputs {', '.join(inputs)}")
    if not liberty.is_file():
        return "CharLib exited 0 and wrote no Liberty file"
    return None


def run_cell(short, inputs, corner, folder, pdk_root, charlib=None):
    cell_folder = (Path(folder) / corner / short).resolve()
    shutil.rmtree(cell_folder, ignore_errors=True)
    (cell_folder / "config").mkdir(parents=True)
    results = cell_folder / "results"
    (cell_folder / "config" / "library.yml").write_text(configuration(short, inputs, corner, results, pdk_root))

    # HOME and the ngspice start-up folder are the run folder, so that no .spiceinit of the user's takes part
    environment = dict(os.environ, HOME=str(cell_folder), MPLCONFIGDIR=str(cell_folder / "matplotlib"),
                       MPLBACKEND="Agg", OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    command = [str(charlib or Path(sys.executable).with_name("charlib")), "run", "config"]
    started = time.time()
    with open(cell_folder / "charlib.out", "w") as output, open(cell_folder / "charlib.err", "w") as errors:
        completed = subprocess.run(command, cwd=cell_folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=output, stderr=errors)
    seconds = time.time() - started

    analysed = ANALYSIS.findall((cell_folder / "charlib.out").read_text())
    liberty = results / f"charlib_{short}.lib"
    error = failure(completed.returncode, (cell_folder / "charlib.err").read_text(), analysed, inputs, liberty)
    outcome = {
        "cell": short,
        "corner": corner,
        "inputs": list(inputs),
        "command": "charlib run config",
        "returncode": completed.returncode,
        "analyses": analysed,
        "seconds": round(seconds, 1),
        "liberty": None if error else str(liberty.relative_to(cell_folder)),
        "error": error,
    }
    (cell_folder / "outcome.json").write_text(json.dumps(outcome, indent=1) + "\n")
    return outcome


def main(argv=None):
    parser = argparse.ArgumentParser(prog="charlib/run.py",
                                     description="run CharLib's input capacitance on kit cells, one process a cell")
    parser.add_argument("--cells", required=True, help="short cell names, comma-separated")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--output", default="build/charlib", help="run folder (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=3, help="CharLib processes at once (default: %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.jobs < 1:
            raise RunError(f"{arguments.jobs} CharLib processes; give at least 1")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root or not (Path(pdk_root) / PDK).is_dir():
            raise RunError("PDK_ROOT is not set or holds no sky130A")
        section = conditions(arguments.corner)[0]
        models, netlist = kit_files(pdk_root)
        missing = [path for path in (models, netlist) if not path.is_file()]
        if missing:
            raise RunError(f"kit file {missing[0]} is missing")
        cells = read_cells(HERE / "cells.toml", arguments.cells.split(","))
        in_kit = lambda path: f"$PDK_ROOT/{path.relative_to(pdk_root).as_posix()}"
        facts = {
            "date": time.strftime("%Y-%m-%d", time.gmtime()),
            "command": shlex.join(["charlib/run.py"] + list(argv if argv is not None else sys.argv[1:])),
            "charlib": metadata.version("charlib"),
            "c4m-pyspice": metadata.version("c4m-pyspice"),
            "ngspice": ngspice_version(),
            "models": in_kit(models),
            "section": section,
            "netlist": in_kit(netlist),
            "cells": list(cells),
        }
    except (metadata.PackageNotFoundError, ImportError) as error:
        print(f"charlib/run.py: {error}; run it with the python of CharLib's venv (make charlib)", file=sys.stderr)
        return 1
    except RunError as error:
        print(f"charlib/run.py: {error}", file=sys.stderr)
        return 1

    # a stopped run must not leave an earlier run's record or outcomes to be read as its own
    run_file = Path(arguments.output) / arguments.corner / "run.json"
    run_file.unlink(missing_ok=True)
    for short in cells:
        shutil.rmtree(Path(arguments.output) / arguments.corner / short, ignore_errors=True)

    # the cells with most inputs start first, so that the last to finish is a small one
    order = sorted(cells, key=lambda short: len(cells[short]), reverse=True)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = dict(zip(order, pool.map(
            lambda short: run_cell(short, cells[short], arguments.corner, arguments.output, pdk_root), order)))

    run_file.write_text(json.dumps(facts, indent=1) + "\n")
    for short in cells:
        outcome = outcomes[short]
        if outcome["error"]:
            print(f"{short}: CharLib failed after {outcome['seconds']:.0f} s: {outcome['error']}")
        else:
            print(f"{short}: {len(outcome['analyses'])} input capacitance analyses in {outcome['seconds']:.0f} s")
    ran = sum(1 for outcome in outcomes.values() if not outcome["error"])
    print(f"CharLib {facts['charlib']} ran on {ran} of {len(cells)} cells; wrote {run_file}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
