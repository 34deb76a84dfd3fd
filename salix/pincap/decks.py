from pathlib import Path

from ..spice.runner import Deck, render

OPEN = 1e12
CLAMP = 1e-3
TSTART_S = 50e-12
# without a prior edge the first breakpoints sit before tstart and move nothing
NO_PRIOR_S = 1e-12
PRIOR_SETTLE_S = 0.5e-9


def kit_preamble(corner, kit):
    return render("kit_preamble.sp", {"models": kit.models(), "section": corner.section, "temp": f"{corner.temp:g}"}).strip()


def defaults(cell):
    """Every parameter of the circuit, at the value a run gets when it does not set it."""
    values = {"tstart": TSTART_S, "ramp": 10e-12, "tpre": NO_PRIOR_S, "pre": NO_PRIOR_S}
    for pin in cell.inputs:
        values.update({f"vp_{pin}": 0.0, f"v0_{pin}": 0.0, f"v1_{pin}": 0.0})
    for output in cell.outputs:
        name = output.name
        values.update({f"cl_{name}": 0.0, f"r_{name}": OPEN, f"vp_{name}": 0.0, f"v0_{name}": 0.0, f"v1_{name}": 0.0})
        if output.three_state is not None:
            values[f"ic_{name}"] = 0.0
    return values


def circuit(cell, corner, preamble, purpose):
    inputs = "\n".join(render("input_source.sp", {"pin": pin}).strip() for pin in cell.inputs)
    outputs = []
    for output in cell.outputs:
        outputs.append(render("output_load.sp", {"pin": output.name}).strip())
        if output.three_state is not None:
            outputs.append(f".ic v({output.name})={{ic_{output.name}}}")
    return render("cell.sp", {
        "purpose": purpose,
        "cell": cell.name,
        "corner": corner.name,
        "preamble": preamble,
        "vdd": f"{corner.vdd:g}",
        "parameters": ".param " + " ".join(f"{key}={value:g}" for key, value in defaults(cell).items()),
        "inputs": inputs,
        "ports": " ".join(cell.ports),
        "outputs": "\n".join(outputs),
    })


def step_for(ramp, stop):
    return min(max(ramp / 50.0, 0.2e-12), 5e-12, stop / 200.0)


def edge_levels(edge, vdd):
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


def slew_echo(pin, corner, edge):
    """Measure the threshold-to-threshold time of the ramp that the run applied."""
    low, high = corner.level(corner.slew_lower[edge]), corner.level(corner.slew_upper[edge])
    if edge == "rise":
        return f"meas tran echo_slew trig v({pin}) val={low:.6g} rise=1 targ v({pin}) val={high:.6g} rise=1"
    return f"meas tran echo_slew trig v({pin}) val={high:.6g} fall=1 targ v({pin}) val={low:.6g} fall=1"


def level_echo(pins, tstart):
    return [f"meas tran echo_{pin} find v({pin}) at={tstart / 2:.6g}" for pin in pins]


def make_deck(name, folder, cell, corner, kit, subcircuit_text, runs, preamble=None, label=None):
    for run in runs:
        without_prior_edge(run.params)
    files = {}
    if preamble is None:
        preamble = kit_preamble(corner, kit)
        files = {"cell.spice": subcircuit_text}
    return Deck(name=name, folder=Path(folder), circuit=circuit(cell, corner, preamble, name), runs=runs,
                files=files, defaults=defaults(cell), label=label)


def base_params(cell, corner, levels, moving=None, edge=None, slew=None, tstart=TSTART_S):
    params = {"tstart": tstart, "tpre": NO_PRIOR_S, "pre": NO_PRIOR_S}
    if moving is not None:
        params["ramp"] = corner.ramp(slew, edge)
    else:
        params["ramp"] = 10e-12
    for pin in cell.inputs:
        if pin == moving:
            params[f"v0_{pin}"], params[f"v1_{pin}"] = edge_levels(edge, corner.vdd)
        else:
            params[f"v0_{pin}"] = params[f"v1_{pin}"] = levels[pin] * corner.vdd
        params[f"vp_{pin}"] = params[f"v0_{pin}"]
    return params


def without_prior_edge(params):
    """Sources that a run leaves without a level before the prior edge start at their own starting level."""
    for key in [key for key in params if key.startswith("v0_")]:
        params.setdefault(f"vp_{key[3:]}", params[key])
    return params


def prior_edge(params, source, settle=PRIOR_SETTLE_S):
    """Move source from its end level to its start level once, settle seconds before the measured edge."""
    params[f"vp_{source}"] = params[f"v1_{source}"]
    params["tpre"] = TSTART_S
    params["pre"] = params["ramp"]
    params["tstart"] = TSTART_S + params["ramp"] + settle


def side_echo(cell, corner, levels, moving):
    """Echo of each held input's level, read off the circuit."""
    expected = {}
    for pin in cell.inputs:
        if pin != moving:
            expected[f"echo_{pin}"] = (levels[pin] * corner.vdd, 1e-6)
    return expected
