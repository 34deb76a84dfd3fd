import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from ..errors import SalixError
from ..kit import kit as find_kit
from ..liberty.header import read_header
from ..liberty.parser import parse_file
from ..pincap.corner import corner_from_header
from ..spice.runner import Runner, atomic_write, ngspice_version
from . import sweeps as sweep_decks
from .devices import DEVICES, DIFFUSION_UM, I0_A, LENGTH_UM
from .fits import fit_width


def corner_of(corner_name, kit):
    path = kit.liberty(corner_name)
    corner = corner_from_header(read_header(parse_file(path), str(path)))
    if corner.name != corner_name:
        raise SalixError(f"{path} describes {corner.name}, not {corner_name}")
    return corner


def results_path(build, corner_name):
    return Path(build) / "passgate" / corner_name / "fits.json"


def read_fits(path):
    path = Path(path)
    if not path.is_file():
        raise SalixError(f"{path} is missing; salix passgate fit writes it")
    try:
        data = json.loads(path.read_text())
        data["devices"]
    except (ValueError, KeyError, TypeError) as error:
        raise SalixError(f"{path}: {error!r}") from None
    return data


def measure(corner, kit, runner, folder):
    """Every sweep and charge run of every device, one ngspice process per device and corner; by device, the
    sweeps and the output node's charges."""
    def one(device):
        keys, runs = sweep_decks.plan(device, corner.vdd)
        charge_keys, charge_runs = sweep_decks.charge_plan(device, corner.vdd)

        def make(part, chunk):
            name = device.name if part is None else f"{device.name}_{part}"
            return sweep_decks.make_deck("sweeps", Path(folder) / name, device, corner, kit.models(), chunk)
        results = runner.run_parts(make, runs + charge_runs)
        return (sweep_decks.collect(device, corner.vdd, keys, results[:len(runs)]),
                charges(charge_keys, results[len(runs):]))

    with ThreadPoolExecutor(max_workers=len(DEVICES)) as pool:
        return dict(zip((device.name for device in DEVICES), pool.map(one, DEVICES)))


def charges(keys, results):
    """The charge runs as a table: widths, source and gate voltages, and each quantity by width, source and gate."""
    widths = sorted({key[0] for key in keys})
    sources = sorted({key[1] for key in keys})
    gates = sorted({key[2] for key in keys})
    found = {"widths_um": widths, "vs": sources, "vgate": gates}
    values = dict(zip(keys, results))
    for name in sweep_decks.CHARGES:
        found[name] = [[[values[width, vs, vgate][name] for vgate in gates] for vs in sources] for width in widths]
    return found


def run(corner_name, build="build", jobs=None, report=None, command="salix passgate fit"):
    started = time.time()
    kit = find_kit()
    corner = corner_of(corner_name, kit)
    runner = Runner(build, jobs or len(os.sched_getaffinity(0)))
    found = measure(corner, kit, runner, Path(build) / "runs" / corner_name / "passgate")
    data = {"corner": corner_name, "vdd": corner.vdd, "temp": corner.temp, "i0_a": I0_A, "length_um": LENGTH_UM,
            "devices": {}}
    for device in DEVICES:
        swept, charge_table = found[device.name]
        data["devices"][device.name] = {
            "model": device.model, "polarity": device.polarity, "diffusion_um": DIFFUSION_UM,
            "widths": {f"{width:g}": fit_width(swept, device, width, corner.vdd, corner.temp)
                       for width in device.widths_um},
            "charges": charge_table}
    target = results_path(build, corner_name)
    atomic_write(target, json.dumps(data, indent=1))
    context = {"command": command, "date": datetime.now(timezone.utc).strftime("%d %B %Y"),
               "ngspice": ngspice_version(), "runs": runner.stats["transients"],
               "cached": runner.stats["cached_runs"], "processes": runner.stats["processes"],
               "seconds": time.time() - started}
    written = write_report(report or f"reports/passgate_fits_{corner_name}.md", data, context)
    return data, target, written, context


def percent(value):
    return f"{value * 100:+.1f}" if value < 0 else f"{value * 100:.1f}"


def write_report(target, data, context):
    corner = data["corner"]
    lines = [f"# Switch device fits, {corner}", "",
             f"Made by `{context['command']}` on {context['date']} with {context['ngspice']} and the kit's combined "
             f"model library, {context['runs']} DC sweeps and operating points in {context['processes']} processes "
             f"({context['cached']} from the cache), {context['seconds']:.0f} s. Each device is swept in the pass "
             f"bias of the reference paper's Fig. 1 (drain at VDD, source at the output, body at ground, gate from 0 "
             f"to VDD in 10 mV steps), the pMOS in its mirror, at L {data['length_um']:g} um. V_TN is the "
             f"gate-source voltage at which the current is I_0 W/L with I_0 = {data['i0_a'] * 1e6:g} uA. Every "
             f"fit is made on every other gate point of its region and judged on the points between, and its errors "
             f"are the model's current over ngspice's less one.", ""]
    for name, entry in data["devices"].items():
        lines += [f"## {entry['model']}", "",
                  "| W um | V_TO V | d1 | d2 V | about Vout V | final level V |", "|---|---|---|---|---|---|"]
        for width, fit in entry["widths"].items():
            line = fit["line"]
            lines.append(f"| {width} | {line['v_to']:.4f} | {line['d1']:.4f} | {line['d2']:.4f} | "
                         f"{line['vout0']:.3f} | {line['final_level']:.4f} |")
        lines += ["", "Per region, I = k_s (V_GS - V_TN)^alpha:", "",
                  "| W um | region | V_DS V | V_GS - V_TN V | k_s mA/V^alpha | alpha | rms % | worst % | points fitted / judged |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for width, fit in entry["widths"].items():
            for region in fit["regions"]:
                low, high = region["overdrive"]
                errors = region["residuals"]
                lines.append(f"| {width} | {region['name'].split('_')[0]} | {region['vds']:.2f} | {low:.3f} to "
                             f"{high:.3f} | {region['k_s'] * 1e3:.4g} | {region['alpha']:.3f} | "
                             f"{errors['rms'] * 100:.1f} | {percent(errors['worst'])} | {errors['used']} / "
                             f"{errors['judged']} |")
        for key, scope in (("general", "every sweep"), ("pass", "the pass-bias sweeps")):
            lines += ["", f"{key.capitalize()} fit over {scope} at least 50 mV above the line's threshold, as "
                      f"defined in the reference manual (chapter \"Switch devices\"):", "",
                      "| W um | c0 | c1 | c2 | lambda 1/V | kappa | m | sigma | n | tau 1/V | beta | rms % | worst % | "
                      "points fitted / judged |",
                      "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
            for width, fit in entry["widths"].items():
                law = fit[key]
                errors = law["residuals"]
                lines.append(f"| {width} | {law['c0']:.3f} | {law['c1']:.3f} | {law['c2']:.3f} | {law['lam']:.3f} | "
                             f"{law['kappa']:.3f} | {law['m']:.3f} | {law['sigma']:.3f} | {law['n']:.2f} | "
                             f"{law['tau']:.3f} | {law['beta']:.3f} | {errors['rms'] * 100:.1f} | "
                             f"{percent(errors['worst'])} | {errors['used']} / {errors['judged']} |")
        lines.append("")
    atomic_write(Path(target), "\n".join(lines))
    return Path(target)
