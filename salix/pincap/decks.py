from pathlib import Path

from ..spice.runner import Deck, Run, render

OPEN = 1e12
CLAMP = 1e-3
NS = 1e-9
PF = 1e-12


def kit_preamble(corner, kit):
    return render("kit_preamble.sp", {"models": kit.models(), "section": corner.section, "temp": f"{corner.temp:g}"}).strip()


def circuit(cell, corner, preamble, purpose):
    inputs = "\n".join(render("input_source.sp", {"pin": pin}).strip() for pin in cell.inputs)
    outputs = []
    for output in cell.outputs:
        outputs.append(render("output_load.sp", {"pin": output.name}).strip())
        if output.three_state is not None:
            outputs.append(f".ic v({output.name})={{ic_{output.name}}}")
    defaults = []
    for pin in cell.inputs:
        defaults += [f"v0_{pin}=0", f"v1_{pin}=0"]
    for output in cell.outputs:
        defaults += [f"cl_{output.name}=0", f"r_{output.name}={OPEN:g}", f"v0_{output.name}=0", f"v1_{output.name}=0"]
        if output.three_state is not None:
            defaults.append(f"ic_{output.name}=0")
    return render("cell.sp", {
        "purpose": purpose,
        "cell": cell.name,
        "corner": corner.name,
        "preamble": preamble,
        "vdd": f"{corner.vdd:g}",
        "parameters": ".param " + " ".join(defaults),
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


def make_deck(name, folder, cell, corner, kit, subcircuit_text, runs, preamble=None):
    if preamble is None:
        return Deck(name=name, folder=Path(folder), circuit=circuit(cell, corner, kit_preamble(corner, kit), name),
                    runs=runs, files={"cell.spice": subcircuit_text})
    return Deck(name=name, folder=Path(folder), circuit=circuit(cell, corner, preamble, name), runs=runs)


def base_params(cell, corner, levels, moving=None, edge=None, slew=None, tstart=50e-12):
    params = {"tstart": tstart}
    if moving is not None:
        params["ramp"] = corner.ramp(slew, edge)
    else:
        params["ramp"] = 10e-12
    for pin in cell.inputs:
        if pin == moving:
            params[f"v0_{pin}"], params[f"v1_{pin}"] = edge_levels(edge, corner.vdd)
        else:
            params[f"v0_{pin}"] = params[f"v1_{pin}"] = levels[pin] * corner.vdd
    return params


def side_echo(cell, corner, levels, moving):
    """Echo of each held input's level, read off the circuit."""
    expected = {}
    for pin in cell.inputs:
        if pin != moving:
            expected[f"echo_{pin}"] = (levels[pin] * corner.vdd, 1e-6)
    return expected

