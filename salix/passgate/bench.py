import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import SalixError, SimulationError
from ..spice.runner import Deck, Run, Runner, atomic_write, render
from .devices import DEVICES, LENGTH_UM, Device
from .fits import GENERAL_LEAST_OVERDRIVE_V, GeneralFit, Line, RegionFit, Residuals
from .sweeps import GATE_STEP_V, biases

# the threshold bench steps the gate ten times finer than the fit, and ngspice's meas interpolates between points
THRESHOLD_GATE_STEP_V = 0.001
# sources halfway between the fit's 50 mV pass-bias sources, so the line never saw them
FIRST_SOURCE_V = 0.025
SOURCE_STEP_V = 0.1
LEAST_SOURCES = 4
# V_TO is judged on the nMOS at W 1 um
ORIGIN_DEVICE = "nfet_01v8"
ORIGIN_WIDTH_UM = 1.0
# the general fit is judged on the regions' sweeps and at sources that no fit sweep used, each at two lower drain
# voltages and in the pass bias
GENERAL_SOURCES_V = (0.125, 0.425, 0.725)
GENERAL_DRAIN_SOURCE_V = (0.15, 0.6)
LEAST_POINTS = 4
ECHO_V = 1e-6


class BenchError(SalixError):
    pass


@dataclass(frozen=True)
class Setting:
    header: Path
    corner: str
    vdd: float
    temp: float
    folder: Path


def setting_from_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    found = {name: os.environ.get(name, "") for name in names}
    missing = [name for name, value in found.items() if not value.strip()]
    if missing:
        raise BenchError(f"{', '.join(missing)} must be set for the bench")
    header = Path(found["SIGNOFF_HEADER"])
    if not header.is_file():
        raise BenchError(f"SIGNOFF_HEADER {header} is missing")
    try:
        vdd, temp = float(found["SIGNOFF_VDD"]), float(found["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {found['SIGNOFF_VDD']!r} and SIGNOFF_TEMP {found['SIGNOFF_TEMP']!r} "
                         f"must be numbers") from None
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/bench")
    return Setting(header.resolve(), found["SIGNOFF_CORNER"], vdd, temp, folder)


# fits file

@dataclass
class Fitted:
    """The fits of one device and width, as the fits file gives them."""
    device: Device
    width_um: float
    line: Line
    regions: list
    general: GeneralFit
    passing: GeneralFit
    swept_sources: list

    def where(self):
        return f"{self.device.name} W {self.width_um:g} um"


def number(entry, key, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def numbers(value, count, where):
    if (not isinstance(value, list) or (count is not None and len(value) != count)
            or not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
                       for item in value)):
        raise BenchError(f"{where} is {value!r}, not {count or 'a list of'} numbers")
    return [float(item) for item in value]


def read_line(entry, where):
    fields = {key: number(entry, key, f"{where} line") for key in ("v_to", "d1", "d2", "vout0", "final_level")}
    return Line(**fields, points=numbers(entry.get("points"), None, f"{where} line points"))


def read_residuals(entry, where):
    where = f"{where} residuals"
    counts = [entry.get(key) if isinstance(entry, dict) else None for key in ("used", "judged")]
    if not all(isinstance(count, int) and not isinstance(count, bool) and count >= 0 for count in counts):
        raise BenchError(f"{where}: point counts {counts}")
    return Residuals(number(entry, "rms", where), number(entry, "worst", where), *counts)


def read_region(entry, where):
    name = entry.get("name") if isinstance(entry, dict) else None
    if not isinstance(name, str) or name.split("_")[0] not in ("high", "low"):
        raise BenchError(f"{where}: a region named {name!r}")
    where = f"{where} region {name}"
    low, high = numbers(entry.get("overdrive"), 2, f"{where} overdrive")
    if not 0 < low < high:
        raise BenchError(f"{where}: overdrive window {low:g} V to {high:g} V")
    return RegionFit(name, number(entry, "vs", where), number(entry, "vds", where), (low, high),
                     number(entry, "k_s", where), number(entry, "alpha", where),
                     read_residuals(entry.get("residuals"), where))


def read_general(entry, vdd, where, name="general"):
    where = f"{where} {name} fit"
    keys = ("c0", "c1", "c2", "lam", "kappa", "m", "sigma", "n", "tau", "beta", "phi", "vdd", "vout0")
    fields = {key: number(entry, key, where) for key in keys}
    if not math.isclose(fields["vdd"], vdd, abs_tol=1e-9):
        raise BenchError(f"{where}: vdd {fields['vdd']:g} V in a file for {vdd:g} V")
    return GeneralFit(**fields, residuals=read_residuals(entry.get("residuals"), where))


def read_fits(path, setting):
    """Every device and width of the fits file, checked against the corner that signoff runs."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; salix passgate fit writes it")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise BenchError(f"{path}: no devices")
    if data.get("corner") != setting.corner:
        raise BenchError(f"{path} is for corner {data.get('corner')!r}, signoff runs {setting.corner}")
    vdd, temp = number(data, "vdd", str(path)), number(data, "temp", str(path))
    if not (math.isclose(vdd, setting.vdd, abs_tol=1e-9) and math.isclose(temp, setting.temp, abs_tol=1e-9)):
        raise BenchError(f"{path} holds fits at {vdd:g} V, {temp:g} C; signoff runs {setting.vdd:g} V, "
                         f"{setting.temp:g} C")

    found = []
    for device in DEVICES:
        entry = data["devices"].get(device.name)
        where = f"{path}: {device.name}"
        if not isinstance(entry, dict) or not isinstance(entry.get("widths"), dict):
            raise BenchError(f"{where} is missing")
        if entry.get("model") != device.model or entry.get("polarity") != device.polarity:
            raise BenchError(f"{where} is model {entry.get('model')!r} of polarity {entry.get('polarity')!r}, "
                             f"not {device.model} of polarity {device.polarity}")
        for width in device.widths_um:
            fit = entry["widths"].get(f"{width:g}")
            here = f"{where} W {width:g} um"
            if not isinstance(fit, dict):
                raise BenchError(f"{here} is missing")
            regions = fit.get("regions")
            if not isinstance(regions, list) or not regions:
                raise BenchError(f"{here} has no regions")
            thresholds = fit.get("thresholds")
            if not isinstance(thresholds, list) or not thresholds:
                raise BenchError(f"{here} has no thresholds")
            swept = [numbers(pair, 2, f"{here} threshold")[0] for pair in thresholds]
            found.append(Fitted(device, width, read_line(fit.get("line"), here),
                                [read_region(region, here) for region in regions],
                                read_general(fit.get("general"), vdd, here),
                                read_general(fit.get("pass"), vdd, here, "pass"), swept))
    return found


# bias and decks

@dataclass(frozen=True)
class Bias:
    """Node voltages from voltages as an nMOS sees them: the pMOS mirror takes VDD less each, and its source
    carries the current out of the source supply rather than into it."""
    polarity: str
    vdd: float

    def __post_init__(self):
        if self.polarity not in ("n", "p"):
            raise BenchError(f"a device of polarity {self.polarity!r}")

    @property
    def sign(self):
        return 1 if self.polarity == "n" else -1

    @property
    def rail(self):
        return 0.0 if self.polarity == "n" else self.vdd

    def node(self, voltage):
        return self.rail + self.sign * voltage

    def current(self):
        return "vsource#branch" if self.polarity == "n" else "-vsource#branch"

    def sweep(self, first, last, step):
        """The DC line that sweeps the gate from first to last, as an nMOS sees it."""
        return f"dc vgate {self.node(first):.9g} {self.node(last):.9g} {self.sign * step:.9g}"


def make_deck(purpose, folder, device, setting, runs):
    bias = Bias(device.polarity, setting.vdd)
    circuit = render("passgate_threshold.sp", {
        "purpose": purpose, "model": device.model, "corner": setting.corner, "header": setting.header,
        "vdd": f"{setting.vdd:.9g}", "rail": f"{bias.rail:.9g}", "sign": "+" if bias.sign > 0 else "-",
        "length": f"{LENGTH_UM:g}",
    })
    return Deck(name=purpose, folder=Path(folder), circuit=circuit, runs=runs,
                defaults={"w": 1.0, "vs": 0.0, "vd": setting.vdd}, label=f"{device.name} {purpose}")


def echoes(device, bias, width_um, vs, vd):
    measures = [f"let echo_w = @m.xm.m{device.model}[w]", "let echo_vs = v(s)[0]", "let echo_vd = v(d)[0]"]
    echo = {"echo_w": (width_um * 1e-6, width_um * 1e-12), "echo_vs": (bias.node(vs), ECHO_V),
            "echo_vd": (bias.node(vd), ECHO_V)}
    return measures, echo


def deck_folder(folder, purpose, fitted):
    return Path(folder) / "salix" / purpose / f"{fitted.device.name}_w{fitted.width_um:g}"


# threshold bench

@dataclass
class ThresholdPoint:
    device: str
    width_um: float
    vout: float
    swept: float
    predicted: float

    @property
    def error_pct(self):
        return threshold_error_pct(self.swept, self.predicted)


def threshold_error_pct(swept, predicted):
    if not swept > 0:
        raise BenchError(f"a swept threshold of {swept:.6g} V, which no relative error can be taken against")
    return abs(swept - predicted) / swept * 100


def sources(final_level, swept, where):
    """The bench's source voltages below final_level, none of which the fit swept."""
    found = []
    while FIRST_SOURCE_V + len(found) * SOURCE_STEP_V < final_level - 1e-9:
        found.append(round(FIRST_SOURCE_V + len(found) * SOURCE_STEP_V, 9))
    if len(found) < LEAST_SOURCES:
        raise BenchError(f"{where}: {len(found)} source voltages below the final level {final_level:.4g} V, "
                         f"at least {LEAST_SOURCES} are needed")
    clash = [vout for vout in found if any(math.isclose(vout, used, abs_tol=1e-9) for used in swept)]
    if clash:
        raise BenchError(f"{where}: the fit swept the source voltages {clash} too")
    return found


def threshold_run(device, vdd, width_um, vout):
    bias = Bias(device.polarity, vdd)
    target = device.current_threshold(width_um)
    measures = [f"let id = {bias.current()}",
                f"meas dc gate_at_threshold_current when id={target:.9g} cross=1",
                f"let vtn = {bias.sign} * (gate_at_threshold_current - v(s)[0])"]
    extra, echo = echoes(device, bias, width_um, vout, vdd)
    return Run(params={"w": width_um, "vs": vout}, step=None, stop=None, measures=measures + extra,
               results=["vtn"], echo=echo, kind="thresholds",
               analysis=bias.sweep(0.0, vdd, THRESHOLD_GATE_STEP_V))


def measure_thresholds(device, width_um, vouts, setting, runner, folder):
    """V_TN at each source voltage, from ngspice's crossing of I_0 W/L on the fine gate sweep."""
    runs = [threshold_run(device, setting.vdd, width_um, vout) for vout in vouts]
    deck = make_deck("threshold", folder, device, setting, runs)
    try:
        results = runner.run(deck)
    except SimulationError as error:
        if "gate_at_threshold_current" not in str(error):
            raise
        raise BenchError(f"{error}; the current never reaches I_0 W/L = "
                         f"{device.current_threshold(width_um):.4g} A on the gate sweep") from None
    return [result["vtn"] for result in results]


def threshold_bench(fitted, setting, runner):
    """The line at the bench's source voltages, and V_TO at zero, of every device and width."""
    points, origins = [], []
    for entry in fitted:
        vouts = sources(entry.line.final_level, entry.swept_sources, entry.where())
        found = measure_thresholds(entry.device, entry.width_um, [0.0] + vouts, setting, runner,
                                   deck_folder(setting.folder, "threshold", entry))
        origins.append(ThresholdPoint(entry.device.name, entry.width_um, 0.0, found[0], entry.line.v_to))
        points += [ThresholdPoint(entry.device.name, entry.width_um, vout, swept, entry.line.at(vout))
                   for vout, swept in zip(vouts, found[1:])]
    return points, origins


def threshold_figures(points, origins):
    if not points:
        raise BenchError("no threshold point to judge the line on")
    origin = [point for point in origins if point.device == ORIGIN_DEVICE and point.width_um == ORIGIN_WIDTH_UM]
    if len(origin) != 1:
        raise BenchError(f"no threshold of {ORIGIN_DEVICE} W {ORIGIN_WIDTH_UM:g} um at zero source voltage")
    return {"worst_error_pct": max(point.error_pct for point in points), "vto_error_pct": origin[0].error_pct}


def threshold_table(points, origins):
    lines = ["| device | W um | Vout V | V_TN swept V | line V | error % |", "|---|---|---|---|---|---|"]
    lines += [f"| {point.device} | {point.width_um:g} | {point.vout:.3f} | {point.swept:.5f} | "
              f"{point.predicted:.5f} | {point.error_pct:.3f} |" for point in points]
    lines += ["", "V_TO of the fit against the bench at zero source voltage:", "",
              "| device | W um | V_TN swept V | V_TO fit V | error % |", "|---|---|---|---|---|"]
    lines += [f"| {point.device} | {point.width_um:g} | {point.swept:.5f} | {point.predicted:.5f} | "
              f"{point.error_pct:.3f} |" for point in origins]
    return "\n".join(lines) + "\n"


# fit bench

def fit_gates(vdd):
    """The gate voltages halfway between the fit's points."""
    half = GATE_STEP_V / 2
    count = round((vdd - 2 * half) / GATE_STEP_V) + 1
    return [round(half + index * GATE_STEP_V, 9) for index in range(count)]


def fit_run(device, vdd, width_um, vs, vd):
    bias = Bias(device.polarity, vdd)
    gates = fit_gates(vdd)
    measures = [f"let id = {bias.current()}"]
    measures += [f"let i_{index} = id[{index}]" for index in range(len(gates))]
    measures += ["let points = length(id)", "let echo_vg = v(g)[0]"]
    extra, echo = echoes(device, bias, width_um, vs, vd)
    echo.update({"points": (len(gates), 0.5), "echo_vg": (bias.node(gates[0]), ECHO_V)})
    return Run(params={"w": width_um, "vs": vs, "vd": vd}, step=None, stop=None, measures=measures + extra,
               results=[f"i_{index}" for index in range(len(gates))], echo=echo, kind="sweeps",
               analysis=bias.sweep(gates[0], gates[-1], GATE_STEP_V))


def fit_biases(entry, vdd):
    """(source, drain) voltages of the fit bench: each region's bias, then the general fit's own."""
    found = [(region.vs, round(region.vs + region.vds, 9)) for region in entry.regions]
    for vs in GENERAL_SOURCES_V:
        if vs < entry.line.final_level:
            found += [(vs, round(vs + vds, 9)) for vds in GENERAL_DRAIN_SOURCE_V] + [(vs, vdd)]
    used = biases(vdd)
    clash = [pair for pair in found[len(entry.regions):]
             if any(math.isclose(pair[0], vs, abs_tol=1e-9) and math.isclose(pair[1], vd, abs_tol=1e-9)
                    for vs, vd in used)]
    if clash:
        raise BenchError(f"{entry.where()}: the fit swept the general biases {clash} too")
    return list(dict.fromkeys(found))


def measure_sweeps(entry, setting, runner, folder):
    """Current at the offset gate points, by (source, drain) voltage."""
    pairs = fit_biases(entry, setting.vdd)
    runs = [fit_run(entry.device, setting.vdd, entry.width_um, vs, vd) for vs, vd in pairs]
    results = runner.run(make_deck("fit", folder, entry.device, setting, runs))
    count = len(fit_gates(setting.vdd))
    return {pair: [result[f"i_{index}"] for index in range(count)] for pair, result in zip(pairs, results)}


def positive(current, where):
    if not (math.isfinite(current) and current > 0):
        raise BenchError(f"{where}: a current of {current:.4g} A, which a conducting switch cannot carry")
    return current


def region_errors(region, vtn, gates, currents, where):
    """Relative errors of k_s (V_GS - V_TN)^alpha over the region's overdrive window."""
    low, high = region.overdrive
    chosen = [(vg - region.vs - vtn, current) for vg, current in zip(gates, currents)
              if low - 1e-9 <= vg - region.vs - vtn <= high + 1e-9]
    if len(chosen) < LEAST_POINTS:
        raise BenchError(f"{where}: {len(chosen)} gate points in the overdrive window, at least {LEAST_POINTS} "
                         f"are needed")
    return [region.k_s * overdrive ** region.alpha / positive(current, where) - 1 for overdrive, current in chosen]


def general_errors(entry, sweeps, gates, where, law=None):
    """Relative errors of the general fit, or of the pass fit on the pass-bias sweeps, at every swept point of its
    domain."""
    overdrive, vds, vout, measured = [], [], [], []
    for (vs, vd), currents in sweeps.items():
        if vs >= entry.line.final_level or (law is not None and vd != entry.passing.vdd):
            continue
        vtn = entry.line.at(vs)
        for vg, current in zip(gates, currents):
            if vg - vs - vtn >= GENERAL_LEAST_OVERDRIVE_V:
                overdrive.append(vg - vs - vtn)
                vds.append(vd - vs)
                vout.append(vs)
                measured.append(positive(current, where))
    if len(measured) < LEAST_POINTS:
        raise BenchError(f"{where}: {len(measured)} points in the general fit's domain")
    model = (law or entry.general).current(np.array(overdrive), np.array(vds), np.array(vout))
    if not np.all(np.isfinite(model)):
        raise BenchError(f"{where}: the general fit gives a current that is not finite")
    return list(model / np.array(measured) - 1)


def region_key(region):
    return f"{region.name.split('_')[0]}_vds{round(region.vds * 100):d}"


def rms_pct(errors):
    return math.sqrt(sum(error * error for error in errors) / len(errors)) * 100


@dataclass
class FitResult:
    device: str
    width_um: float
    fit: str
    errors: list


def fit_bench(fitted, setting, runner):
    gates = fit_gates(setting.vdd)
    found = []
    for entry in fitted:
        sweeps = measure_sweeps(entry, setting, runner, deck_folder(setting.folder, "fit", entry))
        keys = [region_key(region) for region in entry.regions]
        if len(set(keys)) != len(keys):
            raise BenchError(f"{entry.where()}: two regions share a name in {keys}")
        for key, region in zip(keys, entry.regions):
            currents = sweeps[(region.vs, round(region.vs + region.vds, 9))]
            errors = region_errors(region, entry.line.at(region.vs), gates, currents,
                                   f"{entry.where()} region {region.name}")
            found.append(FitResult(entry.device.name, entry.width_um, key, errors))
        found.append(FitResult(entry.device.name, entry.width_um, "general",
                               general_errors(entry, sweeps, gates, f"{entry.where()} general fit")))
        found.append(FitResult(entry.device.name, entry.width_um, "pass",
                               general_errors(entry, sweeps, gates, f"{entry.where()} pass fit", entry.passing)))
    return found


def fit_figures(results):
    """The rms error of each device and fit, worst over the widths."""
    figures = {}
    for device in dict.fromkeys(result.device for result in results):
        mine = [result for result in results if result.device == device]
        widths = {result.width_um for result in mine}
        for fit in dict.fromkeys(result.fit for result in mine):
            chosen = [result for result in mine if result.fit == fit]
            if {result.width_um for result in chosen} != widths:
                raise BenchError(f"{device}: fit {fit} is missing at some widths")
            figures[f"{device}_{fit}_rms_pct"] = max(rms_pct(result.errors) for result in chosen)
    return figures


def fit_table(results):
    lines = ["| device | W um | fit | points | rms % | worst % |", "|---|---|---|---|---|---|"]
    for result in results:
        worst = max(result.errors, key=abs) * 100
        lines.append(f"| {result.device} | {result.width_um:g} | {result.fit} | {len(result.errors)} | "
                     f"{rms_pct(result.errors):.2f} | {worst:+.2f} |")
    return "\n".join(lines) + "\n"


# command line

def figure_lines(figures):
    """One 'name = value' line a figure; repr keeps every digit, so that a figure just past a bar never prints as
    the bar itself."""
    return [f"{name} = {float(value)!r}" for name, value in figures.items()]


def run(bench, fits_path):
    setting = setting_from_environment()
    fitted = read_fits(fits_path, setting)
    runner = Runner(setting.folder / "salix", workers=1, cache=False)
    if bench == "threshold":
        points, origins = threshold_bench(fitted, setting, runner)
        figures, table = threshold_figures(points, origins), threshold_table(points, origins)
    else:
        results = fit_bench(fitted, setting, runner)
        figures, table = fit_figures(results), fit_table(results)
    atomic_write(setting.folder / f"{bench}.md", table)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m salix.passgate.bench")
    parser.add_argument("bench", choices=("threshold", "fit"))
    parser.add_argument("--fits", required=True)
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.bench, arguments.fits)
    except (SalixError, OSError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
