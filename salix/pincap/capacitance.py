from dataclasses import dataclass

from ..errors import SalixError
from .decks import CLAMP, OPEN, Run, base_params, level_echo, make_deck, side_echo, slew_echo, step_for

EDGES = ("rise", "fall")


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

    def key(self):
        return (self.pin, tuple(sorted(self.state.items())), self.edge, self.kind)


def start_levels(cell, levels, pin, edge):
    """Each output's level before the edge; a floating output starts at the rail it is not driven to."""
    before = dict(levels, **{pin: 0 if edge == "rise" else 1})
    after = dict(levels, **{pin: 1 if edge == "rise" else 0})
    found = {}
    for output in cell.outputs:
        start, end = output.level(before), output.level(after)
        if start is None:
            start = 1 - end if end is not None else 0
        found[output.name] = start
    return found


def window(corner, edge, tstart, ramp):
    low, high = corner.slew_lower[edge], corner.slew_upper[edge]
    if edge == "rise":
        return tstart + ramp * low, tstart + ramp * high, (high - low) * corner.vdd
    return tstart + ramp * (1 - high), tstart + ramp * (1 - low), -(high - low) * corner.vdd


def input_run(cell, corner, setting, pin, state, edge, clamped):
    params = base_params(cell, corner, state, moving=pin, edge=edge, slew=setting["slew_s"])
    starts = start_levels(cell, state, pin, edge)
    echo = side_echo(cell, corner, state, pin)
    measures = level_echo([name for name in cell.inputs if name != pin], params["tstart"])
    for output in cell.outputs:
        level = starts[output.name] * corner.vdd
        params[f"cl_{output.name}"] = setting["load_f"]
        params[f"r_{output.name}"] = CLAMP if clamped else OPEN
        params[f"v0_{output.name}"] = params[f"v1_{output.name}"] = level
        if output.three_state is not None:
            params[f"ic_{output.name}"] = level
        name = output.name.lower()
        measures.append(f"let echo_r_{name} = @r_{name}[resistance]")
        echo[f"echo_r_{name}"] = (params[f"r_{output.name}"], params[f"r_{output.name}"] * 1e-6)
    return _finish(corner, params, pin, edge, setting, measures, echo, f"v_{pin}")


def output_run(cell, corner, setting, pin, state, edge):
    params = base_params(cell, corner, state)
    params["ramp"] = corner.ramp(setting["slew_s"], edge)
    echo = side_echo(cell, corner, state, None)
    measures = level_echo(cell.inputs, params["tstart"])
    for output in cell.outputs:
        if output.name == pin:
            low, high = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
            params.update({f"cl_{pin}": 0.0, f"r_{pin}": CLAMP, f"v0_{pin}": low, f"v1_{pin}": high, f"ic_{pin}": low})
        else:
            params[f"cl_{output.name}"] = setting["load_f"]
    return _finish(corner, params, f"n_{pin}", edge, setting, measures, echo, f"v_{pin}")


def _finish(corner, params, node, edge, setting, measures, echo, source):
    start, end, swing = window(corner, edge, params["tstart"], params["ramp"])
    stop = params["tstart"] + params["ramp"] + 20e-12
    measures = list(measures)
    measures.append(slew_echo(node, corner, edge))
    echo["echo_slew"] = (setting["slew_s"], setting["slew_s"] * 1e-3)
    measures.append(f"meas tran charge integ i({source.lower()}) from={start:.9g} to={end:.9g}")
    run = Run(params=params, step=step_for(params["ramp"], stop), stop=stop, measures=measures,
              results=["charge"], echo=echo)
    run.swing = swing
    return run


def plan(cell, corner, setting):
    """The capacitance points of a cell, with their runs."""
    points, runs = [], []
    for pin in cell.inputs:
        for state in cell.side_states(pin):
            sensitising = cell.sensitising(pin, state)
            for edge in EDGES:
                points.append(Point(pin, state, edge, "switching" if sensitising else "held", sensitising))
                runs.append(input_run(cell, corner, setting, pin, state, edge, clamped=False))
                if sensitising:
                    points.append(Point(pin, state, edge, "clamped", sensitising))
                    runs.append(input_run(cell, corner, setting, pin, state, edge, clamped=True))
    for output in cell.outputs:
        if output.three_state is None:
            continue
        for state in cell.side_states(None):
            if output.level(state) is not None:
                continue
            for edge in EDGES:
                points.append(Point(output.name, state, edge, "disabled", False))
                runs.append(output_run(cell, corner, setting, output.name, state, edge))
    return points, runs


def measure(runner, cell, corner, kit, subcircuit_text, setting, folder):
    points, runs = plan(cell, corner, setting)
    deck = make_deck("capacitance", folder, cell, corner, kit, subcircuit_text, runs)
    results = runner.run(deck)
    for point, run, result in zip(points, runs, results):
        value = -result["charge"] / run.swing
        if not value > 0:
            raise CapacitanceError(f"{cell.name} {point.pin} {point.edge} {point.kind} {point.state}: "
                                   f"charge {result['charge']:.4g} C gives no positive capacitance")
        point.value_f = value
    return points
