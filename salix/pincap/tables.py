import itertools
import math
from dataclasses import asdict, dataclass

from ..errors import SalixError
from ..spice.runner import Run
from .arcs import arcs as cell_arcs
from .capacitance import HISTORIES
from .decks import CLAMP, OPEN, base_params, level_echo, prior_edge, side_echo, slew_echo, step_for

# on the extracted mux4_2, S0 to X falling at the smallest load crosses 20% 0.53 ns after the ramp ends
SETTLE_S = 1e-9
# ngspice's largest step defaults to the print step, which a fast ramp makes tiny for the whole run; a limit of
# 2 ps moved delays by 0.02 and transitions by 0.07 of their allowance at most (reports/study/table_step.md)
MAX_STEP_S = 2e-12
# a grid's greatest load is near the kit's max_capacitance of the cell, where an output edge takes about 1.5 ns;
# at tt_025C_1v80 its 80% crossing came at most 2.3 ns after the end of the input ramp
SETTLE_AT_GREATEST_LOAD_S = 4e-9
DISABLE_CURRENT_SHARE = 0.1
SCREEN_TOLERANCE = 0.01
# after its prior edge the output must lie this close to its starting rail, as a share of the supply, when the
# measured edge starts; further off, the settle time was too short for that run
SETTLED_SHARE = 0.01


class TableError(SalixError):
    pass


@dataclass(frozen=True)
class OwnLoad:
    """A three-state output's own written capacitance, which the load index of its tables includes.

    OpenSTA adds the output's own pin capacitance to the load that its driver looks up, so a run at index C drives
    C less the own capacitance of the edge. The index is the grid's external loads plus the larger of the two, so
    that neither edge runs below the grid's smallest external load."""
    rise_f: float
    fall_f: float
    least_f: float

    def index(self, loads):
        return [load + max(self.rise_f, self.fall_f) for load in loads]

    def external(self, index, edge, where):
        own = self.rise_f if edge == "rise" else self.fall_f
        external = index - own
        if external < self.least_f and not math.isclose(external, self.least_f, rel_tol=1e-9):
            raise TableError(f"{where}: index {index * 1e15:.6g} fF less the own {edge} capacitance "
                             f"{own * 1e15:.6g} fF leaves {external * 1e15:.6g} fF, below the grid's smallest "
                             f"external load {self.least_f * 1e15:.6g} fF")
        return external


def input_crossing(corner, edge, tstart, ramp):
    share = corner.input_threshold[edge]
    return tstart + ramp * (share if edge == "rise" else 1 - share)


def delay_run(cell, corner, arc, case, slew, load, greatest_load=None, history="op", own=None):
    """One run of a table at load index load; the time left after each ramp grows with the load's share of the
    grid's greatest load.

    In the op history the run starts from the DC operating point. In the prior_edge history the related pin
    first makes the opposite edge, and the measured edge follows once the output has settled. A three-state
    output's tables, the disable tables apart, take own, and the run drives the index less the own capacitance."""
    if history not in HISTORIES:
        raise TableError(f"no history {history}; known: {', '.join(HISTORIES)}")
    if history == "prior_edge" and arc.timing_type != "combinational":
        raise TableError(f"{arc.name} is {arc.timing_type}, which has no prior-edge history")
    if load is not None and not (greatest_load and greatest_load >= load):
        raise TableError(f"a run at {load:.4g} F needs the grid's greatest load, got {greatest_load}")
    settle = SETTLE_S if load is None else SETTLE_S + SETTLE_AT_GREATEST_LOAD_S * load / greatest_load
    index = load
    if load is not None and next(output for output in cell.outputs if output.name == arc.output).three_state is not None:
        if own is None:
            raise TableError(f"{cell.name} {arc.name}: {arc.output} is a three-state output, and its tables need "
                             f"its own capacitance")
        where = f"{cell.name} {arc.name} {case.output_edge} tables at slew {slew * 1e12:.6g} ps"
        # ngspice echoes the load with six digits, so the load is rounded to them to let the echo match
        load = float(f"{own.external(index, case.output_edge, where):.6g}")
    params = base_params(cell, corner, case.state, moving=arc.related, edge=case.input_edge, slew=slew)
    if history == "prior_edge":
        prior_edge(params, arc.related, settle)
    echo = side_echo(cell, corner, case.state, arc.related)
    measures = level_echo([pin for pin in cell.inputs if pin != arc.related], params["tstart"])
    vdd = corner.vdd
    for output in cell.outputs:
        name = output.name
        if name != arc.output:
            params[f"cl_{name}"] = 0.0
            continue
        if arc.timing_type == "three_state_disable":
            # the driver works into a mid-rail source, so its current and not the load sets the time
            params.update({f"cl_{name}": 0.0, f"r_{name}": CLAMP, f"v0_{name}": vdd / 2, f"v1_{name}": vdd / 2,
                           f"ic_{name}": vdd / 2})
            continue
        params[f"cl_{name}"] = load
        params[f"v0_{name}"] = params[f"v1_{name}"] = case.start * vdd
        params[f"r_{name}"] = OPEN
        if output.three_state is not None:
            params[f"ic_{name}"] = (case.end if history == "prior_edge" else case.start) * vdd
    node = arc.output.lower()
    edge = case.output_edge
    direction = "rise" if case.end > case.start else "fall"
    if arc.timing_type == "three_state_disable":
        # ngspice gives a source current of zero at time zero, so the search starts at the ramp
        measures += [f"meas tran i_start find i(v_{node}) at={params['tstart'] / 2:.6g}",
                     f"let i_limit = {DISABLE_CURRENT_SHARE}*i_start",
                     f"meas tran t_out when i(v_{node})=$&i_limit cross=1 td={params['tstart']:.6g}",
                     f"let echo_clamp = @r_{node}[resistance]"]
        echo["echo_clamp"] = (CLAMP, CLAMP * 1e-6)
        results = ["t_out", "i_start"]
    else:
        measures.append(f"let echo_load = @c_{node}[capacitance]")
        echo["echo_load"] = (load, load * 1e-6)
        mid = vdd * corner.output_threshold[edge]
        low, high = vdd * corner.slew_lower[edge], vdd * corner.slew_upper[edge]
        after = f" td={params['tstart']:.6g}" if history == "prior_edge" else ""
        measures += [f"meas tran t_out when v({node})={mid:.6g} {direction}=1{after}",
                     f"meas tran t_low when v({node})={low:.6g} {direction}=1{after}",
                     f"meas tran t_high when v({node})={high:.6g} {direction}=1{after}"]
        results = ["t_out", "t_low", "t_high"]
    if history == "prior_edge":
        # history echoes
        measures += [f"meas tran echo_prior find v({arc.related}) at={params['tpre'] / 2:.6g}",
                     f"meas tran echo_settled find v({node}) at={params['tstart']:.6g}"]
        echo["echo_prior"] = (params[f"vp_{arc.related}"], 1e-3)
        echo["echo_settled"] = (case.start * vdd, SETTLED_SHARE * vdd)
    measures.append(slew_echo(arc.related, corner, case.input_edge))
    echo["echo_slew"] = (corner.threshold_time(slew), corner.threshold_time(slew) * 1e-3)
    stop = params["tstart"] + params["ramp"] + settle
    step = step_for(params["ramp"], stop)
    run = Run(params=params, step=step, stop=stop, measures=measures, results=results, echo=echo, kind="tables",
              max_step=max(step, MAX_STEP_S))
    run.t_in = input_crossing(corner, case.input_edge, params["tstart"], params["ramp"])
    run.index, run.external = index, load
    return run


def timing_values(run, result, corner):
    """Delay and transition of one run; a disable run has no transition."""
    delay = result["t_out"] - run.t_in
    if "t_high" not in result:
        return delay, None
    return delay, corner.transition(abs(result["t_high"] - result["t_low"]))


def own_for(arc, grid):
    """The own capacitance that an arc's load index includes, or None."""
    if arc.timing_type == "three_state_disable":
        return None
    return grid.get("own", {}).get(arc.output)


def loads_for(arc, grid):
    """The load index of an arc's tables: none for a disable arc, which has no load axis, the external loads of the
    grid plus the own capacitance for the other tables of a three-state output, and the grid's loads otherwise."""
    if arc.timing_type == "three_state_disable":
        return [None]
    own = own_for(arc, grid)
    return own.index(grid["load_f"]) if own is not None else grid["load_f"]


def table_run(cell, corner, arc, case, grid, slew, load):
    """A run of the tables at a point of the grid's index."""
    greatest = max(loads_for(arc, grid)) if load is not None else None
    return delay_run(cell, corner, arc, case, slew, load, greatest, own=own_for(arc, grid))


def plan(cell, corner, grid, arcs=None):
    """Every case of every arc at every grid point, with no screening."""
    jobs, runs = [], []
    for arc in arcs if arcs is not None else cell_arcs(cell):
        for number, case in enumerate(arc.cases):
            for (row, slew), (column, load) in itertools.product(enumerate(grid["slew_s"]), enumerate(loads_for(arc, grid))):
                jobs.append((arc, number, row, column))
                runs.append(table_run(cell, corner, arc, case, grid, slew, load))
    return jobs, runs


def screening_points(rows, columns):
    """Grid points of the screening pass: the four corners and the centre."""
    found = [(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1), (rows // 2, columns // 2)]
    return list(dict.fromkeys(found))


def edge_cases(arc):
    """Case numbers of each output edge of an arc."""
    found = {}
    for number, case in enumerate(arc.cases):
        found.setdefault(case.output_edge, []).append(number)
    return found


def first_plan(cell, corner, grid, arcs):
    """Whole tables where an output edge has one case, and the screening points where it has more."""
    jobs, runs = [], []
    for arc in arcs:
        slews, loads = grid["slew_s"], loads_for(arc, grid)
        whole = list(itertools.product(range(len(slews)), range(len(loads))))
        for numbers in edge_cases(arc).values():
            points = whole if len(numbers) == 1 else screening_points(len(slews), len(loads))
            for number, (row, column) in itertools.product(numbers, points):
                jobs.append((arc, number, row, column))
                runs.append(table_run(cell, corner, arc, arc.cases[number], grid, slews[row], loads[column]))
    return jobs, runs


def agree(first, second, tolerance=SCREEN_TOLERANCE):
    return all(abs(one - other) <= tolerance * max(abs(one), abs(other)) for one, other in zip(first, second, strict=True))


def screen(figures):
    """Cases to build, from each case's figures at the screening points (delays, then transitions).

    The slowest case at each figure is a candidate. Candidates that agree within 1% at every figure count as
    one, and the one that is slowest at more figures stands for them."""
    if not figures or not figures[0]:
        raise TableError("no screening figures to choose from")
    if any(len(case) != len(figures[0]) for case in figures):
        raise TableError("the cases' screening figures differ in count")
    winners = [max(range(len(figures)), key=lambda case: figures[case][index]) for index in range(len(figures[0]))]
    ranked = sorted(set(winners), key=lambda case: (-winners.count(case), case))
    kept = []
    for case in ranked:
        if not any(agree(figures[case], figures[other]) for other in kept):
            kept.append(case)
    return sorted(kept)


def choose(arcs, jobs, runs, results, corner):
    """Cases kept by the screening pass, by arc and output edge, with each case's screening figures."""
    figures = {}
    for (arc, number, row, column), run, result in zip(jobs, runs, results, strict=True):
        delay, transition = timing_values(run, result, corner)
        entry = figures.setdefault((id(arc), number), {})
        entry[row, column] = (delay, transition)
    kept, screened = {}, {}
    for arc in arcs:
        for edge, numbers in edge_cases(arc).items():
            if len(numbers) == 1:
                kept[id(arc), edge] = numbers
                continue
            rows = []
            for number in numbers:
                points = sorted(figures[id(arc), number])
                values = [figures[id(arc), number][point] for point in points]
                rows.append([delay for delay, _ in values] + [slew for _, slew in values if slew is not None])
            chosen = screen(rows)
            kept[id(arc), edge] = [numbers[index] for index in chosen]
            screened[arc.name, edge] = {"built": [_case_text(arc.cases[numbers[index]]) for index in chosen],
                                        "cases": {_case_text(arc.cases[number]): row for number, row in zip(numbers, rows)}}
    return kept, screened


def second_plan(cell, corner, grid, arcs, kept, first_jobs):
    """The rest of the table of every case that the screening pass kept."""
    done = {(id(arc), number, row, column) for arc, number, row, column in first_jobs}
    jobs, runs = [], []
    for arc in arcs:
        slews, loads = grid["slew_s"], loads_for(arc, grid)
        for edge in edge_cases(arc):
            for number in kept[id(arc), edge]:
                for row, column in itertools.product(range(len(slews)), range(len(loads))):
                    if (id(arc), number, row, column) in done:
                        continue
                    jobs.append((arc, number, row, column))
                    runs.append(table_run(cell, corner, arc, arc.cases[number], grid, slews[row], loads[column]))
    return jobs, runs


def greatest(tables):
    """Per grid point, the greatest value over the cases, and the case that gave it."""
    if not tables:
        raise TableError("no case to choose from")
    rows, columns = len(tables[0]), len(tables[0][0])
    if any(len(table) != rows or any(len(row) != columns for row in table) for table in tables):
        raise TableError("the cases' tables differ in shape")
    value = [[None] * columns for _ in range(rows)]
    chosen = [[None] * columns for _ in range(rows)]
    for row, column in itertools.product(range(rows), range(columns)):
        best = max(range(len(tables)), key=lambda number: tables[number][row][column])
        value[row][column] = tables[best][row][column]
        chosen[row][column] = best
    return value, chosen


def slowest(delays, transitions):
    """Per grid point, the slowest case of the delay, and apart from it the slowest case of the transition."""
    delay, chosen = greatest(delays)
    transition = greatest(transitions)[0] if transitions is not None else None
    return delay, transition, chosen


def collect(cell, grid, arcs, jobs, runs, results, corner, kept=None, screened=None):
    """Tables of every arc, each from the cases that were built for it (every case, without kept)."""
    raw = {}
    for (arc, number, row, column), run, result in zip(jobs, runs, results, strict=True):
        shape = (len(grid["slew_s"]), len(loads_for(arc, grid)))
        entry = raw.setdefault((id(arc), number), {"delay": _empty(shape), "transition": _empty(shape)})
        delay, transition = timing_values(run, result, corner)
        entry["delay"][row][column] = delay
        if transition is None:
            entry["transition"] = None
        else:
            entry["transition"][row][column] = transition
    built = []
    for arc in arcs:
        edges = {}
        for edge in ("rise", "fall"):
            numbers = [number for number, case in enumerate(arc.cases) if case.output_edge == edge]
            if not numbers:
                continue
            if kept is not None:
                numbers = kept[id(arc), edge]
            incomplete = [number for number in numbers if _missing(raw.get((id(arc), number)))]
            if incomplete:
                raise TableError(f"{cell.name} {arc.name} {edge}: case {_case_text(arc.cases[incomplete[0]])} "
                                 f"has no run at some grid point")
            delays = [raw[id(arc), number]["delay"] for number in numbers]
            transitions = [raw[id(arc), number]["transition"] for number in numbers]
            has_transition = all(table is not None for table in transitions)
            delay, transition, chosen = slowest(delays, transitions if has_transition else None)
            edges[edge] = {
                "delay": delay,
                "transition": transition,
                "cases": [_case_text(arc.cases[number]) for number in numbers],
                "chosen": chosen,
                "per_case": {_case_text(arc.cases[number]): raw[id(arc), number]["delay"] for number in numbers},
                "screening": (screened or {}).get((arc.name, edge)),
            }
        own = own_for(arc, grid)
        built.append({"related": arc.related, "output": arc.output, "timing_type": arc.timing_type,
                      "sense": arc.sense, "slew_s": list(grid["slew_s"]), "load_f": loads_for(arc, grid),
                      "own_f": asdict(own) if own is not None else None, "edges": edges})
    return {"arcs": built}


def _missing(entry):
    if entry is None:
        return True
    tables = [entry["delay"]] + ([entry["transition"]] if entry["transition"] is not None else [])
    return any(value is None for table in tables for row in table for value in row)


def _empty(shape):
    return [[None] * shape[1] for _ in range(shape[0])]


def _case_text(case):
    side = "&".join(f"{'' if level else '!'}{pin}" for pin, level in sorted(case.state.items()))
    return f"{case.input_edge}:{side or '1'}"
