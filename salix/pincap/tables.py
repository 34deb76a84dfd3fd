import itertools

from ..errors import SalixError
from ..spice.runner import Run
from .arcs import arcs as cell_arcs
from .decks import CLAMP, OPEN, base_params, level_echo, side_echo, slew_echo, step_for

SETTLE_S = 0.5e-9
SETTLE_S_PER_F = 4e4
DISABLE_CURRENT_SHARE = 0.1


class TableError(SalixError):
    pass


def input_crossing(corner, edge, tstart, ramp):
    share = corner.input_threshold[edge]
    return tstart + ramp * (share if edge == "rise" else 1 - share)


def delay_run(cell, corner, arc, case, slew, load):
    params = base_params(cell, corner, case.state, moving=arc.related, edge=case.input_edge, slew=slew)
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
            params[f"ic_{name}"] = case.start * vdd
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
        measures += [f"meas tran t_out when v({node})={mid:.6g} {direction}=1",
                     f"meas tran t_low when v({node})={low:.6g} {direction}=1",
                     f"meas tran t_high when v({node})={high:.6g} {direction}=1"]
        results = ["t_out", "t_low", "t_high"]
    measures.append(slew_echo(arc.related, corner, case.input_edge))
    echo["echo_slew"] = (corner.threshold_time(slew), corner.threshold_time(slew) * 1e-3)
    settle = SETTLE_S if load is None else SETTLE_S + load * SETTLE_S_PER_F
    stop = params["tstart"] + params["ramp"] + settle
    run = Run(params=params, step=step_for(params["ramp"], stop), stop=stop, measures=measures,
              results=results, echo=echo, kind="tables")
    run.t_in = input_crossing(corner, case.input_edge, params["tstart"], params["ramp"])
    return run


def timing_values(run, result, corner):
    """Delay and transition of one run; a disable run has no transition."""
    delay = result["t_out"] - run.t_in
    if "t_high" not in result:
        return delay, None
    return delay, corner.transition(abs(result["t_high"] - result["t_low"]))


def loads_for(arc, grid):
    return [None] if arc.timing_type == "three_state_disable" else grid["load_f"]


def plan(cell, corner, grid, arcs=None):
    jobs, runs = [], []
    for arc in arcs if arcs is not None else cell_arcs(cell):
        for number, case in enumerate(arc.cases):
            for (row, slew), (column, load) in itertools.product(enumerate(grid["slew_s"]), enumerate(loads_for(arc, grid))):
                jobs.append((arc, number, row, column))
                runs.append(delay_run(cell, corner, arc, case, slew, load))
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


def collect(cell, grid, arcs, jobs, runs, results, corner):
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
            }
        built.append({"related": arc.related, "output": arc.output, "timing_type": arc.timing_type,
                      "sense": arc.sense, "slew_s": list(grid["slew_s"]), "load_f": loads_for(arc, grid), "edges": edges})
    return {"arcs": built}


def _empty(shape):
    return [[None] * shape[1] for _ in range(shape[0])]


def _case_text(case):
    side = "&".join(f"{'' if level else '!'}{pin}" for pin, level in sorted(case.state.items()))
    return f"{case.input_edge}:{side or '1'}"
