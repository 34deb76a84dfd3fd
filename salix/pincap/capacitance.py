import itertools
from dataclasses import dataclass, field

from ..errors import SalixError
from ..spice.runner import Run
from .decks import CLAMP, OPEN, base_params, level_echo, prior_edge, side_echo, slew_echo, step_for

EDGES = ("rise", "fall")
HISTORIES = ("op", "prior_edge")


class CapacitanceError(SalixError):
    pass


@dataclass
class Point:
    pin: str
    state: dict
    edge: str
    kind: str
    sensitising: bool
    value_f: float = None
    history: str = "op"
    floating: dict = field(default_factory=dict)

    def key(self):
        return (self.pin, tuple(sorted(self.state.items())), self.edge, self.kind, self.history,
                tuple(sorted(self.floating.items())))

    def variant(self):
        """The state, edge and starting conditions, without the kind of run."""
        return (tuple(sorted(self.state.items())), self.edge, self.history, tuple(sorted(self.floating.items())))


def output_levels(cell, levels, pin, edge, history="op", floating=None):
    """Each output's level at time zero and just before the measured edge, as (initial, start).

    From the operating point, a three-state output that is off before the edge starts at the rail opposite to the
    level that it is driven to after it. After a prior edge, an output that the prior edge turned off keeps the
    level that it was driven to. An output that is off before and after takes its level from floating."""
    floating = floating or {}
    before = output_states(cell, levels, pin, 0 if edge == "rise" else 1)
    after = output_states(cell, levels, pin, 1 if edge == "rise" else 0)
    found = {}
    for output in cell.outputs:
        name = output.name
        if before[name] is None and after[name] is None and name not in floating:
            raise CapacitanceError(f"{cell.name} {name} is off before and after the {edge} of {pin} "
                                   f"in {levels}, and no starting level was given")
        if history == "op":
            start = _first(before[name], _other(after[name]), floating.get(name))
            initial = start
        else:
            initial = _first(after[name], _other(before[name]), floating.get(name))
            start = _first(before[name], initial)
        found[name] = (initial, start)
    return found


def output_states(cell, levels, pin, value):
    return {output.name: output.level(dict(levels, **{pin: value})) for output in cell.outputs}


def moves(cell, levels, pin, edge, found):
    """True when the edge drives some output away from its start level or turns its driver off."""
    before = output_states(cell, levels, pin, 0 if edge == "rise" else 1)
    after = output_states(cell, levels, pin, 1 if edge == "rise" else 0)
    return any(after[name] != start if after[name] is not None else before[name] is not None
               for name, (initial, start) in found.items())


def _other(level):
    return None if level is None else 1 - level


def _first(*levels):
    return next(level for level in levels if level is not None)


def floating_choices(cell, levels, pin):
    """Starting levels to measure for the outputs that are off whichever level pin takes."""
    low, high = output_states(cell, levels, pin, 0), output_states(cell, levels, pin, 1)
    names = [name for name in low if low[name] is None and high[name] is None]
    return [dict(zip(names, values)) for values in itertools.product((0, 1), repeat=len(names))]


def window(corner, edge, tstart, ramp):
    low, high = corner.slew_lower[edge], corner.slew_upper[edge]
    if edge == "rise":
        return tstart + ramp * low, tstart + ramp * high, (high - low) * corner.vdd
    return tstart + ramp * (1 - high), tstart + ramp * (1 - low), -(high - low) * corner.vdd


def input_run(cell, corner, setting, pin, state, edge, clamped, history="op", floating=None):
    params = base_params(cell, corner, state, moving=pin, edge=edge, slew=setting["slew_s"])
    if history == "prior_edge":
        prior_edge(params, pin)
    levels = output_levels(cell, state, pin, edge, history, floating)
    echo = side_echo(cell, corner, state, pin)
    measures = level_echo([name for name in cell.inputs if name != pin], params["tstart"])
    for output in cell.outputs:
        name = output.name
        initial, start = (level * corner.vdd for level in levels[name])
        params[f"cl_{name}"] = setting["load_f"]
        params[f"r_{name}"] = CLAMP if clamped else OPEN
        params[f"v0_{name}"] = params[f"v1_{name}"] = start
        # a clamped output follows the prior edge as the cell would drive it
        params[f"vp_{name}"] = initial if clamped else start
        if output.three_state is not None:
            params[f"ic_{name}"] = initial
        lowered = name.lower()
        measures.append(f"let echo_r_{lowered} = @r_{lowered}[resistance]")
        echo[f"echo_r_{lowered}"] = (params[f"r_{name}"], params[f"r_{name}"] * 1e-6)
    return _finish(corner, params, pin, edge, setting, measures, echo, f"v_{pin}")


def output_run(cell, corner, setting, pin, state, edge, history="op"):
    params = base_params(cell, corner, state)
    params["ramp"] = corner.ramp(setting["slew_s"], edge)
    low, high = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    params.update({f"cl_{pin}": 0.0, f"r_{pin}": CLAMP, f"vp_{pin}": low, f"v0_{pin}": low, f"v1_{pin}": high,
                   f"ic_{pin}": low})
    if history == "prior_edge":
        prior_edge(params, pin)
        params[f"ic_{pin}"] = high
    echo = side_echo(cell, corner, state, None)
    measures = level_echo(cell.inputs, params["tstart"])
    for output in cell.outputs:
        if output.name != pin:
            params[f"cl_{output.name}"] = setting["load_f"]
    return _finish(corner, params, f"n_{pin}", edge, setting, measures, echo, f"v_{pin}")


def _finish(corner, params, node, edge, setting, measures, echo, source):
    start, end, swing = window(corner, edge, params["tstart"], params["ramp"])
    stop = params["tstart"] + params["ramp"] + 20e-12
    measures = list(measures)
    # the moving node's level before any edge shows which history the run had
    measures.append(f"meas tran echo_prior find v({node}) at={params['tpre'] / 2:.6g}")
    prior = params[f"vp_{source[2:]}"]
    echo["echo_prior"] = (prior, 1e-3)
    measures.append(slew_echo(node, corner, edge))
    echo["echo_slew"] = (corner.threshold_time(setting["slew_s"]), corner.threshold_time(setting["slew_s"]) * 1e-3)
    measures.append(f"meas tran charge integ i({source.lower()}) from={start:.9g} to={end:.9g}")
    run = Run(params=params, step=step_for(params["ramp"], stop), stop=stop, measures=measures,
              results=["charge"], echo=echo, kind="capacitance")
    run.swing = swing
    return run


def plan(cell, corner, setting):
    """The capacitance points of a cell, with their runs."""
    points, runs = [], []
    for pin in cell.inputs:
        for state in cell.side_states(pin):
            sensitising = cell.sensitising(pin, state)
            for edge, history, floating in itertools.product(EDGES, HISTORIES, floating_choices(cell, state, pin)):
                levels = output_levels(cell, state, pin, edge, history, floating)
                moving = sensitising and moves(cell, state, pin, edge, levels)
                kinds = ("switching", "clamped") if moving else ("held",)
                for kind in kinds:
                    points.append(Point(pin, state, edge, kind, sensitising, history=history, floating=floating))
                    runs.append(input_run(cell, corner, setting, pin, state, edge, kind == "clamped", history,
                                          floating))
    for output in cell.outputs:
        if output.three_state is None:
            continue
        for state in cell.side_states(None):
            if output.level(state) is not None:
                continue
            for edge, history in itertools.product(EDGES, HISTORIES):
                points.append(Point(output.name, state, edge, "disabled", False, history=history))
                runs.append(output_run(cell, corner, setting, output.name, state, edge, history))
    return points, runs


def collect(cell, points, runs, results):
    for point, run, result in zip(points, runs, results, strict=True):
        value = -result["charge"] / run.swing
        if not value > 0:
            raise CapacitanceError(f"{cell.name} {point.pin} {point.edge} {point.kind} {point.history} "
                                   f"{point.state}: charge {result['charge']:.4g} C gives no positive capacitance")
        point.value_f = value
    return points
