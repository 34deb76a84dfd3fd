import itertools
import os
from dataclasses import dataclass
from pathlib import Path

from ..errors import SalixError
from ..liberty.header import read_header
from ..liberty.lookup import LOAD_VARIABLES, SLEW_VARIABLES, Table, find_template
from ..liberty.parser import parse_file
from ..spice.runner import Deck, Run, Runner, render
from .bench import ports_of
from .cells import cell_from_liberty
from .corner import corner_from_header

RELATIVE = 0.05
ABSOLUTE_S = 2e-12
EDGE_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TABLES = {"combinational": EDGE_TABLES, "three_state_enable": EDGE_TABLES,
          "three_state_disable": ("cell_rise", "cell_fall")}
EDGE_OF_LEVEL = {0: "fall", 1: "rise"}
TSTART_S = 0.2e-9
# the points sit at the two smallest load indices, where every edge of ebufn_4 ends well inside 1 ns
SETTLE_S = 2e-9
# on ebufn_4 a step of 1 ps moved no figure by more than 0.021 ps from its value at 0.25 ps, and took half the time
STEP_S = 1e-12
CLAMP_OHM = 1e-3
# a disabled output that no run drives gets this path to ground, so that it has an operating point
LEAK_OHM = 1e12
DISABLE_CURRENT_SHARE = 0.1
# below this, the hold source carries leakage and not a driver's current, and its 10% crossing means nothing
LEAST_HOLD_CURRENT_A = 1e-6
LEVEL_TOLERANCE_V = 1e-3
START_TOLERANCE = 0.01


class ThreeStateBenchError(SalixError):
    pass


def allowance(ngspice_s):
    return max(RELATIVE * abs(ngspice_s), ABSOLUTE_S)


def error_share(table_s, ngspice_s):
    return abs(table_s - ngspice_s) / allowance(ngspice_s)


@dataclass(frozen=True)
class Side:
    """A state of the other inputs and an edge of the moving pin in which an arc acts.

    start is the output's level before the edge, the rail opposite its end when the edge enables it. end is None
    when the edge disables the output."""
    state: tuple
    input_edge: str
    start: int
    end: int = None


@dataclass
class Point:
    table: str
    kind: str
    output: str
    pin: str
    timing_type: str
    sides: list
    slew_s: float
    index_f: float
    external_f: float
    table_s: float
    ngspice_s: float = None

    @property
    def edge(self):
        return "rise" if "rise" in self.kind else "fall"

    @property
    def purpose(self):
        return "disable" if self.timing_type == "three_state_disable" else "load"

    @property
    def share(self):
        return error_share(self.table_s, self.ngspice_s)

    def describe(self):
        where = f"{self.table} at slew {self.slew_s * 1e12:.6g} ps"
        return where if self.index_f is None else f"{where}, index {self.index_f * 1e15:.6g} fF"


def arc_of(input_edge, before, after):
    """Timing type, output edge and positive sense of one input edge, or None when the output stays."""
    if before == after:
        return None
    if before is None:
        return "three_state_enable", EDGE_OF_LEVEL[after], input_edge == "rise"
    if after is None:
        # liberty's disable rise is the output leaving low
        return "three_state_disable", EDGE_OF_LEVEL[1 - before], input_edge == "rise"
    return "combinational", EDGE_OF_LEVEL[after], input_edge == EDGE_OF_LEVEL[after]


def input_edges(cell, output, pin):
    """Every edge of pin in every state of the other inputs, with the arc it makes, where it moves output."""
    others = [name for name in cell.inputs if name != pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        for input_edge, first, last in (("rise", 0, 1), ("fall", 1, 0)):
            before = output.level(dict(state, **{pin: first}))
            after = output.level(dict(state, **{pin: last}))
            arc = arc_of(input_edge, before, after)
            if arc is not None:
                yield tuple(sorted(state.items())), input_edge, before, after, arc


def sides(cell, output, pin, timing_type, edge, sense=None):
    found = []
    for state, input_edge, before, after, (kind, output_edge, positive) in input_edges(cell, output, pin):
        if (kind, output_edge) != (timing_type, edge):
            continue
        if sense in ("positive_unate", "negative_unate") and positive != (sense == "positive_unate"):
            continue
        start = before if before is not None else 1 - after
        found.append(Side(state, input_edge, start, after))
    return found


def own_capacitance(pin_group, unit_f, source):
    own = {}
    for edge in ("rise", "fall"):
        name = f"{edge}_capacitance"
        item = pin_group.attribute(name)
        if item is None:
            raise ThreeStateBenchError(f"{source}: pin {pin_group.name} has no {name}, which its three-state tables "
                                       f"include in their load index")
        own[edge] = item.value.number(f"{pin_group.name} {name}", source) * unit_f
    return own


def read_table(library, timing, kind, name, source):
    group = timing.group(kind)
    if group is None:
        raise ThreeStateBenchError(f"{source}: there is no {name} table")
    template = find_template(library, group)
    if template is None:
        raise ThreeStateBenchError(f"{source}: {name} has no index template")
    table = Table.from_group(group, template)
    variables = (template.get("variable_1"), template.get("variable_2"))
    if timing.get("timing_type") == "three_state_disable":
        fits = variables[0] in SLEW_VARIABLES and variables[1] is None and table.axis_2 is None
        shape = "a slew axis alone"
    else:
        fits = variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES and table.axis_2 is not None
        shape = "slew then load"
    if not fits or table.axis_1 is None:
        raise ThreeStateBenchError(f"{source}: {name} is indexed by {variables}, not {shape}")
    return table


def table_points(table, name):
    """A grid point of a table and one between grid points on each axis, as (slew, index) in library units."""
    slews = table.axis_1
    if len(slews) < 2 or (table.axis_2 is not None and len(table.axis_2) < 2):
        raise ThreeStateBenchError(f"{name} needs two points on each axis")
    middle = len(slews) // 2
    between = 0.5 * (slews[middle - 1] + slews[middle])
    if table.axis_2 is None:
        return [(slews[middle], None), (between, None)]
    loads = table.axis_2
    return [(slews[middle], loads[0]), (between, loads[0]), (slews[middle], 0.5 * (loads[0] + loads[1]))]


def three_state_pins(group):
    return [pin for pin in group.groups("pin") if pin.get("three_state") is not None]


def plan(library, group, cell, header, source):
    """Every point of every three-state table of the cell, with the side states that each point runs."""
    points = []
    for pin_group in three_state_pins(group):
        output = cell.output(pin_group.name)
        own = own_capacitance(pin_group, header.capacitance_unit_f, source)
        implied = {(pin, arc[0]) for pin in cell.inputs for *_, arc in input_edges(cell, output, pin)}
        written = set()
        for timing in pin_group.groups("timing"):
            timing_type = timing.get("timing_type", "combinational")
            if timing_type not in TABLES:
                raise ThreeStateBenchError(f"{source}: {cell.name} {output.name} has a {timing_type} arc, which "
                                           f"the three-state bench cannot judge")
            if timing.get("when") is not None:
                raise ThreeStateBenchError(f"{source}: {cell.name} {output.name} has a {timing_type} arc with a "
                                           f"when condition, which the three-state bench cannot judge")
            related = (timing.get("related_pin") or "").split()
            if not related:
                raise ThreeStateBenchError(f"{source}: {cell.name} {output.name} has a {timing_type} arc without "
                                           f"a related_pin")
            for pin in related:
                if pin not in cell.inputs:
                    raise ThreeStateBenchError(f"{source}: {cell.name} has no input {pin}")
                written.add((pin, timing_type))
                for kind in TABLES[timing_type]:
                    points += table_plan(library, timing, kind, cell, output, pin, own, header, source)
        missing = sorted(implied - written)
        if missing:
            pin, timing_type = missing[0]
            raise ThreeStateBenchError(f"{source}: {cell.name} {output.name} has no {timing_type} tables from {pin}, "
                                       f"though its function makes that arc")
    return points


def table_plan(library, timing, kind, cell, output, pin, own, header, source):
    timing_type = timing.get("timing_type", "combinational")
    name = f"{pin} to {output.name} {timing_type} {kind}"
    table = read_table(library, timing, kind, name, source)
    edge = "rise" if "rise" in kind else "fall"
    found = sides(cell, output, pin, timing_type, edge, timing.get("timing_sense"))
    if not found:
        raise ThreeStateBenchError(f"{source}: {name}: no state of the other inputs moves {output.name} so")
    points = []
    for slew, index in table_points(table, name):
        value = table.lookup(slew, index) if index is not None else table.lookup(slew)
        slew_s = slew * header.time_unit_s
        index_f = external_f = None
        if index is not None:
            index_f = index * header.capacitance_unit_f
            external_f = index_f - own[edge]
        point = Point(name, kind, output.name, pin, timing_type, found, slew_s, index_f, external_f,
                      value * header.time_unit_s)
        if external_f is not None and external_f < 0:
            raise ThreeStateBenchError(f"{source}: {point.describe()}: the index less the own {edge} capacitance "
                                       f"{own[edge] * 1e15:.6g} fF leaves an external load of "
                                       f"{external_f * 1e15:.6g} fF, below zero")
        points.append(point)
    return points


def node(name):
    return name.lower()


def make_run(cell, corner, output, pin, side, slew_s, external_f=None):
    """One run of an edge of pin in a side state, into external_f or, for a disable, into the hold source."""
    vdd = corner.vdd
    ramp = corner.ramp(slew_s, side.input_edge)
    params = {"tstart": TSTART_S, "ramp": ramp}
    levels = dict(side.state)
    measures, echo = [], {}

    # inputs
    for name in cell.inputs:
        if name == pin:
            first, last = (0, 1) if side.input_edge == "rise" else (1, 0)
        else:
            first = last = levels[name]
        params[f"v0_{node(name)}"], params[f"v1_{node(name)}"] = first * vdd, last * vdd
        measures.append(f"meas tran echo_{node(name)} find v({name}) at={TSTART_S / 2:.6g}")
        echo[f"echo_{node(name)}"] = (first * vdd, LEVEL_TOLERANCE_V)
    low, high = vdd * corner.slew_lower[side.input_edge], vdd * corner.slew_upper[side.input_edge]
    first, last = (low, high) if side.input_edge == "rise" else (high, low)
    measures += [f"meas tran echo_slew trig v({pin}) val={first:.6g} {side.input_edge}=1 "
                 f"targ v({pin}) val={last:.6g} {side.input_edge}=1",
                 f"meas tran t_in when v({pin})={vdd * corner.input_threshold[side.input_edge]:.6g} "
                 f"{side.input_edge}=1"]
    echo["echo_slew"] = (corner.threshold_time(slew_s), corner.threshold_time(slew_s) * 1e-3)

    # output
    name = output.name
    if side.end is None:
        measures += [f"meas tran echo_hold find v({name}) at={TSTART_S / 2:.6g}",
                     f"meas tran i_start find i(vhold_{node(name)}) at={TSTART_S / 2:.6g}",
                     f"let i_limit = {DISABLE_CURRENT_SHARE}*i_start",
                     f"meas tran t_out when i(vhold_{node(name)})=$&i_limit cross=1 td={TSTART_S:.6g}"]
        echo["echo_hold"] = (vdd / 2, LEVEL_TOLERANCE_V)
        results = ["t_in", "t_out", "i_start"]
    else:
        edge = EDGE_OF_LEVEL[side.end]
        params[f"cl_{node(name)}"] = external_f
        params[f"ic_{node(name)}"] = side.start * vdd
        measures += [f"let echo_load = @cload_{node(name)}[capacitance]",
                     f"meas tran echo_start find v({name}) at={TSTART_S / 2:.6g}"]
        # ngspice prints six digits of the echo
        echo["echo_load"] = (external_f, max(external_f * 1e-5, 1e-21))
        echo["echo_start"] = (side.start * vdd, START_TOLERANCE * vdd)
        for result, share in (("t_out", corner.output_threshold[edge]), ("t_low", corner.slew_lower[edge]),
                              ("t_high", corner.slew_upper[edge])):
            measures.append(f"meas tran {result} when v({name})={vdd * share:.6g} {edge}=1 td={TSTART_S:.6g}")
        results = ["t_in", "t_out", "t_low", "t_high"]

    stop = TSTART_S + ramp + SETTLE_S
    return Run(params=params, step=STEP_S, stop=stop, measures=measures, results=results, echo=echo,
               kind="three-state", max_step=STEP_S)


def make_deck(cell, corner, output, purpose, runs, header_path, netlist, folder):
    defaults = {"tstart": TSTART_S, "ramp": 10e-12}
    inputs = []
    for name in cell.inputs:
        key = node(name)
        defaults.update({f"v0_{key}": 0.0, f"v1_{key}": 0.0})
        inputs.append(f"vin_{key} {name} 0 pwl(0 {{v0_{key}}} {{tstart}} {{v0_{key}}} {{tstart+ramp}} {{v1_{key}}})")
    outputs = []
    for other in cell.outputs:
        key = node(other.name)
        if other.name != output.name:
            outputs.append(f"rleak_{key} {other.name} 0 {LEAK_OHM:g}")
        elif purpose == "disable":
            outputs += [f"rhold_{key} {other.name} nhold_{key} {CLAMP_OHM:g}",
                        f"vhold_{key} nhold_{key} 0 {corner.vdd / 2:g}"]
        else:
            defaults.update({f"cl_{key}": 0.0, f"ic_{key}": 0.0})
            outputs += [f"cload_{key} {other.name} 0 {{cl_{key}}}", f".ic v({other.name})={{ic_{key}}}"]
    circuit = render("three_state_bench.sp", {
        "purpose": purpose,
        "cell": cell.name,
        "corner": corner.name,
        "header": Path(header_path).resolve(),
        "netlist": Path(netlist).resolve(),
        "parameters": ".param " + " ".join(f"{key}={value:g}" for key, value in defaults.items()),
        "vdd": f"{corner.vdd:g}",
        "inputs": "\n".join(inputs),
        "ports": " ".join(cell.ports),
        "outputs": "\n".join(outputs),
    })
    return Deck(name=f"three_state_{purpose}", folder=Path(folder), circuit=circuit, runs=runs, defaults=defaults,
                label=f"{cell.name} three-state {purpose}")


def run_key(point, side):
    return point.output, point.purpose, point.pin, side, point.slew_s, point.external_f


def simulate(points, cell, corner, header_path, netlist, folder):
    """Fill in each point's ngspice value, the largest over its side states."""
    planned = {}
    for point in points:
        for side in point.sides:
            key = run_key(point, side)
            if key not in planned:
                planned[key] = make_run(cell, corner, cell.output(point.output), point.pin, side, point.slew_s,
                                        point.external_f)
    runner = Runner(folder, workers=1, cache=False)
    results = {}
    for output, purpose in dict.fromkeys((point.output, point.purpose) for point in points):
        keys = [key for key in planned if key[:2] == (output, purpose)]
        deck = make_deck(cell, corner, cell.output(output), purpose, [planned[key] for key in keys], header_path,
                         netlist, Path(folder) / f"{node(output)}_{purpose}")
        found = runner.run(deck)
        if len(found) != len(keys):
            raise ThreeStateBenchError(f"{cell.name} {output} {purpose} deck gave {len(found)} results for "
                                       f"{len(keys)} runs")
        results.update(zip(keys, found))
    for point in points:
        values = []
        for side in point.sides:
            values.append(point_value(point, side, results[run_key(point, side)], corner))
        point.ngspice_s = max(values)
    return points


def point_value(point, side, result, corner):
    where = f"{point.describe()}, side state {dict(side.state)} with {point.pin} {side.input_edge}"
    needed = ("t_in", "t_out", "i_start") if point.purpose == "disable" else ("t_in", "t_out", "t_low", "t_high")
    missing = [name for name in needed if name not in result]
    if missing:
        raise ThreeStateBenchError(f"{where}: the run gave no {missing[0]}")
    if point.purpose == "disable" and not abs(result["i_start"]) >= LEAST_HOLD_CURRENT_A:
        raise ThreeStateBenchError(f"{where}: the hold source carried {result['i_start']:.3g} A before the edge, "
                                   f"so the driver was not on")
    if point.kind.startswith("cell_"):
        return result["t_out"] - result["t_in"]
    return corner.transition(abs(result["t_high"] - result["t_low"]))


def worst(points):
    return max(points, key=lambda point: point.share)


def report(points):
    lines = ["| table | slew ps | index fF | external fF | table ps | ngspice ps | share |",
             "|---|---|---|---|---|---|---|"]
    for point in points:
        index = "-" if point.index_f is None else f"{point.index_f * 1e15:.4f}"
        external = "-" if point.external_f is None else f"{point.external_f * 1e15:.4f}"
        lines.append(f"| {point.table} | {point.slew_s * 1e12:.2f} | {index} | {external} | "
                     f"{point.table_s * 1e12:.3f} | {point.ngspice_s * 1e12:.3f} | {point.share:.3f} |")
    lines += ["", f"Worst: {worst(points).describe()}, share {worst(points).share:.3f}."]
    return "\n".join(lines) + "\n"


@dataclass
class Prepared:
    cell: object
    corner: object
    header_path: str
    netlist: str
    points: list


def prepare(cell_name, liberty):
    """The points of the cell's three-state tables, read before any run so that a bad library fails at once, or None
    when the cell has no three-state output."""
    library = parse_file(liberty)
    group = library.group("cell", cell_name)
    if group is None:
        raise ThreeStateBenchError(f"{liberty} has no cell {cell_name}")
    if not three_state_pins(group):
        return None
    settings = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")}
    missing = [name for name, setting in settings.items() if not setting]
    if missing:
        raise ThreeStateBenchError(f"{', '.join(missing)} must be set for the three-state bench")
    header_path, netlist, wanted = settings.values()

    header = read_header(library, str(liberty))
    corner = corner_from_header(header)
    if corner.name != wanted:
        raise ThreeStateBenchError(f"{liberty} is for {corner.name}, signoff asks for {wanted}")
    cell = cell_from_liberty(group, ports_of(netlist, cell_name))
    return Prepared(cell, corner, header_path, netlist, plan(library, group, cell, header, str(liberty)))


def measure(prepared, folder):
    """The worst share over the prepared points, each simulated again."""
    points = simulate(prepared.points, prepared.cell, prepared.corner, prepared.header_path, prepared.netlist,
                      Path(folder) / "three_state")
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "three_state.md").write_text(report(points))
    return worst(points).share


def run(cell_name, liberty, folder):
    """The worst share over the points of the cell's three-state tables, or None when it has no three-state output."""
    prepared = prepare(cell_name, liberty)
    return None if prepared is None else measure(prepared, folder)
