import itertools
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from .errors import SalixError
from .kit import kit as find_kit
from .liberty.errors import LibertyError
from .liberty.header import read_header
from .liberty.lookup import arc_lookup
from .liberty.parser import parse_file
from .netlist import read_subcircuits
from .pincap.build import extracted_path
from .pincap.cells import SUPPLIES, cell_from_liberty
from .pincap.corner import corner_from_header
from .pincap.decks import NO_PRIOR_S, TSTART_S, edge_levels, level_echo, slew_echo, step_for
from .pincap.tables import MAX_STEP_S, input_crossing
from .spice.runner import Deck, Run, Runner, atomic_write, ngspice_version, render

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "paths.tcl"
DESIGN = ROOT / "sta" / "designs" / "paths.toml"

ACCURACY = 0.10
LOOKUP_TOLERANCE = 0.01
# candidate side states of one path, every one simulated where it sensitises the path
MAX_STATES = 16
# write_sdf -digits 6 in ns rounds each delay to 1 fs
SDF_TOLERANCE_S = 1e-15
# a net must start and end within this share of the supply from its rails
RAIL_SHARE = 0.1
# time left after the input ramp, from OpenSTA's arrival on the library under test
SETTLE_FACTOR = 2.0
SETTLE_S = 0.5e-9
STA_TIMEOUT_S = 600
EDGES = ("rise", "fall")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class PathError(SalixError):
    pass


# design

@dataclass
class NamedPath:
    name: str
    start: str
    end: str
    edges: list


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    wires: list
    instances: list

    def instance(self, name):
        return next(instance for instance in self.instances if instance.name == name)


@dataclass
class Constraints:
    time_s: float
    capacitance_f: float
    case: dict
    slews: dict
    loads: dict


@dataclass
class Design:
    netlist_path: Path
    constraints_path: Path
    top: str
    paths: list
    netlist: Netlist = None
    constraints: Constraints = None


def read_design(path=DESIGN):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"design {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"{path}: {error}") from None
    unknown = sorted(set(data) - {"netlist", "top", "constraints", "path"})
    if unknown:
        raise PathError(f"{path}: unknown key {unknown[0]}")
    for key in ("netlist", "top", "constraints"):
        if not isinstance(data.get(key), str):
            raise PathError(f"{path}: {key} must be given as a string")
    paths, names = [], set()
    for number, entry in enumerate(data.get("path", []), 1):
        where = f"{path}: path {number}"
        if not isinstance(entry, dict) or sorted(entry) != ["edges", "from", "name", "to"]:
            raise PathError(f"{where} needs exactly name, from, to and edges")
        edges = entry["edges"]
        if not isinstance(edges, list) or not edges or any(edge not in EDGES for edge in edges) \
                or len(set(edges)) != len(edges):
            raise PathError(f"{where}: edges must name rise or fall, each once")
        if not isinstance(entry["name"], str) or not IDENTIFIER.fullmatch(entry["name"]):
            raise PathError(f"{where}: name {entry['name']!r} is not a plain identifier")
        if entry["name"] in names:
            raise PathError(f"{where}: name {entry['name']} is used twice")
        names.add(entry["name"])
        paths.append(NamedPath(entry["name"], entry["from"], entry["to"], list(edges)))
    if not paths:
        raise PathError(f"{path}: no path")
    design = Design(path.parent / data["netlist"], path.parent / data["constraints"], data["top"], paths)
    design.netlist = read_verilog(design.netlist_path, design.top)
    design.constraints = read_constraints(design.constraints_path, design.netlist)
    for entry in paths:
        if entry.start not in design.netlist.inputs:
            raise PathError(f"{path}: path {entry.name} starts at {entry.start}, which is not an input of {design.top}")
        if entry.end not in design.netlist.outputs:
            raise PathError(f"{path}: path {entry.name} ends at {entry.end}, which is not an output of {design.top}")
        if entry.start in design.constraints.case:
            raise PathError(f"{path}: path {entry.name} starts at {entry.start}, which case analysis holds")
    return design


def read_verilog(path, top):
    """A flat structural module: ports, wires and cell instances with named connections."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"netlist {path} is missing")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    statements = [" ".join(part.split()) for part in text.split(";")]
    if not statements or statements[-1] != "endmodule":
        raise PathError(f"{path}: the module must end with endmodule")
    statements = [statement for statement in statements[:-1] if statement]
    header = re.fullmatch(r"module (\w+) ?\((.*)\)", statements[0]) if statements else None
    if header is None or header[1] != top:
        raise PathError(f"{path}: no module {top}")
    ports = [name.strip() for name in header[2].split(",")]
    declared = {"input": [], "output": [], "wire": []}
    instances = []
    for statement in statements[1:]:
        found = re.fullmatch(r"(input|output|wire) (.+)", statement)
        if found:
            declared[found[1]] += [name.strip() for name in found[2].split(",")]
            continue
        found = re.fullmatch(r"(\w+) (\w+) ?\((.*)\)", statement)
        if found is None:
            raise PathError(f"{path}: cannot read '{statement[:60]}'")
        pins = {}
        for connection in [part.strip() for part in found[3].split(",")]:
            pin = re.fullmatch(r"\.(\w+) ?\( ?(\w+) ?\)", connection)
            if pin is None:
                raise PathError(f"{path}: instance {found[2]}: connection '{connection}' is not .PIN(net)")
            if pin[1] in pins:
                raise PathError(f"{path}: instance {found[2]} connects {pin[1]} twice")
            pins[pin[1]] = pin[2]
        instances.append(Instance(found[2], found[1], pins))
    names = declared["input"] + declared["output"] + declared["wire"]
    for name in names:
        if not IDENTIFIER.fullmatch(name):
            raise PathError(f"{path}: net '{name}' is not a plain identifier")
        if name.upper() in SUPPLIES or name == "0":
            raise PathError(f"{path}: net {name} would meet a supply node in the deck")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        twice = sorted({name for name in names if lowered.count(name.lower()) > 1})
        raise PathError(f"{path}: nets {', '.join(twice)} differ only in case, which ngspice does not tell apart")
    if sorted(ports) != sorted(declared["input"] + declared["output"]):
        raise PathError(f"{path}: the port list differs from the inputs and outputs declared")
    for instance in instances:
        for pin, net in instance.pins.items():
            if net not in names:
                raise PathError(f"{path}: instance {instance.name} pin {pin} meets undeclared net {net}")
    if len({instance.name for instance in instances}) != len(instances):
        raise PathError(f"{path}: two instances share a name")
    return Netlist(top, declared["input"], declared["output"], declared["wire"], instances)


def unit_scale(text, base, where):
    found = re.fullmatch(rf"([fpnum]?){base}", text)
    if found is None:
        raise PathError(f"{where}: unit {text} is not a unit of {base}")
    return PREFIXES[found[1]]


def read_constraints(path, netlist):
    """set_units, set_case_analysis, set_input_transition and set_load, each on one line."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"constraints {path} is missing")
    units, case, slews, loads = None, {}, {}, {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"
        found = re.fullmatch(r"set_units -time (\w+) -capacitance (\w+)", line)
        if found:
            units = (unit_scale(found[1], "s", where), unit_scale(found[2], "F", where))
            continue
        found = re.fullmatch(rf"(set_case_analysis|set_input_transition|set_load) ({NUMBER}) (\[.+\])", line)
        if found is None:
            raise PathError(f"{where}: cannot read '{line}'")
        if units is None:
            raise PathError(f"{where}: {found[1]} before set_units, so its unit is unknown")
        ports = read_ports(found[3], netlist, where)
        value = float(found[2])
        if found[1] == "set_case_analysis":
            if found[2] not in ("0", "1"):
                raise PathError(f"{where}: case analysis takes 0 or 1, not {found[2]}")
            target, value = case, int(found[2])
        elif found[1] == "set_input_transition":
            target, value = slews, value * units[0]
            if any(port not in netlist.inputs for port in ports):
                raise PathError(f"{where}: set_input_transition on a port that is not an input")
        else:
            target, value = loads, value * units[1]
            if any(port not in netlist.outputs for port in ports):
                raise PathError(f"{where}: set_load on a port that is not an output")
        for port in ports:
            target[port] = value
    if units is None:
        raise PathError(f"{path}: no set_units")
    missing = [port for port in netlist.inputs if port not in slews]
    if missing:
        raise PathError(f"{path}: no input transition on {', '.join(missing)}")
    missing = [port for port in netlist.outputs if port not in loads]
    if missing:
        raise PathError(f"{path}: no load on {', '.join(missing)}")
    return Constraints(units[0], units[1], case, slews, loads)


def read_ports(text, netlist, where):
    if text == "[all_inputs]":
        return list(netlist.inputs)
    if text == "[all_outputs]":
        return list(netlist.outputs)
    found = re.fullmatch(r"\[get_ports (?:\{([\w ]+)\}|(\w+))\]", text)
    if found is None:
        raise PathError(f"{where}: cannot read the ports {text}")
    ports = (found[1] or found[2]).split()
    unknown = [port for port in ports if port not in netlist.inputs + netlist.outputs]
    if unknown:
        raise PathError(f"{where}: no port {unknown[0]}")
    return ports


# logic

def library_cells(library, source, netlist, ports=None):
    """Each instantiated cell's pins and functions, from the library, in the port order of its subcircuit."""
    cells = {}
    for name in sorted({instance.cell for instance in netlist.instances}):
        group = library.group("cell", name)
        if group is None:
            raise PathError(f"{source} has no cell {name}")
        order = (ports or {}).get(name)
        if order is None:
            order = [pin.name for pin in group.groups("pin")] + list(SUPPLIES)
        cells[name] = cell_from_liberty(group, order)
    for instance in netlist.instances:
        cell = cells[instance.cell]
        wanted = sorted(cell.inputs + [output.name for output in cell.outputs])
        if sorted(instance.pins) != wanted:
            raise PathError(f"instance {instance.name} connects {', '.join(sorted(instance.pins))}; "
                            f"{instance.cell} has {', '.join(wanted)}")
    return cells


def evaluate(netlist, cells, inputs):
    """The level of every net, with None for an output whose driver is off."""
    levels = dict(inputs)
    pending = list(netlist.instances)
    while pending:
        ready = [instance for instance in pending
                 if all(instance.pins[pin] in levels for pin in cells[instance.cell].inputs)]
        if not ready:
            raise PathError(f"instances {', '.join(instance.name for instance in pending)} form a loop or have an "
                            f"undriven input")
        for instance in ready:
            cell = cells[instance.cell]
            values = {pin: levels[instance.pins[pin]] for pin in cell.inputs}
            floating = [pin for pin, value in values.items() if value is None]
            if floating:
                raise PathError(f"instance {instance.name} input {floating[0]} is at high impedance")
            for output in cell.outputs:
                levels[instance.pins[output.name]] = output.level(values)
        pending = [instance for instance in pending if instance not in ready]
    return levels


@dataclass
class Stage:
    instance: str
    cell: str
    input: str
    output: str
    input_net: str
    output_net: str


def route(netlist, cells, path):
    """The one chain of cell arcs from the path's start port to its end port."""
    found = []

    def walk(net, stages):
        if net == path.end:
            found.append(stages)
            return
        for instance in netlist.instances:
            if any(stage.instance == instance.name for stage in stages):
                continue
            cell = cells[instance.cell]
            for pin in cell.inputs:
                if instance.pins[pin] != net:
                    continue
                for output in cell.outputs:
                    onward = instance.pins[output.name]
                    walk(onward, stages + [Stage(instance.name, instance.cell, pin, output.name, net, onward)])

    walk(path.start, [])
    if len(found) != 1:
        raise PathError(f"path {path.name}: {len(found)} routes from {path.start} to {path.end}; the check needs one")
    return found[0]


@dataclass
class Plan:
    path: NamedPath
    edge: str
    stages: list
    edges: list
    free: list
    states: list

    @property
    def key(self):
        return self.path.name, self.edge

    @property
    def end_edge(self):
        return self.edges[-1]

    def input_edge(self, index):
        return self.edge if index == 0 else self.edges[index - 1]


def sensitise(netlist, cells, constraints, path, edge, stages, limit=MAX_STATES):
    """Every level of the free side inputs that switches each stage of the path, the same way in all of them.

    Side inputs that case analysis holds keep their level; other inputs off the path stay low."""
    free = []
    for stage in stages:
        instance = netlist.instance(stage.instance)
        for pin in cells[stage.cell].inputs:
            net = instance.pins[pin]
            if pin == stage.input or net in constraints.case or net in free:
                continue
            if net not in netlist.inputs:
                raise PathError(f"path {path.name}: side input {stage.instance}/{pin} is driven by a cell; "
                                f"the check needs side inputs at ports")
            if net == path.start:
                raise PathError(f"path {path.name}: {path.start} reaches {stage.instance}/{pin} as a side input too")
            free.append(net)
    candidates = 2 ** len(free)
    if candidates > limit:
        raise PathError(f"path {path.name}: {len(free)} free side inputs ({', '.join(free)}) give {candidates} "
                        f"states, more than the limit of {limit}; hold some by case analysis")
    held = dict({port: 0 for port in netlist.inputs}, **constraints.case)
    first = 0 if edge == "rise" else 1
    states, sequences = [], set()
    for values in itertools.product((0, 1), repeat=len(free)):
        levels = dict(held, **dict(zip(free, values)), **{path.start: first})
        before = evaluate(netlist, cells, levels)
        after = evaluate(netlist, cells, dict(levels, **{path.start: 1 - first}))
        edges = []
        for stage in stages:
            if after[stage.output_net] is None or before[stage.output_net] == after[stage.output_net]:
                break
            edges.append("rise" if after[stage.output_net] == 1 else "fall")
        else:
            states.append(levels)
            sequences.add(tuple(edges))
    if not states:
        raise PathError(f"path {path.name} {edge}: no level of the side inputs switches every stage")
    if len(sequences) > 1:
        raise PathError(f"path {path.name} {edge}: the free side inputs ({', '.join(free)}) switch a stage both ways; "
                        f"hold them by case analysis")
    return Plan(path, edge, stages, list(sequences.pop()), free, states)


def plan_paths(design, cells):
    plans = []
    for path in design.paths:
        stages = route(design.netlist, cells, path)
        for edge in path.edges:
            plans.append(sensitise(design.netlist, cells, design.constraints, path, edge, stages))
    return plans


# OpenSTA

@dataclass
class TimedStage:
    instance: str
    cell: str
    input: str
    input_edge: str
    output: str
    output_edge: str
    delay: float
    slew_in: float
    slew_out: float
    load: float
    annotated: bool


@dataclass
class Timed:
    name: str
    edge: str
    start: str
    end: str
    end_edge: str
    arrival: float
    stages: list = field(default_factory=list)


@dataclass
class Report:
    library: str
    sessions: dict


def sta_paths(plans):
    return " ".join(f"{plan.path.name} {plan.path.start} {plan.edge} {plan.path.end} {plan.end_edge}" for plan in plans)


def run_sta(library, design, plans, sdf, script=SCRIPT):
    if shutil.which("sta") is None:
        raise PathError("sta is not on PATH")
    if not Path(library).is_file():
        raise PathError(f"Liberty file {library} is missing")
    Path(sdf).parent.mkdir(parents=True, exist_ok=True)
    settings = {"SALIX_STA_LIBERTY": str(library), "SALIX_STA_NETLIST": str(design.netlist_path),
                "SALIX_STA_TOP": design.top, "SALIX_STA_SDC": str(design.constraints_path),
                "SALIX_STA_SDF": str(sdf), "SALIX_STA_PATHS": sta_paths(plans)}
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SALIX_STA_")}
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              env=dict(environment, **settings), capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PathError(f"sta on {library} did not finish within {STA_TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        messages = [line for line in output.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
        raise PathError(f"sta on {library} failed: {messages[0] if messages else output.strip()[-200:] or 'no output'}")
    return output


STAGE = re.compile(rf"stage (\w+) (rise|fall) (\S+) (\S+) (\w+) (rise|fall) (\w+) (rise|fall) ({NUMBER}) ({NUMBER}) "
                   rf"({NUMBER}) ({NUMBER}) ([01])")
PATH = re.compile(rf"path (\w+) (rise|fall) (\w+) (\w+) (rise|fall) ({NUMBER})")


def read_report(text):
    """Both sessions of sta/paths.tcl, every line read; anything else is a garbled report."""
    sessions = {"time": {}, "readback": {}}
    state = {session: "start" for session in sessions}
    libraries, current, verdict = {}, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        where = f"OpenSTA report line {number}"
        if verdict is not None:
            raise PathError(f"{where}: '{line}' after the verdict")
        if line in ("paths: PASS", "paths: FAIL"):
            verdict = line
            continue
        found = re.fullmatch(r"(time|readback): (\d+) warnings, (\d+) errors", line)
        if found:
            if state[found[1]] != "done" or found[2] != "0" or found[3] != "0":
                raise PathError(f"{where}: '{line}'")
            state[found[1]] = "counted"
            continue
        session, _, payload = line.partition(" ")
        if session not in sessions or state[session] in ("done", "counted"):
            raise PathError(f"{where}: cannot read '{line}'")
        if state[session] == "start":
            found = re.fullmatch(r"library (\S+)", payload)
            if found is None:
                raise PathError(f"{where}: '{line}' before the library line")
            libraries[session] = found[1]
            state[session] = "library"
            continue
        if state[session] == "library":
            found = re.fullmatch(rf"wire_capacitance ({NUMBER})", payload)
            if found is None:
                raise PathError(f"{where}: '{line}' before the wire capacitance line")
            if float(found[1]) != 0.0:
                raise PathError(f"{where}: OpenSTA gives the nets {found[1]} F of wire capacitance, ngspice none")
            state[session] = "paths"
            continue
        if found := PATH.fullmatch(payload):
            key = (found[1], found[2])
            if key in sessions[session]:
                raise PathError(f"{where}: path {found[1]} {found[2]} printed twice")
            current[session] = Timed(found[1], found[2], found[3], found[4], found[5], float(found[6]))
            sessions[session][key] = current[session]
            continue
        if found := STAGE.fullmatch(payload):
            timed = current.get(session)
            if timed is None or (timed.name, timed.edge) != (found[1], found[2]):
                raise PathError(f"{where}: stage of path {found[1]} {found[2]} outside its path")
            values = [float(found[index]) for index in range(9, 13)]
            timed.stages.append(TimedStage(found[3], found[4], found[5], found[6], found[7], found[8], *values,
                                           found[13] == "1"))
            continue
        if payload == "wrote sdf" and session == "time" and state[session] == "paths":
            state[session] = "written"
            continue
        if payload == "done" and state[session] == ("written" if session == "time" else "paths"):
            state[session] = "done"
            continue
        raise PathError(f"{where}: cannot read '{line}'")
    unfinished = [session for session, reached in state.items() if reached != "counted"]
    if unfinished:
        raise PathError(f"OpenSTA report: the {unfinished[0]} session is incomplete")
    if verdict != "paths: PASS":
        raise PathError("OpenSTA report: no PASS verdict")
    if libraries["time"] != libraries["readback"]:
        raise PathError(f"OpenSTA report: the sessions read {libraries['time']} and {libraries['readback']}")
    for session in sessions.values():
        for timed in session.values():
            if not timed.stages:
                raise PathError(f"OpenSTA report: path {timed.name} {timed.edge} has no stage")
            total = sum(stage.delay for stage in timed.stages)
            if abs(total - timed.arrival) > SDF_TOLERANCE_S:
                raise PathError(f"OpenSTA report: the stages of path {timed.name} {timed.edge} add to {total:.6g} s, "
                                f"the arrival is {timed.arrival:.6g} s")
    return Report(libraries["time"], sessions)


def check_timed(plans, report):
    """OpenSTA's stages against the route and edges that the logic gives, in both sessions."""
    keys = sorted(plan.key for plan in plans)
    for session, timed_paths in report.sessions.items():
        if sorted(timed_paths) != keys:
            raise PathError(f"OpenSTA {session} session timed {sorted(timed_paths)}, not {keys}")
        for plan in plans:
            timed = timed_paths[plan.key]
            expected = [(stage.instance, stage.cell, stage.input, plan.input_edge(index), stage.output,
                         plan.edges[index]) for index, stage in enumerate(plan.stages)]
            found = [(stage.instance, stage.cell, stage.input, stage.input_edge, stage.output, stage.output_edge)
                     for stage in timed.stages]
            ends = (timed.start, timed.end, timed.end_edge)
            if found != expected or ends != (plan.path.start, plan.path.end, plan.end_edge):
                raise PathError(f"OpenSTA {session} session timed path {plan.path.name} {plan.edge} through {found}, "
                                f"the logic gives {expected}")


def read_sdf_delays(text):
    """The rise and fall delays (max) of every IOPATH, in seconds, by instance and pins."""
    scale = re.search(r"\(TIMESCALE\s+(\d+)\s*([fpnum]?)s\)", text)
    if scale is None:
        raise PathError("SDF: no TIMESCALE")
    unit = float(scale[1]) * PREFIXES[scale[2]]
    delays = {}
    for block in re.split(r"\(CELL\b", text)[1:]:
        instance = re.search(r"\(INSTANCE\s*([^)\s]*)\s*\)", block)
        if instance is None:
            raise PathError("SDF: a CELL without INSTANCE")
        for line in re.findall(r"\(IOPATH[^\n]*", block):
            found = re.fullmatch(rf"\(IOPATH (\w+) (\w+) \(({NUMBER})::({NUMBER})\) \(({NUMBER})::({NUMBER})\)\)\s*",
                                 line)
            if found is None:
                raise PathError(f"SDF: cannot read '{line.strip()}'")
            delays.setdefault((instance[1], found[1], found[2]), []).append(
                {"rise": float(found[4]) * unit, "fall": float(found[6]) * unit})
    return delays


def check_readback(report, sdf_text, tolerance=SDF_TOLERANCE_S):
    """Stage delays read back from the SDF against the report; stages that read_sdf left unannotated are
    compared with the SDF text instead. Returns those stages."""
    delays = read_sdf_delays(sdf_text)
    unannotated = []
    for key, timed in report.sessions["time"].items():
        back = report.sessions["readback"].get(key)
        if back is None or len(back.stages) != len(timed.stages):
            raise PathError(f"path {key[0]} {key[1]}: the readback session timed other stages")
        for stage, other in zip(timed.stages, back.stages):
            where = f"path {key[0]} {key[1]} stage {stage.instance} {stage.input} to {stage.output}"
            if other.annotated:
                if abs(other.delay - stage.delay) > tolerance:
                    raise PathError(f"{where}: {other.delay:.6g} s read back from the SDF, {stage.delay:.6g} s in "
                                    f"the report")
                continue
            entries = delays.get((stage.instance, stage.input, stage.output), [])
            written = [entry[stage.output_edge] for entry in entries]
            if not any(abs(value - stage.delay) <= tolerance for value in written):
                raise PathError(f"{where}: the SDF holds {written or 'no IOPATH'}, the report {stage.delay:.6g} s")
            unannotated.append((key, stage))
    return unannotated


def timing_arc(library, stage):
    """timing_type and timing_sense of the table that OpenSTA takes for one stage."""
    pin = library.group("cell", stage.cell).group("pin", stage.output)
    found = []
    for group in pin.groups("timing"):
        if stage.input not in (group.get("related_pin") or "").split():
            continue
        kind, sense = group.get("timing_type") or "combinational", group.get("timing_sense")
        moving = stage.output_edge if kind == "combinational" else "rise"
        if kind not in ("combinational", "three_state_enable"):
            continue
        if sense == "non_unate" or (sense == "positive_unate") == (stage.input_edge == moving):
            found.append((kind, sense))
    if len(found) != 1:
        raise PathError(f"{stage.cell} {stage.input} {stage.input_edge} to {stage.output} {stage.output_edge}: "
                        f"{len(found)} timing arcs fit")
    return found[0]


def lookup_delay(library, source, header, timed):
    """The path delay as the sum of the library's own table lookups at OpenSTA's slews and loads."""
    total = 0.0
    for stage in timed.stages:
        kind, sense = timing_arc(library, stage)
        table = "cell_rise" if stage.output_edge == "rise" else "cell_fall"
        try:
            value = arc_lookup(library, source, stage.cell, stage.output, stage.input, table,
                               stage.slew_in / header.time_unit_s, stage.load / header.capacitance_unit_f, kind, sense)
        except LibertyError as error:
            raise PathError(str(error)) from None
        total += value * header.time_unit_s
    return total


def check_lookups(library, source, header, report, tolerance=LOOKUP_TOLERANCE):
    shares = {}
    for key, timed in report.sessions["time"].items():
        total = lookup_delay(library, source, header, timed)
        shares[key] = (total, total / timed.arrival - 1)
        if abs(shares[key][1]) > tolerance:
            raise PathError(f"path {key[0]} {key[1]}: the table lookups add to {total:.6g} s, OpenSTA gives "
                            f"{timed.arrival:.6g} s ({shares[key][1]:+.2%}, more than {tolerance:.0%})")
    return shares


# ngspice

@dataclass
class Stimulus:
    start: str
    edge: str
    levels: dict
    before: dict
    after: dict
    nets: list = field(default_factory=list)
    arrival: float = 0.0


def stimuli_for(plans, netlist, cells, arrivals):
    """One run per start edge and level of every input; paths that share both share the run."""
    found = {}
    for plan in plans:
        for levels in plan.states:
            key = (plan.path.start, plan.edge, tuple(sorted(levels.items())))
            if key not in found:
                first = levels[plan.path.start]
                found[key] = Stimulus(plan.path.start, plan.edge, levels, evaluate(netlist, cells, levels),
                                      evaluate(netlist, cells, dict(levels, **{plan.path.start: 1 - first})))
            stimulus = found[key]
            for stage in plan.stages:
                if stage.output_net not in stimulus.nets:
                    stimulus.nets.append(stage.output_net)
            stimulus.arrival = max(stimulus.arrival, arrivals[plan.key])
    return found


def part_of(netlist, instances):
    """The instances that share a net other than an input port with any of instances, and the ports they use.

    Input ports are ideal sources in the deck, so the rest of the netlist cannot reach these instances."""
    wanted = set(instances)
    while True:
        nets = {net for instance in netlist.instances if instance.name in wanted for net in instance.pins.values()
                if net not in netlist.inputs}
        grown = {instance.name for instance in netlist.instances if nets & set(instance.pins.values())} | wanted
        if grown == wanted:
            break
        wanted = grown
    kept = [instance for instance in netlist.instances if instance.name in wanted]
    used = {net for instance in kept for net in instance.pins.values()}
    return Netlist(netlist.top, [port for port in netlist.inputs if port in used],
                   [port for port in netlist.outputs if port in used], [wire for wire in netlist.wires if wire in used],
                   kept)


def stimulus_run(stimulus, netlist, cells, constraints, corner):
    vdd = corner.vdd
    ramp = corner.ramp(constraints.slews[stimulus.start], stimulus.edge)
    params = {"tstart": TSTART_S, "tpre": NO_PRIOR_S, "pre": NO_PRIOR_S, "ramp": ramp}
    for port in netlist.inputs:
        if port == stimulus.start:
            first, last = edge_levels(stimulus.edge, vdd)
        else:
            first = last = stimulus.levels[port] * vdd
        params.update({f"vp_{port}": first, f"v0_{port}": first, f"v1_{port}": last})
    for net in three_state_nets(netlist, cells):
        before, after = stimulus.before[net], stimulus.after[net]
        # an output that the edge enables starts at the other rail, as the enable table defines it
        start = before if before is not None else 1 - after if after is not None else 0
        params[f"ic_{net}"] = start * vdd
    stop = TSTART_S + ramp + SETTLE_FACTOR * stimulus.arrival + SETTLE_S
    step = step_for(ramp, stop)
    held = [port for port in netlist.inputs if port != stimulus.start]
    measures = level_echo(held, TSTART_S) + [slew_echo(stimulus.start, corner, stimulus.edge)]
    echo = {f"echo_{port}": (stimulus.levels[port] * vdd, 1e-6) for port in held}
    threshold_time = corner.threshold_time(constraints.slews[stimulus.start])
    echo["echo_slew"] = (threshold_time, threshold_time * 1e-3)
    results = []
    for index, net in enumerate(stimulus.nets):
        direction = "rise" if stimulus.after[net] == 1 else "fall"
        lines, names = net_measures(f"n{index}", net, direction, corner, TSTART_S, stop - step)
        measures += lines
        results += names
    return Run(params=params, step=step, stop=stop, measures=measures, results=results, echo=echo, kind="paths",
               max_step=max(step, MAX_STEP_S))


def net_measures(name, net, direction, corner, start, end):
    """A net's level at start and at end, and its first crossings of the output threshold and the slew thresholds
    in direction. A crossing that never comes reads -1 instead of stopping the deck, so that the check can name it."""
    lines = [f"meas tran {name}_start find v({net}) at={start:.6g}", f"meas tran {name}_end find v({net}) at={end:.6g}"]
    for label, share in (("mid", corner.output_threshold[direction]), ("low", corner.slew_lower[direction]),
                         ("high", corner.slew_upper[direction])):
        level = share * corner.vdd
        lines += [f"let {name}_{label} = -1",
                  f"if {name}_end {'gt' if direction == 'rise' else 'lt'} {level:.6g}",
                  f"meas tran {name}_{label} when v({net})={level:.6g} {direction}=1",
                  "end"]
    return lines, [f"{name}_{label}" for label in ("start", "end", "mid", "low", "high")]


def three_state_nets(netlist, cells):
    nets = []
    for instance in netlist.instances:
        for output in cells[instance.cell].outputs:
            if output.three_state is not None:
                nets.append(instance.pins[output.name])
    return nets


def circuit(netlist, cells, constraints, corner, kit, defaults):
    names = sorted({instance.cell for instance in netlist.instances})
    includes = "\n".join(f'.include "{name}.spice"' for name in names)
    sources = "\n".join(render("input_source.sp", {"pin": port}).strip() for port in netlist.inputs)
    instances = []
    for instance in netlist.instances:
        nodes = [instance.pins.get(port, port) for port in cells[instance.cell].ports]
        instances.append(f"x{instance.name} {' '.join(nodes)} {instance.cell}")
    loads = [f"c_{port} {port} 0 {constraints.loads[port]:.9g}" for port in netlist.outputs]
    loads += [f".ic v({net})={{ic_{net}}}" for net in three_state_nets(netlist, cells)]
    return render("paths.sp", {
        "design": netlist.top,
        "corner": corner.name,
        "models": kit.models(),
        "section": corner.section,
        "includes": includes,
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:g}",
        "parameters": ".param " + " ".join(f"{key}={value:g}" for key, value in defaults.items()),
        "sources": sources,
        "instances": "\n".join(instances),
        "loads": "\n".join(loads),
    })


def circuit_defaults(netlist, cells):
    values = {"tstart": TSTART_S, "ramp": 10e-12, "tpre": NO_PRIOR_S, "pre": NO_PRIOR_S}
    for port in netlist.inputs:
        values.update({f"vp_{port}": 0.0, f"v0_{port}": 0.0, f"v1_{port}": 0.0})
    for net in three_state_nets(netlist, cells):
        values[f"ic_{net}"] = 0.0
    return values


def simulate(runner, folder, design, cells, subcircuits, plans, stimuli, corner, kit):
    """Each stimulus's run and result. Stimuli that need the same part of the netlist share a deck, and the decks
    run side by side, at most the runner's workers at once."""
    groups = {}
    for index, stimulus in enumerate(stimuli):
        instances = [stage.instance for plan in plans for stage in plan.stages if stage.output_net in stimulus.nets]
        part = part_of(design.netlist, instances)
        entry = groups.setdefault(tuple(instance.name for instance in part.instances), {"part": part, "members": []})
        entry["members"].append(index)
    decks, runs = [], {}
    for entry in groups.values():
        part = entry["part"]
        names = sorted({instance.cell for instance in part.instances})
        defaults = circuit_defaults(part, cells)
        members = {instance.name for instance in part.instances}
        chosen = [plan.path.name for plan in plans if any(stage.instance in members for stage in plan.stages)]
        label = "-".join(dict.fromkeys(chosen))
        for index in entry["members"]:
            runs[index] = stimulus_run(stimuli[index], part, cells, design.constraints, corner)
        decks.append(Deck(name="paths", folder=Path(folder) / label,
                          circuit=circuit(part, cells, design.constraints, corner, kit, defaults),
                          runs=[runs[index] for index in entry["members"]],
                          files={f"{name}.spice": subcircuits[name].text() for name in names}, defaults=defaults,
                          label=f"paths {label}"))
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        found = list(pool.map(runner.run, decks))
    results = {}
    for entry, deck_results in zip(groups.values(), found, strict=True):
        for index, result in zip(entry["members"], deck_results, strict=True):
            results[index] = (runs[index], result)
    return results


@dataclass
class Simulated:
    delay: float
    stage_delays: list
    stage_slews: list
    levels: dict


def net_figures(plan, stimulus, result, corner, stop=None):
    """Crossing times and slews of the path's nets in one run, after checking that each net switched rail to rail."""
    vdd = corner.vdd
    state = " ".join(f"{port}={level}" for port, level in stimulus.levels.items() if port in plan.free)
    where = f"path {plan.path.name} {plan.edge}" + (f" ({state})" if state else "")
    figures = []
    for stage, edge in zip(plan.stages, plan.edges):
        name = f"n{stimulus.nets.index(stage.output_net)}"
        before, after = stimulus.before[stage.output_net], stimulus.after[stage.output_net]
        first = before if before is not None else 1 - after
        if abs(result[f"{name}_start"] - first * vdd) > RAIL_SHARE * vdd:
            raise PathError(f"{where}: {stage.output_net} starts at {result[f'{name}_start']:.3f} V in ngspice, "
                            f"not at its {'high' if first else 'low'} rail")
        for label, share in (("mid", corner.output_threshold[edge]), ("low", corner.slew_lower[edge]),
                             ("high", corner.slew_upper[edge])):
            if result[f"{name}_{label}"] < 0:
                within = (f" by the end of the run at {stop * 1e9:.3g} ns, {SETTLE_FACTOR:g} times OpenSTA's "
                          f"arrival and {SETTLE_S * 1e9:g} ns after the input ramp") if stop else ""
                raise PathError(f"{where}: {stage.output_net} does not cross {share:.0%} of the supply in "
                                f"ngspice{within}")
        if abs(result[f"{name}_end"] - after * vdd) > RAIL_SHARE * vdd:
            raise PathError(f"{where}: {stage.output_net} ends at {result[f'{name}_end']:.3f} V in ngspice, "
                            f"not at its {'high' if after else 'low'} rail")
        figures.append((result[f"{name}_mid"], corner.transition(abs(result[f"{name}_high"] - result[f"{name}_low"]))))
    return figures


def simulated(plan, stimulus, run, result, corner):
    t_in = input_crossing(corner, stimulus.edge, run.params["tstart"], run.params["ramp"])
    figures = net_figures(plan, stimulus, result, corner, run.stop)
    crossings = [t_in] + [crossing for crossing, _ in figures]
    delays = [later - earlier for earlier, later in zip(crossings, crossings[1:])]
    return Simulated(crossings[-1] - t_in, delays, [slew for _, slew in figures],
                     {port: stimulus.levels[port] for port in plan.free})


def slowest(found):
    """The slowest of a path's runs, as the tables keep the slowest side state."""
    if not found:
        raise PathError("no ngspice run to choose from")
    return max(found, key=lambda entry: entry.delay)


# gate

@dataclass
class Row:
    name: str
    edge: str
    end_edge: str
    sta: float
    ngspice: float
    kit: float = None
    states: int = 1
    fastest: float = None

    @property
    def error(self):
        if not self.ngspice > 0:
            raise PathError(f"path {self.name} {self.edge}: ngspice delay {self.ngspice:.6g} s is not positive")
        return self.sta / self.ngspice - 1


def gate(rows, limit=ACCURACY):
    """The worst row by the size of its error, and every row beyond the limit."""
    if not rows:
        raise PathError("no path was compared")
    worst = max(rows, key=lambda row: abs(row.error))
    return worst, [row for row in rows if abs(row.error) > limit]


# report

def tool_versions():
    done = subprocess.run(["sta", "-version"], capture_output=True, text=True, timeout=60)
    if done.returncode != 0 or not done.stdout.strip():
        raise PathError("sta -version gave no version")
    return {"OpenSTA": done.stdout.strip(), "ngspice": ngspice_version()}


def commit_text():
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              timeout=60)
        status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"], capture_output=True, text=True,
                                timeout=60)
    except FileNotFoundError:
        return "outside a git checkout"
    if head.returncode != 0:
        return "outside a git checkout"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if status.stdout.strip() else "")


def magic_version(build, cells):
    versions = set()
    for name in cells:
        first = extracted_path(build, name).read_text().splitlines()[:1]
        found = re.match(r"\* extracted by (Magic .+?) with", first[0]) if first else None
        versions.add(found[1] if found else "an unrecorded Magic version")
    return ", ".join(sorted(versions))


def own_loads(design, cells, plans, report):
    """The pin capacitance of each three-state output that OpenSTA adds to the port load it drives alone."""
    found = {}
    for plan in plans:
        for stage, timed in zip(plan.stages, report.sessions["time"][plan.key].stages):
            others = [instance for instance in design.netlist.instances if stage.output_net in instance.pins.values()]
            if (cells[stage.cell].output(stage.output).three_state is None or len(others) != 1
                    or stage.output_net not in design.constraints.loads):
                continue
            found[stage.cell.split("__")[-1], stage.output, timed.output_edge] = \
                timed.load - design.constraints.loads[stage.output_net]
    return found


def check_own_loads(added, library, source, header, tolerance=LOOKUP_TOLERANCE):
    """Each three-state output's load in OpenSTA holds its written capacitance of the same edge, as its tables'
    load index does."""
    if not added:
        raise PathError("no stage drives a port from a three-state output alone, so the own capacitance is not seen")
    for (short, pin, edge), value in added.items():
        cell = library.group("cell", next(group.name for group in library.groups("cell")
                                          if group.name.split("__")[-1] == short))
        item = cell.group("pin", pin).attribute(f"{edge}_capacitance")
        if item is None:
            raise PathError(f"{source}: {short} {pin} has no {edge}_capacitance")
        written = item.value.number(f"{pin} {edge}_capacitance", source) * header.capacitance_unit_f
        if abs(value - written) > tolerance * written:
            raise PathError(f"OpenSTA adds {value * 1e15:.4g} fF to the port load of {short} {pin} {edge}, "
                            f"not its {edge}_capacitance of {written * 1e15:.4g} fF")


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def setting_text(constraints):
    """The input transitions and loads in words, ports grouped by value."""
    def grouped(values, scale, unit):
        found = {}
        for port, value in values.items():
            found.setdefault(round(value / scale, 6), []).append(port)
        return [(f"{value:g} {unit}", ports) for value, ports in sorted(found.items())]
    slews = grouped(constraints.slews, 1e-12, "ps")
    if len(slews) == 1:
        slews = [(slews[0][0], ["every input"])]
    loads = [f"{value} on {listed(ports)}" for value, ports in grouped(constraints.loads, 1e-15, "fF")]
    return (f"an input transition of {listed([f'{value} on {listed(ports)}' for value, ports in slews])}, and loads of "
            f"{listed(loads)}")


def picoseconds(value):
    return "" if value is None else f"{value * 1e12:.1f}"


def write_report(target, context, plans, rows, stages, shares, unannotated, added, worst, misses):
    """The committed report: the run, the path delays, each path's stages, and the checks behind them."""
    corner = context["corner"]
    lines = [f"# Timed paths through the six-cell library, {corner}", ""]
    lines.append(f"Made by `{context['command']}` on {context['date']} at {context['commit']}, with OpenSTA "
                 f"{context['versions']['OpenSTA']}, {context['versions']['ngspice']} and netlists extracted by "
                 f"{context['magic']}. The library was `{context['library']}`, and the kit's `{context['kit']}` "
                 f"was timed on the same netlist for comparison. ngspice ran {context['transients']} transients in "
                 f"{context['processes']} processes ({context['cached']} runs from the cache), and the command took "
                 f"{context['seconds']:.0f} s with {context['jobs']} ngspice processes at most.")
    lines.append("")
    lines.append(f"The netlist `{context['netlist']}` is timed with the constraints of `{context['constraints']}` "
                 f"({context['setting']}) and simulated in ngspice from the extracted netlists that the library was "
                 f"measured on, with the library's input ramp and the same loads, and with no wire capacitance in "
                 f"either. Side inputs that case analysis holds keep their level, and every other side input of a path "
                 f"takes each level that keeps every stage switching the same way. A path's ngspice delay is that of "
                 f"its slowest side state, as the tables keep the slowest state. The error is OpenSTA's delay over "
                 f"ngspice's less one, and a path passes within {ACCURACY:.0%}.")
    lines.append("")
    lines.append("| path | input edge | output edge | OpenSTA ps | ngspice ps | error | side states | fastest state ps "
                 "| kit OpenSTA ps | kit error |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        kit_error = "" if row.kit is None else f"{row.kit / row.ngspice - 1:+.1%}"
        lines.append(f"| {row.name} | {row.edge} | {row.end_edge} | {picoseconds(row.sta)} | "
                     f"{picoseconds(row.ngspice)} | {row.error:+.1%} | {row.states} | {picoseconds(row.fastest)} | "
                     f"{picoseconds(row.kit)} | {kit_error} |")
    lines.append("")
    missed = ", ".join(f"{row.name} {row.edge} {row.error:+.1%}" for row in misses)
    verdict = f"FAIL ({missed})" if misses else "PASS"
    lines.append(f"Worst path: {worst.name} {worst.edge}, {worst.error:+.1%}. Gate: {verdict}.")
    lines.append("")
    lines.append("## Stages")
    lines.append("")
    lines.append("Delays run from the 50% crossing of the stage's input to that of its output. Slews are the library's "
                 "(20% to 80%, derated), at the stage's output. The ngspice figures are those of the slowest side "
                 "state, and the load is the one OpenSTA takes from Salix's library, pin capacitances included.")
    for plan in plans:
        simulated_path = stages[plan.key]
        levels = simulated_path["ngspice"].levels
        state = " ".join(f"{port}={level}" for port, level in levels.items())
        lines += ["", f"Path {plan.path.name}, {plan.path.start} {plan.edge}"
                  + (f", slowest state {state}" if levels else "") + ":", ""]
        lines.append("| stage | arc | load fF | OpenSTA ps | ngspice ps | kit ps | OpenSTA slew ps | ngspice slew ps "
                     "| kit slew ps |")
        lines.append("|---|---|---|---|---|---|---|---|---|")
        for index, stage in enumerate(simulated_path["sta"].stages):
            kit = simulated_path["kit"].stages[index]
            found = simulated_path["ngspice"]
            arc = f"{stage.input} {stage.input_edge} to {stage.output} {stage.output_edge}"
            lines.append(f"| {stage.instance} ({stage.cell.split('__')[-1]}) | {arc} | {stage.load * 1e15:.2f} | "
                         f"{picoseconds(stage.delay)} | {picoseconds(found.stage_delays[index])} | "
                         f"{picoseconds(kit.delay)} | {picoseconds(stage.slew_out)} | "
                         f"{picoseconds(found.stage_slews[index])} | {picoseconds(kit.slew_out)} |")
    lines += ["", "## Checks", ""]
    worst_share = max(abs(share) for _, share in shares.values())
    lines.append(f"Each path's delay was added up again from Salix's own table lookups (salix.liberty.lookup) at the "
                 f"input slew and load that OpenSTA reports for each stage. The sums differ from OpenSTA's delays by "
                 f"{worst_share:.1e} of the delay at most, and the bound is {LOOKUP_TOLERANCE:.0%}.")
    lines.append("")
    unread = sorted({f"{stage.instance} {stage.input} to {stage.output}" for _, stage in unannotated})
    lines.append("The SDF that `write_sdf` wrote was read back with `read_sdf` in a fresh OpenSTA session, with no "
                 "warning in either session, and every annotated stage delay agrees with the report within 1 fs, the "
                 "rounding of the SDF's six digits in ns."
                 + (f" `read_sdf` leaves the three-state enable arcs unannotated ({', '.join(unread)}), so for "
                    f"those stages the IOPATH values in the SDF text were compared with the report instead."
                    if unread else ""))
    lines.append("")
    figures = ", ".join(f"{cell} {pin} {edge} {value * 1e15:.2f} fF" for (cell, pin, edge), value in sorted(added.items()))
    lines.append(f"OpenSTA counts a three-state output's own pin capacitance in the load that its driver sees "
                 f"({figures}), on top of the port load, and each of these equals the output's written capacitance of "
                 f"the same edge. The library's tables of a three-state output are indexed by that total, so OpenSTA "
                 f"looks each such stage up at the point whose run drove the port load alone.")
    lines.append("")
    lines.append("Not covered: the disabling edge of the enable pin, whose output floats and has no 50% crossing, and "
                 "the kit's library, which is timed for comparison and not gated.")
    atomic_write(target, "\n".join(lines) + "\n")
    return Path(target)


# command

def run(corner_name, build="build", jobs=None, design_path=DESIGN, library=None, report=None, command="salix paths",
        progress=None):
    started = time.time()
    build = Path(build)
    design = read_design(design_path or DESIGN)
    library_path = Path(library) if library else build / "lib" / f"salix_pincap_lib_{corner_name}.lib"
    if not library_path.is_file():
        raise PathError(f"{library_path} is missing; make lib writes it")
    kit = find_kit()
    kit_library = kit.liberty(corner_name)

    parsed = parse_file(library_path)
    header = read_header(parsed, str(library_path))
    corner = corner_from_header(header)
    if corner.name != corner_name:
        raise PathError(f"{library_path} describes {corner.name}, not {corner_name}")

    names = sorted({instance.cell for instance in design.netlist.instances})
    for name in names:
        netlist_path = extracted_path(build, name)
        if not netlist_path.is_file():
            raise PathError(f"no extracted netlist {netlist_path}; make lib writes it")
        if netlist_path.stat().st_mtime > library_path.stat().st_mtime:
            raise PathError(f"{netlist_path} is newer than {library_path}, so the library was not measured on it; "
                            f"run make lib")
    subcircuits = {}
    for name in names:
        subcircuits.update(read_subcircuits(extracted_path(build, name), [name]))
    cells = library_cells(parsed, str(library_path), design.netlist, {name: subcircuits[name].ports for name in names})
    plans = plan_paths(design, cells)

    # OpenSTA, with Salix's library and then the kit's
    folder = build / "paths" / corner_name
    timed = read_report(run_sta(library_path, design, plans, folder / "salix.sdf"))
    check_timed(plans, timed)
    unannotated = check_readback(timed, (folder / "salix.sdf").read_text())
    shares = check_lookups(parsed, str(library_path), header, timed)
    added = own_loads(design, cells, plans, timed)
    check_own_loads(added, parsed, str(library_path), header)
    kit_timed = read_report(run_sta(kit_library, design, plans, folder / "kit.sdf"))
    check_timed(plans, kit_timed)
    check_readback(kit_timed, (folder / "kit.sdf").read_text())

    # ngspice
    arrivals = {key: entry.arrival for key, entry in timed.sessions["time"].items()}
    stimuli = list(stimuli_for(plans, design.netlist, cells, arrivals).values())
    workers = jobs or len(os.sched_getaffinity(0))
    runner = Runner(build, workers, progress=progress)
    results = simulate(runner, build / "runs" / corner_name / "paths", design, cells, subcircuits, plans, stimuli,
                       corner, kit)

    rows, stages = [], {}
    for plan in plans:
        found = []
        for levels in plan.states:
            index = next(number for number, stimulus in enumerate(stimuli) if stimulus.start == plan.path.start
                         and stimulus.edge == plan.edge and stimulus.levels == levels)
            run, result = results[index]
            found.append(simulated(plan, stimuli[index], run, result, corner))
        chosen = slowest(found)
        sta_path, kit_path = timed.sessions["time"][plan.key], kit_timed.sessions["time"][plan.key]
        rows.append(Row(plan.path.name, plan.edge, plan.end_edge, sta_path.arrival, chosen.delay, kit_path.arrival,
                        len(found), min(entry.delay for entry in found)))
        stages[plan.key] = {"sta": sta_path, "kit": kit_path, "ngspice": chosen}
    worst, misses = gate(rows)

    context = {
        "corner": corner_name, "command": command, "date": datetime.now(timezone.utc).strftime("%d %B %Y"),
        "commit": commit_text(), "versions": tool_versions(), "magic": magic_version(build, names),
        "library": library_path, "kit": f"$PDK_ROOT/{kit_library.relative_to(kit.pdk_root)}",
        "netlist": shown(design.netlist_path), "constraints": shown(design.constraints_path),
        "setting": setting_text(design.constraints),
        "transients": runner.stats["transients"], "processes": runner.stats["processes"],
        "cached": runner.stats["cached_runs"], "seconds": time.time() - started, "jobs": workers,
    }
    written = write_report(report or f"reports/timed_paths_{corner_name}.md", context, plans, rows, stages, shares,
                           unannotated, added, worst, misses)
    return rows, worst, misses, written, runner.stats, time.time() - started
