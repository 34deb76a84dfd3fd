import math
from dataclasses import dataclass
from pathlib import Path

from ..errors import SalixError
from ..spice.runner import Deck, Run, render
from .devices import DIFFUSION_UM, LENGTH_UM

GATE_STEP_V = 0.01
# pass bias: the drain at VDD and the output, which is the source, from 0 past the final level
PASS_SOURCE_STEP_V = 0.05
PASS_SOURCE_LAST_V = 1.2
# the general fit adds lower drain voltages at a few source voltages
GENERAL_SOURCES_V = (0.0, 0.3, 0.6)
GENERAL_DRAIN_SOURCE_V = (0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5)
# the charges of the output node in the pass bias, read at the operating point on this grid; junction and
# overlap scale linearly with W, so two widths bracket every width between them
CHARGE_GATE_STEP_V = 0.1
CHARGE_SOURCE_STEP_V = 0.1
CHARGES = ("css", "csg", "capbs", "cgso")


class SweepError(SalixError):
    pass


@dataclass
class Sweep:
    """Drain current against gate voltage at one width, source and drain voltage, as an nMOS sees them."""
    device: str
    width_um: float
    vs: float
    vd: float
    vg: list
    current: list

    @property
    def vds(self):
        return self.vd - self.vs

    def where(self):
        return f"{self.device} W {self.width_um:g} um at source {self.vs:g} V, drain {self.vd:g} V"


def steps(first, last, step):
    count = round((last - first) / step)
    if count < 1 or not math.isclose(first + count * step, last, rel_tol=1e-9, abs_tol=1e-12):
        raise SweepError(f"{first:g} V to {last:g} V is not a whole number of {step:g} V steps")
    return [round(first + number * step, 9) for number in range(count + 1)]


def biases(vdd):
    """Every (source, drain) voltage pair of the sweeps: the pass bias first, then the general fit's."""
    found = [(vs, vdd) for vs in steps(0.0, PASS_SOURCE_LAST_V, PASS_SOURCE_STEP_V)]
    for vs in GENERAL_SOURCES_V:
        found += [(vs, round(vs + vds, 9)) for vds in GENERAL_DRAIN_SOURCE_V if vs + vds < vdd - 1e-9]
    return found


def sweep_run(device, vdd, width_um, vs, vd, step=GATE_STEP_V):
    points = len(steps(0.0, vdd, step))
    measures = [f"let id = {device.current()}"]
    measures += [f"let i_{number} = id[{number}]" for number in range(points)]
    measures += ["let points = length(id)", f"let echo_w = @{device.instance()}[w]", "let echo_vs = v(s)[0]",
                 "let echo_vd = v(d)[0]"]
    echo = {"points": (points, 0.5), "echo_w": (width_um * 1e-6, width_um * 1e-12),
            "echo_vs": (device.node(vs, vdd), 1e-6), "echo_vd": (device.node(vd, vdd), 1e-6)}
    return Run(params={"w": width_um, "vs": vs, "vd": vd}, step=None, stop=None, measures=measures,
               results=[f"i_{number}" for number in range(points)], echo=echo, kind="sweeps",
               analysis=f"dc vg 0 {vdd:g} {step:g}")


def plan(device, vdd):
    """The sweeps of a device at every width and bias, as (width, vs, vd) keys and runs."""
    keys, runs = [], []
    for width in device.widths_um:
        for vs, vd in biases(vdd):
            keys.append((width, vs, vd))
            runs.append(sweep_run(device, vdd, width, vs, vd))
    return keys, runs


def charge_run(device, vdd, width_um, vs, vgate):
    """The output node's capacitances at one bias of the pass bias: css and csg of the intrinsic source charge,
    capbs of the source junction and cgso of the gate-source overlap."""
    measures = [f"let {name} = @{device.instance()}[{name}]" for name in CHARGES]
    measures += [f"let echo_w = @{device.instance()}[w]", "let echo_vs = v(s)", "let echo_vg = v(g)"]
    echo = {"echo_w": (width_um * 1e-6, width_um * 1e-12), "echo_vs": (device.node(vs, vdd), 1e-6),
            "echo_vg": (device.node(vgate, vdd), 1e-6)}
    return Run(params={"w": width_um, "vs": vs, "vd": vdd, "vgate": vgate}, step=None, stop=None, measures=measures,
               results=list(CHARGES), echo=echo, kind="charges", analysis="op")


def charge_plan(device, vdd):
    """The charge runs of a device at its least and greatest width, as (width, vs, vgate) keys and runs."""
    keys, runs = [], []
    for width in (min(device.widths_um), max(device.widths_um)):
        for vs in steps(0.0, PASS_SOURCE_LAST_V, CHARGE_SOURCE_STEP_V):
            for vgate in steps(0.0, vdd, CHARGE_GATE_STEP_V):
                keys.append((width, vs, vgate))
                runs.append(charge_run(device, vdd, width, vs, vgate))
    return keys, runs


def make_deck(purpose, folder, device, corner, models, runs, label=None):
    circuit = render("passgate_sweep.sp", {
        "purpose": purpose, "model": device.model, "corner": corner.name, "models": models,
        "section": corner.section, "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
        "supplies": device.supplies(), "length": f"{LENGTH_UM:g}", "diffusion": f"{DIFFUSION_UM:g}",
    })
    return Deck(name=purpose, folder=Path(folder), circuit=circuit, runs=runs,
                defaults={"w": 1.0, "vd": corner.vdd, "vs": 0.0, "vgate": 0.0}, label=label or f"{device.name} {purpose}")


def collect(device, vdd, keys, results, step=GATE_STEP_V):
    gates = steps(0.0, vdd, step)
    sweeps = []
    if len(keys) != len(results):
        raise SweepError(f"{device.name}: {len(results)} sweep results for {len(keys)} sweeps")
    for (width, vs, vd), result in zip(keys, results):
        current = [result[f"i_{number}"] for number in range(len(gates))]
        sweeps.append(Sweep(device.name, width, vs, vd, list(gates), current))
    return sweeps
