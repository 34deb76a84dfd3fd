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
from . import points as unseen
from .devices import DEVICES, LENGTH_UM, Device
from .devices import device as find_device
from .fits import GENERAL_LEAST_OVERDRIVE_V, GeneralFit, Line, RegionFit, Residuals
from .model import load_model
from .points import Point
from .sweeps import GATE_STEP_V, biases
from .validate import CLASSES, Measured, class_of, loaded_switch, plateau_ratio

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


def load_fits(path, setting):
    """The fits file as it stands, checked against the corner that signoff runs."""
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
    return data


def read_fits(path, setting):
    """Every device and width of the fits file, checked against the corner that signoff runs."""
    path = Path(path)
    data = load_fits(path, setting)
    vdd = float(data["vdd"])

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


# waveform bench

# a draw of unseen points of the bench's own, apart from the validation's committed seed
WAVEFORM_SEED = 20270111
WAVEFORM_COUNT = 20
WAVEFORM_VARIANT = "numerical"
GATE_WAIT_S = 20e-12
# the stop time owes nothing to the model under test: after the ramp, TAIL_SPANS times the time that I_0 W/L takes
# to charge the load, and a bound on the node's own capacitance, by TAIL_V. On the bench's points ngspice reached
# I_0 W/L within 26% of that time after the ramp.
TAIL_V = 0.1
TAIL_SPANS = 2
OWN_BOUND_F_PER_UM = 2e-15
WAVE_STEPS = 2000
WAVE_FILE = "wave_{name}.txt"
ECHO_START_V = 1e-3

# bounds, which the domain file must have judged its classes by
DELAY_SHARE = 0.05
DELAY_FLOOR_S = 2e-12
CHARGE_SHARE = 0.05
CHARGE_FLOOR_F = 0.05e-15
NEAR_HALF_SHARE = 0.05
# where only one of the model and ngspice crosses 50% of VDD, the delay share prints as this
MISMATCH_SHARE = 1000.0


def waveform_points():
    return unseen.draw(seed=WAVEFORM_SEED, count=WAVEFORM_COUNT)


def read_domain(path, setting):
    """The classes that the validation found out of the gated variant's domain."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; salix passgate validate writes it")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise BenchError(f"{path} holds no domain")
    for key, wanted in (("corner", setting.corner), ("device", unseen.DEVICE), ("variant", WAVEFORM_VARIANT)):
        if data.get(key) != wanted:
            raise BenchError(f"{path} is for {key} {data.get(key)!r}, the bench judges {wanted}")
    bounds = data.get("bounds")
    for key, wanted in (("delay_share", DELAY_SHARE), ("delay_floor_s", DELAY_FLOOR_S),
                        ("charge_share", CHARGE_SHARE), ("charge_floor_f", CHARGE_FLOOR_F)):
        found = number(bounds, key, f"{path} bounds")
        if not math.isclose(found, wanted, rel_tol=1e-9):
            raise BenchError(f"{path} judged its classes by {key} {found:g}, the bench by {wanted:g}")
    classes = data.get("classes")
    sides = [classes.get(side) if isinstance(classes, dict) else None for side in ("in", "out", "empty")]
    if not all(isinstance(side, dict) for side in sides):
        raise BenchError(f"{path}: classes must hold in, out and empty")
    listed = [name for side in sides for name in side]
    if sorted(listed) != sorted(CLASSES):
        raise BenchError(f"{path} lists the classes {sorted(listed)}, the validation has {sorted(CLASSES)}")
    return set(sides[1])


def diffusion_of(data, path):
    entry = data["devices"].get(unseen.DEVICE)
    value = entry.get("diffusion_um") if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise BenchError(f"{path}: {unseen.DEVICE} has a diffusion of {value!r} um")
    return float(value)


def rounded_up(value):
    """value up to three significant digits."""
    scale = 10 ** (math.floor(math.log10(value)) - 2)
    return math.ceil(value / scale - 1e-9) * scale


def wave_stop(point, threshold_a):
    """The run's time step and its stop, a whole number of steps, so that ngspice has no sliver of a step left at
    the stop time."""
    tail = (point.load_f + OWN_BOUND_F_PER_UM * point.width_um) * TAIL_V / threshold_a
    step = rounded_up((GATE_WAIT_S + point.tau_s + TAIL_SPANS * tail) / WAVE_STEPS)
    return step, step * WAVE_STEPS


def wave_file(point):
    return WAVE_FILE.format(name=point.name)


def wave_run(point, switch, vdd, diffusion_um):
    instance = switch.instance()
    step, stop = wave_stop(point, switch.current_threshold(point.width_um))
    measures = ["set wr_singlescale", "set wr_vecnames", f"wrdata {wave_file(point)} v(g) v(c) @{instance}[id]",
                "let points = length(time)",
                f"meas tran echo_ramp when v(g)={vdd / 2:.9g} rise=1",
                "let echo_start = v(c)[0]",
                f"let echo_w = @{instance}[w]",
                f"let echo_as = @{instance}[as]",
                "let echo_load = @cl[capacitance]"]
    area = point.width_um * diffusion_um * 1e-12
    echo = {"echo_ramp": (GATE_WAIT_S + point.tau_s / 2, 1e-15 + 1e-6 * point.tau_s),
            "echo_start": (0.0, ECHO_START_V), "echo_w": (point.width_um * 1e-6, point.width_um * 1e-12),
            "echo_as": (area, area * 1e-6), "echo_load": (point.load_f, point.load_f * 1e-9)}
    return Run(params={"w": point.width_um, "cload": point.load_f, "tau": point.tau_s}, step=step, stop=stop,
               measures=measures, results=["points"], echo=echo, kind="waveform", max_step=step)


def wave_deck(folder, switch, setting, diffusion_um, runs):
    circuit = render("passgate_waveform_bench.sp", {
        "model": switch.model, "corner": setting.corner, "header": setting.header, "vdd": f"{setting.vdd:.9g}",
        "instance": switch.instance(), "wait": f"{GATE_WAIT_S:.9g}", "length": f"{LENGTH_UM:g}",
        "diffusion": f"{diffusion_um:g}",
    })
    return Deck(name="waveform", folder=Path(folder), circuit=circuit, runs=runs,
                defaults={"w": 1.0, "cload": 10e-15, "tau": 1e-10}, label=f"{switch.name} waveform")


@dataclass
class Trace:
    times: np.ndarray
    gate: np.ndarray
    output: np.ndarray
    current: np.ndarray


def read_trace(path, count, instance, where):
    """ngspice's time points of one run: time, gate, output and channel current."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{where}: ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    header = ["time", "v(g)", "v(c)", f"@{instance}[id]"]
    if not lines or lines[0].split() != header:
        raise BenchError(f"{where}: {path} does not start with the columns {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{where}: {path} line {number} is {line.strip()!r}")
        rows.append(values)
    if len(rows) != count:
        raise BenchError(f"{where}: {path} holds {len(rows)} time points, ngspice took {count:g}")
    times, gate, output, current = np.array(rows).T
    if len(rows) < 2 or times[0] != 0 or not np.all(np.diff(times) > 0):
        raise BenchError(f"{where}: the times of {path} do not rise from 0")
    return Trace(times, gate, output, current)


def first_rise(times, values, level):
    """The first time at which values reach level, between the time points around it; None when they never do."""
    above = np.nonzero(values >= level)[0]
    if not len(above):
        return None
    later = above[0]
    if later == 0:
        return float(times[0])
    before = later - 1
    share = (level - values[before]) / (values[later] - values[before])
    return float(times[before] + share * (times[later] - times[before]))


def first_fall(times, current, target, start):
    """The first time from start on at which the current is at or below target, between the time points around it
    in log current; None when it never is."""
    if np.interp(start, times, current) <= target:
        return float(start)
    below = np.nonzero((times > start) & (current <= target))[0]
    if not len(below):
        return None
    later = below[0]
    before = later - 1
    high, low = current[before], current[later]
    if low > 0:
        share = (math.log(high) - math.log(target)) / (math.log(high) - math.log(low))
    else:
        share = (high - target) / (high - low)
    return max(float(start), float(times[before] + share * (times[later] - times[before])))


def integral(times, values, first, last):
    """The trapezoidal integral of values from first to last, exact for values linear between time points."""
    def area(time):
        index = int(np.clip(np.searchsorted(times, time, side="right") - 1, 0, len(times) - 2))
        span = times[index + 1] - times[index]
        slope = (values[index + 1] - values[index]) / span
        into = time - times[index]
        before = np.sum(np.diff(times[:index + 1]) * (values[1:index + 1] + values[:index]) / 2)
        return before + values[index] * into + slope * into * into / 2
    return float(area(last) - area(first))


def measure_wave(trace, point, vdd, threshold_a, where):
    times = trace.times
    if abs(trace.output[0]) > ECHO_START_V:
        raise BenchError(f"{where}: V(C) starts at {trace.output[0]:.4g} V")
    gate_half = first_rise(times, trace.gate, vdd / 2)
    if gate_half is None:
        raise BenchError(f"{where}: the gate never reaches 50% of VDD")
    final_time = first_fall(times, trace.current, threshold_a, GATE_WAIT_S + point.tau_s)
    if final_time is None:
        raise BenchError(f"{where}: the channel current never falls to I_0 W/L = {threshold_a:.4g} A after the ramp, "
                         f"up to the stop at {times[-1]:.4g} s")
    final_level = float(np.interp(final_time, times, trace.output))
    if not 0 < final_level < vdd:
        raise BenchError(f"{where}: a final level of {final_level:.4g} V")
    half_time = first_rise(times, trace.output, final_level / 2)
    if half_time is None or not GATE_WAIT_S < half_time <= final_time:
        raise BenchError(f"{where}: V(C) reaches half its final level at {half_time!r} s, the final-level time is "
                         f"{final_time:.4g} s")
    output_half = first_rise(times, trace.output, vdd / 2)
    delay = output_half - gate_half if output_half is not None and output_half <= final_time else None
    return Measured(delay, final_level, half_time - GATE_WAIT_S, final_time - GATE_WAIT_S,
                    integral(times, trace.current, GATE_WAIT_S, half_time),
                    integral(times, trace.current, GATE_WAIT_S, final_time))


def simulate_waves(points, diffusion_um, setting, runner, folder):
    """One run of the Fig. 1 structure per point, all in one deck and one ngspice process."""
    switch = find_device(unseen.DEVICE)
    folder = Path(folder)
    for point in points:
        (folder / wave_file(point)).unlink(missing_ok=True)
    deck = wave_deck(folder, switch, setting, diffusion_um,
                     [wave_run(point, switch, setting.vdd, diffusion_um) for point in points])
    results = runner.run(deck)
    if len(results) != len(points):
        raise BenchError(f"{len(results)} ngspice results for {len(points)} runs")
    found = []
    for point, result in zip(points, results):
        where = f"ngspice at {point.where()}"
        count = result.get("points") if isinstance(result, dict) else None
        if isinstance(count, bool) or not isinstance(count, (int, float)) or not count >= 2:
            raise BenchError(f"{where}: a run of {count!r} time points")
        trace = read_trace(folder / wave_file(point), count, switch.instance(), where)
        found.append(measure_wave(trace, point, setting.vdd, switch.current_threshold(point.width_um), where))
    return found


@dataclass
class WaveJudged:
    """The model's wave at one point against ngspice's. delay_s is None when the model's output stays below 50% of
    VDD; out is True when the validation placed the point's class out of the model's domain."""
    point: Point
    measured: Measured
    delay_s: float
    final_level_v: float
    half_level_charge_c: float
    final_charge_c: float
    name: str
    out: bool
    vdd: float

    @property
    def near_half(self):
        return abs(self.measured.final_level_v - self.vdd / 2) <= NEAR_HALF_SHARE * self.vdd / 2

    @property
    def delay_share(self):
        """The delay error over its allowance, None where the delay is not judged."""
        if self.out or self.near_half or (self.delay_s is None and self.measured.delay_s is None):
            return None
        if self.delay_s is None or self.measured.delay_s is None:
            return MISMATCH_SHARE
        allowance = max(DELAY_SHARE * abs(self.measured.delay_s), DELAY_FLOOR_S)
        return abs(self.delay_s - self.measured.delay_s) / allowance

    @property
    def delay_note(self):
        if self.out:
            return f"left out: class {self.name} is out of the model's domain"
        if self.near_half:
            return f"left out: final level within {NEAR_HALF_SHARE:.0%} of 50% of VDD"
        if self.delay_s is None and self.measured.delay_s is None:
            return "neither crosses 50% of VDD"
        if self.measured.delay_s is None:
            return "mismatch: only the model crosses 50% of VDD"
        if self.delay_s is None:
            return "mismatch: only ngspice crosses 50% of VDD"
        return ""

    @property
    def charge_share(self):
        """The worse of the two windows' charge errors over their allowances."""
        pairs = ((self.half_level_charge_c, self.measured.half_level_charge_c),
                 (self.final_charge_c, self.measured.final_charge_c))
        return max(abs(model - spice) / max(CHARGE_SHARE * abs(spice), CHARGE_FLOOR_F * self.vdd)
                   for model, spice in pairs)

    @property
    def level_pct(self):
        return (self.final_level_v / self.measured.final_level_v - 1) * 100


def judge_waves(model, points, found, out_classes, vdd):
    """The model's variant at each point against ngspice, each point placed in the validation's classes."""
    try:
        waves = list(model.evaluate(WAVEFORM_VARIANT, [point.width_um for point in points],
                                    [point.load_f for point in points], [point.tau_s for point in points]))
    except (SalixError, ArithmeticError) as error:
        raise BenchError(f"the {WAVEFORM_VARIANT} model fails on the bench's points: {error}") from None
    if len(waves) != len(points):
        raise BenchError(f"{len(waves)} model waves for {len(points)} points")
    judged = []
    for point, measured, wave in zip(points, found, waves):
        try:
            ratio = plateau_ratio(*loaded_switch(model, point), point.tau_s)
            name = class_of(point, measured, ratio, vdd)
            entry = WaveJudged(point, measured, wave.delay(), float(wave.final_level()),
                               float(wave.charge(0.0, measured.half_level_time_s)),
                               float(wave.charge(0.0, measured.final_time_s)), name, name in out_classes, vdd)
        except (SalixError, ArithmeticError) as error:
            raise BenchError(f"the {WAVEFORM_VARIANT} model fails at {point.where()}: {error}") from None
        values = (entry.final_level_v, entry.half_level_charge_c, entry.final_charge_c)
        if entry.delay_s is not None:
            values += (entry.delay_s,)
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"the {WAVEFORM_VARIANT} model gives {values} at {point.where()}")
        judged.append(entry)
    return judged


def waveform_figures(judged):
    if not judged:
        raise BenchError("no point to judge the model on")
    delays = [entry.delay_share for entry in judged if entry.delay_share is not None]
    charges = [entry.charge_share for entry in judged if not entry.out]
    if not charges:
        raise BenchError("every point of the draw lies out of the model's domain")
    if not delays:
        raise BenchError("no point of the draw is judged on its delay")
    return {"delay_share": max(delays), "charge_share": max(charges),
            "final_level_pct": max(abs(entry.level_pct) for entry in judged)}


def picoseconds(value):
    return "no crossing" if value is None else f"{value * 1e12:.2f}"


def waveform_table(judged, domain_path):
    out = sorted({entry.name for entry in judged if entry.out})
    lines = [f"The {WAVEFORM_VARIANT} variant against ngspice on {len(judged)} points drawn with seed "
             f"{WAVEFORM_SEED}, in the Fig. 1 structure, times from the start of the gate ramp. A delay share is the "
             f"error over the greater of {DELAY_SHARE:.0%} of ngspice's delay and {DELAY_FLOOR_S * 1e12:g} ps; where "
             f"only one of the model and ngspice crosses 50% of VDD, the point is a mismatch and its delay share "
             f"prints as {MISMATCH_SHARE:g}. A charge share is the error over the greater of {CHARGE_SHARE:.0%} of "
             f"ngspice's channel charge and {CHARGE_FLOOR_F * 1e15:g} fF times VDD, the worse of the windows to half "
             f"the final level and to the final level, whose charges the charge columns give in that order. A point "
             f"whose final level lies within {NEAR_HALF_SHARE:.0%} of 50% of VDD is not judged on its delay. Classes "
             f"out of the domain in {domain_path}: {', '.join(out) or 'none among these points'}; their points count "
             f"only in the final level.", "",
             "| point | W um | C_L fF | tau ns | class | ngspice delay ps | model delay ps | delay share | "
             "ngspice final V | model final V | final level % | ngspice charge fC | model charge fC | charge share |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in judged:
        point, measured, share = entry.point, entry.measured, entry.delay_share
        if share is None:
            delay = entry.delay_note
        else:
            delay = f"{share:.3f}" + (f" ({entry.delay_note})" if entry.delay_note else "")
        charge = f"{entry.charge_share:.3f}" + (" (left out)" if entry.out else "")
        lines.append(f"| {point.name} | {point.width_um:g} | {point.load_f * 1e15:g} | {point.tau_s * 1e9:g} | "
                     f"{entry.name}{' (out)' if entry.out else ''} | {picoseconds(measured.delay_s)} | "
                     f"{picoseconds(entry.delay_s)} | {delay} | {measured.final_level_v:.4f} | "
                     f"{entry.final_level_v:.4f} | {entry.level_pct:+.2f} | "
                     f"{measured.half_level_charge_c * 1e15:.3f}, {measured.final_charge_c * 1e15:.3f} | "
                     f"{entry.half_level_charge_c * 1e15:.3f}, {entry.final_charge_c * 1e15:.3f} | {charge} |")
    left = [entry.point.name for entry in judged if entry.out]
    lines += ["", f"Left out of delay_share and charge_share: {', '.join(left) or 'none'}."]
    return "\n".join(lines) + "\n"


def waveform_bench(fits_path, setting, runner):
    data = load_fits(fits_path, setting)
    domain_path = Path(fits_path).parent / "domain.json"
    out_classes = read_domain(domain_path, setting)
    diffusion_um = diffusion_of(data, fits_path)
    model = load_model(data, unseen.DEVICE)
    points = waveform_points()
    found = simulate_waves(points, diffusion_um, setting, runner, setting.folder / "salix" / "waveform")
    judged = judge_waves(model, points, found, out_classes, setting.vdd)
    return judged, domain_path


# command line

def figure_lines(figures):
    """One 'name = value' line a figure; repr keeps every digit, so that a figure just past a bar never prints as
    the bar itself."""
    return [f"{name} = {float(value)!r}" for name, value in figures.items()]


def run(bench, fits_path):
    setting = setting_from_environment()
    runner = Runner(setting.folder / "salix", workers=1, cache=False)
    if bench == "waveform":
        judged, domain_path = waveform_bench(fits_path, setting, runner)
        figures, table = waveform_figures(judged), waveform_table(judged, domain_path)
    elif bench == "threshold":
        points, origins = threshold_bench(read_fits(fits_path, setting), setting, runner)
        figures, table = threshold_figures(points, origins), threshold_table(points, origins)
    else:
        results = fit_bench(read_fits(fits_path, setting), setting, runner)
        figures, table = fit_figures(results), fit_table(results)
    atomic_write(setting.folder / f"{bench}.md", table)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m salix.passgate.bench")
    parser.add_argument("bench", choices=("threshold", "fit", "waveform"))
    parser.add_argument("--fits", required=True, help="the fits file; the waveform bench reads the validation's "
                                                      "domain.json beside it")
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
