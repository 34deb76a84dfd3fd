import json
import math
import os
import statistics
import time
from dataclasses import asdict, dataclass
from datetime import datetime, timezone
from pathlib import Path

from ..errors import SalixError
from ..kit import kit as find_kit
from ..pending import PendingError, read_rows
from ..spice.runner import Deck, Run, Runner, atomic_write, ngspice_version, render
from . import points as unseen
from .devices import LENGTH_UM, device
from .fit import corner_of, read_fits, results_path
from .model import load_model
from .points import Point
from .waveform import ClosedForm

ROOT = Path(__file__).resolve().parents[2]
PENDING = ROOT / "signoff" / "pending"
PENDING_PREFIX = "salix:passgate_class_"
VARIANTS = ("paper", "exact", "numerical")
# salix-check reads the model through this variant, so only it is gated
GATE_VARIANT = "numerical"

# bounds
DELAY_SHARE = 0.05
DELAY_FLOOR_S = 2e-12
CHARGE_SHARE = 0.05
CHARGE_FLOOR_F = 0.05e-15
LEVEL_PCT = 5.0
# a final level this close to 50% of VDD, as a share of it, makes the crossing a matter of millivolts
NEAR_HALF_SHARE = 0.05

# classes: the load per um of switch width sets how much of the node's charge is the switch's own, and the
# paper's t_p against tau whether the input is fast
LIGHT_LOAD_F_PER_UM = 12e-15
HEAVY_LOAD_F_PER_UM = 50e-15
LOADS = ("light_load", "medium_load", "heavy_load")
EDGES = ("slow", "fast")
NEAR_HALF = "near_half_vdd"
CLASSES = tuple(f"{load}_{edge}" for load in LOADS for edge in EDGES) + (NEAR_HALF,)

# deck
WAIT_S = 20e-12
# a run stops this many times the tail bound after the ramp; over the unseen points and Table 2 ngspice reached
# I_0 W/L within 1.6 times it
STOP_MARGIN = 3.0
RUNS_PER_DECK = 10
STEPS_PER_RUN = 2000
ECHO_START_V = 1e-3
# the combined library's smallest nfet_01v8 bin at L 0.15 um starts at W 0.42 um, so ngspice finds no model below
LEAST_MODEL_WIDTH_UM = 0.42

# the reference paper's Table 2: group, W um, C_L fF, tau ns, its SPICE and method delays in ps, its error in %
TABLE_2 = (
    ("C_L 30 fF, W 1.8 um", 1.8, 30, 0.8, 267, 275, 3.0),
    ("C_L 30 fF, W 1.8 um", 1.8, 30, 0.5, 192, 182.5, 4.9),
    ("C_L 30 fF, W 1.8 um", 1.8, 30, 0.2, 95, 90, 5.3),
    ("C_L 30 fF, W 1.8 um", 1.8, 30, 0.05, 51, 60, 17.6),
    ("C_L 50 fF, tau 0.5 ns", 3.6, 50, 0.5, 190, 177.5, 6.6),
    ("C_L 50 fF, tau 0.5 ns", 0.9, 50, 0.5, 250, 247.5, 1.0),
    ("C_L 50 fF, tau 0.5 ns", 0.72, 50, 0.5, 269, 260, 3.3),
    ("C_L 50 fF, tau 0.5 ns", 0.36, 50, 0.5, 362, 365, 0.8),
    ("tau 0.5 ns, W 1.8 um", 1.8, 500, 0.5, 770, 810, 5.2),
    ("tau 0.5 ns, W 1.8 um", 1.8, 100, 0.5, 258, 247.5, 4.1),
    ("tau 0.5 ns, W 1.8 um", 1.8, 50, 0.5, 213, 200, 6.1),
    ("tau 0.5 ns, W 1.8 um", 1.8, 30, 0.5, 192, 182.5, 4.9),
)


class ValidationError(SalixError):
    pass


class ValidationFailed(ValidationError):
    """The gate's verdict; lines holds what the command prints besides."""

    def __init__(self, message, lines):
        super().__init__(message)
        self.lines = lines


# fits

def fit_entry(data, name):
    entry = data.get("devices", {}).get(name)
    if not isinstance(entry, dict) or not isinstance(entry.get("widths"), dict) or not entry["widths"]:
        raise ValidationError(f"the fits hold no widths of {name}")
    return entry


def loaded_switch(model, point):
    """The closed form's inputs at the point's width, and its load with the node's own capacitance at half the
    final level."""
    switch = model.switch(point.width_um)
    own, _ = model.node(point.width_um, model.vdd, switch.final_level / 2)
    return switch, point.load_f + own


def diffusion(entry):
    value = entry.get("diffusion_um")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValidationError(f"the fits give a diffusion of {value!r} um")
    return float(value)


def plateau_ratio(switch, load_f, tau_s):
    """t_p / tau of the reference paper's eq. 7, as the closed forms take it; above 1 the input is fast."""
    form = ClosedForm(switch, load_f, tau_s)
    return (form.t_start + load_f * switch.vdd / (tau_s * form.gamma * (1 + switch.d1))) / tau_s


def tail_bound(switch, load_f, threshold_a):
    """The time that the tail law, the gate at VDD, takes to bring the output from 0 V to where the switch
    carries threshold_a."""
    k_s, alpha = switch.tail
    rate = k_s * (1 + switch.d1) ** alpha / load_f
    missing = (threshold_a / (k_s * (1 + switch.d1) ** alpha)) ** (1 / alpha)
    final = switch.final_level
    if not (alpha > 1 and 0 < missing < final):
        raise ValidationError(f"a tail law of alpha {alpha:.3g} that carries {threshold_a:.3g} A {missing:.3g} V "
                              f"below the final level {final:.4g} V")
    return (missing ** (1 - alpha) - final ** (1 - alpha)) / ((alpha - 1) * rate)


# ngspice

@dataclass
class Measured:
    """One ngspice run, every time from the start of the gate ramp. delay_s is None when V(C) is below 50% of VDD
    at the final-level time."""
    delay_s: float
    final_level_v: float
    half_level_time_s: float
    final_time_s: float
    half_level_charge_c: float
    final_charge_c: float


RESULTS = ("t_final", "v_final", "t_half_level", "q_half_level", "q_final", "crossed", "t_output")


def fig1_run(point, vdd, threshold_a, stop_s, instance):
    ramp_end, half = WAIT_S + point.tau_s, vdd / 2
    measures = [
        f"let switch_current = @{instance}[id]",
        f"meas tran t_final when switch_current={threshold_a:.9g} td={ramp_end:.9g} fall=1",
        "meas tran v_final find v(c) at=$&t_final",
        "let half_level = v_final / 2",
        "meas tran t_half_level when v(c)=$&half_level rise=1",
        f"meas tran q_half_level integ switch_current from={WAIT_S:.9g} to=$&t_half_level",
        f"meas tran q_final integ switch_current from={WAIT_S:.9g} to=$&t_final",
        f"if v_final > {half:.9g}",
        f"meas tran t_output when v(c)={half:.9g} rise=1",
        "let crossed = 1",
        "else",
        "let t_output = 0",
        "let crossed = 0",
        "end",
        f"meas tran echo_ramp when v(b)={half:.9g} rise=1",
        f"meas tran echo_start find v(c) at={WAIT_S:.9g}",
        f"let echo_w = @{instance}[w]",
        "let echo_load = @cl[capacitance]",
    ]
    echo = {"echo_ramp": (WAIT_S + point.tau_s / 2, 1e-15 + 1e-6 * point.tau_s), "echo_start": (0.0, ECHO_START_V),
            "echo_w": (point.width_um * 1e-6, point.width_um * 1e-12),
            "echo_load": (point.load_f, point.load_f * 1e-9)}
    return Run(params={"w": point.width_um, "cload": point.load_f, "tau": point.tau_s},
               step=stop_s / STEPS_PER_RUN, stop=stop_s, measures=measures, results=list(RESULTS), echo=echo,
               kind="fig1", max_step=stop_s / STEPS_PER_RUN)


def round_up(stop_s):
    """stop_s up to three significant digits, so that the step, a 2000th of it, divides it exactly. ngspice stops
    with a timestep too small at the stop time when a sliver of a step is left there."""
    scale = 10 ** (math.floor(math.log10(stop_s)) - 2)
    return math.ceil(stop_s / scale - 1e-9) * scale


def stop_time(model, point, threshold_a):
    switch, load = loaded_switch(model, point)
    return round_up(WAIT_S + point.tau_s + STOP_MARGIN * tail_bound(switch, load, threshold_a))


def make_deck(folder, switch_device, corner, models, diffusion_um, runs):
    circuit = render("passgate_fig1.sp", {
        "model": switch_device.model, "corner": corner.name, "models": models, "section": corner.section,
        "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}", "instance": switch_device.instance(),
        "wait": f"{WAIT_S:.9g}", "length": f"{LENGTH_UM:g}", "diffusion": f"{diffusion_um:g}",
    })
    return Deck(name="fig1", folder=Path(folder), circuit=circuit, runs=runs,
                defaults={"w": 1.0, "cload": 10e-15, "tau": 1e-10}, label=f"{switch_device.name} fig1")


def measured(point, result, vdd):
    where = f"ngspice at {point.where()}"
    if not isinstance(result, dict):
        raise ValidationError(f"{where}: no result")
    missing = [name for name in RESULTS if name not in result]
    if missing:
        raise ValidationError(f"{where}: no {', '.join(missing)}")
    values = {name: result[name] for name in RESULTS}
    bad = [name for name, value in values.items()
           if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise ValidationError(f"{where}: {', '.join(f'{name} {values[name]!r}' for name in bad)}")
    if not values["t_final"] > WAIT_S + point.tau_s:
        raise ValidationError(f"{where}: the final-level time {values['t_final']:.4g} s is not after the ramp")
    if not 0 < values["v_final"] <= vdd:
        raise ValidationError(f"{where}: a final level of {values['v_final']:.4g} V")
    if not WAIT_S < values["t_half_level"] < values["t_final"]:
        raise ValidationError(f"{where}: half the final level at {values['t_half_level']:.4g} s")
    if values["crossed"] not in (0, 1):
        raise ValidationError(f"{where}: crossed is {values['crossed']!r}")
    if values["crossed"] and not WAIT_S < values["t_output"] <= values["t_final"]:
        raise ValidationError(f"{where}: 50% of VDD at {values['t_output']:.4g} s")
    if values["crossed"] != (values["v_final"] > vdd / 2):
        raise ValidationError(f"{where}: crossed is {values['crossed']:g} at a final level of "
                              f"{values['v_final']:.4g} V")
    delay = values["t_output"] - WAIT_S - point.tau_s / 2 if values["crossed"] else None
    return Measured(delay, values["v_final"], values["t_half_level"] - WAIT_S, values["t_final"] - WAIT_S,
                    values["q_half_level"], values["q_final"])


def simulate(points, model, entry, switch_device, corner, kit, runner, folder):
    """One Fig. 1 run per point, RUNS_PER_DECK to a deck, so that the decks and their cache keys do not follow the
    number of workers."""
    threshold = switch_device.current_threshold
    runs = [fig1_run(point, corner.vdd, threshold(point.width_um),
                     stop_time(model, point, threshold(point.width_um)), switch_device.instance())
            for point in points]

    def make(part, chunk):
        name = "fig1" if part is None else f"fig1_{part}"
        return make_deck(Path(folder) / name, switch_device, corner, kit.models(), diffusion(entry), chunk)

    results = runner.run_parts(make, runs, limit=RUNS_PER_DECK)
    if len(results) != len(points):
        raise ValidationError(f"{len(results)} ngspice results for {len(points)} runs")
    return [measured(point, result, corner.vdd) for point, result in zip(points, results)]


# comparison

@dataclass
class Judged:
    """One variant at one point against ngspice. A share is the error over its bound; delay_share is None where
    neither crosses 50% of VDD, and infinite where only one does, which mismatch names."""
    delay_s: float
    delay_share: float
    delay_error_pct: float
    charge_share: float
    level_pct: float
    mismatch: str = None
    error: str = None


def delay_bound(delay_s):
    return max(DELAY_SHARE * abs(delay_s), DELAY_FLOOR_S)


def charge_bound(charge_c, vdd):
    return max(CHARGE_SHARE * abs(charge_c), CHARGE_FLOOR_F * vdd)


def judge(measured, wave, vdd):
    delay = wave.delay()
    share = error_pct = mismatch = None
    if delay is not None and measured.delay_s is not None:
        share = abs(delay - measured.delay_s) / delay_bound(measured.delay_s)
        error_pct = (delay / measured.delay_s - 1) * 100
    elif measured.delay_s is not None:
        share, mismatch = math.inf, "only ngspice crosses 50% of VDD"
    elif delay is not None:
        share, mismatch = math.inf, "only the model crosses 50% of VDD"
    charge = max(abs(float(wave.charge(0.0, time_s)) - charge_c) / charge_bound(charge_c, vdd)
                 for time_s, charge_c in ((measured.half_level_time_s, measured.half_level_charge_c),
                                          (measured.final_time_s, measured.final_charge_c)))
    level = (float(wave.final_level()) / measured.final_level_v - 1) * 100
    if not (math.isfinite(charge) and math.isfinite(level)):
        raise ValidationError(f"the model gives a charge share of {charge!r} and a final level error of {level!r}")
    return Judged(delay, share, error_pct, charge, level, mismatch)


def failed(error):
    return Judged(None, math.inf, None, math.inf, math.inf, error=str(error))


def near_half(measured, vdd):
    return abs(measured.final_level_v - vdd / 2) <= NEAR_HALF_SHARE * vdd / 2


def misses(judged, judge_delay=True):
    """What a point misses, in words; empty when it meets every bound that applies to it."""
    if judged.error is not None:
        return [f"the model fails: {judged.error}"]
    found = []
    if judge_delay and judged.mismatch is not None:
        found.append(judged.mismatch)
    elif judge_delay and judged.delay_share is not None and judged.delay_share > 1:
        found.append(f"delay share {judged.delay_share:.2f}")
    if judged.charge_share > 1:
        found.append(f"charge share {judged.charge_share:.2f}")
    if abs(judged.level_pct) > LEVEL_PCT:
        found.append(f"final level {judged.level_pct:+.2f}%")
    return found


def evaluate(model, variant, points):
    """The model's wave at each point, or its error there. The points go to the model together, and one by one
    only when that fails, to find the points that fail."""
    try:
        waves = list(model.evaluate(variant, [point.width_um for point in points], [point.load_f for point in points],
                                    [point.tau_s for point in points]))
        if len(waves) == len(points):
            return waves
    except SalixError:
        pass
    found = []
    for point in points:
        try:
            waves = list(model.evaluate(variant, [point.width_um], [point.load_f], [point.tau_s]))
            if len(waves) != 1:
                raise ValidationError(f"{len(waves)} waves for one point")
            found.append(waves[0])
        except SalixError as error:
            found.append(error)
    return found


def compare(model, variant, points, found, vdd):
    judged = []
    for measured, wave in zip(found, evaluate(model, variant, points)):
        if isinstance(wave, SalixError):
            judged.append(failed(wave))
            continue
        try:
            judged.append(judge(measured, wave, vdd))
        except (SalixError, ArithmeticError) as error:
            judged.append(failed(error))
    return judged


# classes

@dataclass
class Placed:
    point: Point
    measured: Measured
    plateau_ratio: float
    name: str

    @property
    def load_per_width(self):
        return self.point.load_f / self.point.width_um


def class_of(point, measured, ratio, vdd):
    if near_half(measured, vdd):
        return NEAR_HALF
    per_width = point.load_f / point.width_um
    load = ("light_load" if per_width < LIGHT_LOAD_F_PER_UM else
            "heavy_load" if per_width >= HEAVY_LOAD_F_PER_UM else "medium_load")
    return f"{load}_{'fast' if ratio > 1 else 'slow'}"


def place(points, found, model, vdd):
    placed = []
    for point, measured in zip(points, found):
        ratio = plateau_ratio(*loaded_switch(model, point), point.tau_s)
        placed.append(Placed(point, measured, ratio, class_of(point, measured, ratio, vdd)))
    return placed


@dataclass
class Figures:
    points: int
    worst_delay_share: float
    worst_charge_share: float
    worst_level_pct: float
    misses: int
    median_delay_error_pct: float

    @property
    def out(self):
        return self.points > 0 and (self.worst_charge_share > 1 or (self.worst_delay_share or 0) > 1)

    def error_text(self):
        """The measured error of a class that is out, as its pending row must give it."""
        found = []
        if (self.worst_delay_share or 0) > 1:
            found.append(f"worst delay share {self.worst_delay_share:.2f}")
        if self.worst_charge_share > 1:
            found.append(f"worst charge share {self.worst_charge_share:.2f}")
        return ", ".join(found)


def figures(judged, judge_delay):
    if not judged:
        return Figures(0, None, None, None, 0, None)
    delays = [entry.delay_share for entry in judged if entry.delay_share is not None] if judge_delay else []
    errors = [entry.delay_error_pct for entry in judged if entry.delay_error_pct is not None] if judge_delay else []
    return Figures(len(judged), max(delays) if delays else None, max(entry.charge_share for entry in judged),
                   max((entry.level_pct for entry in judged), key=abs),
                   sum(1 for entry in judged if misses(entry, judge_delay)),
                   statistics.median(errors) if errors else None)


def class_figures(placed, judged):
    """Figures by class and variant."""
    found = {}
    for name in CLASSES:
        members = [number for number, entry in enumerate(placed) if entry.name == name]
        found[name] = {variant: figures([judged[variant][number] for number in members], name != NEAR_HALF)
                       for variant in judged}
    return found


# gate

def pending_classes(path):
    """The classes that signoff/pending names, with each row's reason."""
    try:
        rows = read_rows(path)
    except PendingError as error:
        raise ValidationError(str(error)) from None
    return {key[len(PENDING_PREFIX):]: reason for _, key, reason in rows if key.startswith(PENDING_PREFIX)}


def gate(by_class, placed, judged, pending):
    """Every reason the validation fails on the gate variant."""
    failures = []
    for name, variants in by_class.items():
        found, key = variants[GATE_VARIANT], PENDING_PREFIX + name
        if found.out and name not in pending:
            failures.append(f"class {name} is out of the model's domain ({found.error_text()}) and signoff/pending "
                            f"has no row {key}")
        elif found.out and found.error_text() not in pending[name]:
            failures.append(f"the signoff/pending row {key} does not give the class's measured error "
                            f"'{found.error_text()}'")
        elif name in pending and not found.out:
            state = "has no points" if found.points == 0 else "passes"
            failures.append(f"signoff/pending names class {name}, which {state}")
    for name in sorted(set(pending) - set(by_class)):
        failures.append(f"signoff/pending names class {name}, which this validation does not have")
    for entry, result in zip(placed, judged[GATE_VARIANT]):
        if not abs(result.level_pct) <= LEVEL_PCT:
            failures.append(f"{entry.point.where()}: the {GATE_VARIANT} final level is "
                            + (f"{result.level_pct:+.2f}% from ngspice's" if result.error is None else
                               f"missing ({result.error})"))
    return failures


# the paper's Table 2

@dataclass
class TableRow:
    group: str
    point: Point
    paper: tuple
    measured: Measured = None
    judged: dict = None
    note: str = ""


def table_rows():
    rows = []
    for number, (group, width, load, tau, spice, method, error) in enumerate(TABLE_2, 1):
        point = Point(f"table2_{number:02d}", width, load * 1e-15, tau * 1e-9)
        rows.append(TableRow(group, point, (spice, method, error)))
    return rows


def outside(point, widths):
    notes = []
    if not min(widths) <= point.width_um <= max(widths):
        notes.append(f"W {point.width_um:g} um lies outside the fitted widths, {min(widths):g} to {max(widths):g} um")
    if point.width_um < LEAST_MODEL_WIDTH_UM:
        notes.append(f"not run: the kit's combined library has no nfet_01v8 bin below W {LEAST_MODEL_WIDTH_UM:g} um")
    if not unseen.LOADS_F[0] <= point.load_f <= unseen.LOADS_F[1]:
        notes.append(f"C_L {point.load_f * 1e15:g} fF lies outside the unseen points' {unseen.LOADS_F[0] * 1e15:g} "
                     f"to {unseen.LOADS_F[1] * 1e15:g} fF")
    return "; ".join(notes)


# command

def run(corner_name, build="build", jobs=None, report=None, command="salix passgate validate", pending=PENDING,
        points=None):
    started = time.time()
    switch_device = device(unseen.DEVICE)
    data = read_fits(results_path(build, corner_name))
    if data.get("corner") != corner_name:
        raise ValidationError(f"the fits are for corner {data.get('corner')!r}, not {corner_name}")
    entry = fit_entry(data, switch_device.name)
    kit = find_kit()
    corner = corner_of(corner_name, kit)
    if not math.isclose(float(data.get("vdd", math.nan)), corner.vdd, abs_tol=1e-9):
        raise ValidationError(f"the fits are at {data.get('vdd')!r} V, the corner at {corner.vdd:g} V")
    chosen = unseen.read() if points is None else points
    rows = table_rows()
    widths = [float(width) for width in entry["widths"]]
    for row in rows:
        row.note = outside(row.point, widths)
    simulated = [row for row in rows if row.point.width_um >= LEAST_MODEL_WIDTH_UM]
    model = load_model(data, switch_device.name)
    pending_rows = pending_classes(pending)

    runner = Runner(build, jobs or len(os.sched_getaffinity(0)))
    found = simulate(list(chosen) + [row.point for row in simulated], model, entry, switch_device, corner, kit, runner,
                     Path(build) / "runs" / corner_name / "passgate_validate")
    found, table_found = found[:len(chosen)], found[len(chosen):]
    placed = place(chosen, found, model, corner.vdd)
    judged = {variant: compare(model, variant, chosen, found, corner.vdd) for variant in VARIANTS}
    for row, measured, paper, gated in zip(simulated, table_found,
                                           compare(model, "paper", [row.point for row in simulated], table_found,
                                                   corner.vdd),
                                           compare(model, GATE_VARIANT, [row.point for row in simulated],
                                                   table_found, corner.vdd)):
        row.measured, row.judged = measured, {"paper": paper, GATE_VARIANT: gated}
    by_class = class_figures(placed, judged)
    failures = gate(by_class, placed, judged, pending_rows)

    domain_path = Path(build) / "passgate" / corner_name / "domain.json"
    atomic_write(domain_path, json.dumps(domain(corner_name, by_class, placed), indent=1))
    context = {"command": command, "date": datetime.now(timezone.utc).strftime("%d %B %Y"),
               "ngspice": ngspice_version(), "runs": runner.stats["transients"],
               "cached": runner.stats["cached_runs"], "processes": runner.stats["processes"],
               "seconds": time.time() - started, "vdd": corner.vdd, "corner": corner_name,
               "points": f"`{unseen.POINTS_FILE}`" if points is None else "the points given"}
    written = write_report(report or f"reports/passgate_validation_{corner_name}.md", context, placed, judged,
                           by_class, rows, failures)
    lines = summary(by_class)
    lines.append(f"wrote {domain_path} and {written}: {len(chosen)} points and {len(simulated)} of Table 2's "
                 f"configurations, {context['runs']} ngspice runs, {context['cached']} from the cache, "
                 f"{context['seconds']:.0f} s")
    if failures:
        raise ValidationFailed(f"passgate validation fails on {GATE_VARIANT}: " + "; ".join(failures)
                               + f" (see {written})", lines)
    return "\n".join(lines)


def domain(corner_name, by_class, placed):
    found = {"corner": corner_name, "device": unseen.DEVICE, "variant": GATE_VARIANT,
             "bounds": {"delay_share": DELAY_SHARE, "delay_floor_s": DELAY_FLOOR_S, "charge_share": CHARGE_SHARE,
                        "charge_floor_f": CHARGE_FLOOR_F, "level_pct": LEVEL_PCT},
             "classes": {"in": {}, "out": {}, "empty": {}}}
    for name, variants in by_class.items():
        chosen = variants[GATE_VARIANT]
        side = "empty" if chosen.points == 0 else "out" if chosen.out else "in"
        found["classes"][side][name] = dict(asdict(chosen), definition=definition(name),
                                            members=[entry.point.name for entry in placed if entry.name == name])
    return found


def definition(name):
    if name == NEAR_HALF:
        return f"ngspice's final level within {NEAR_HALF_SHARE:.0%} of 50% of VDD"
    load, edge = name.rsplit("_", 1)
    light, heavy = LIGHT_LOAD_F_PER_UM * 1e15, HEAVY_LOAD_F_PER_UM * 1e15
    span = {"light_load": f"C_L / W below {light:g} fF/um", "medium_load": f"C_L / W {light:g} to {heavy:g} fF/um",
            "heavy_load": f"C_L / W {heavy:g} fF/um or more"}[load]
    return f"{span}, t_p {'after' if edge == 'fast' else 'at or before'} tau"


def summary(by_class):
    lines = []
    for name, variants in by_class.items():
        for variant, found in variants.items():
            if found.points == 0:
                lines.append(f"{name} {variant}: no points")
                continue
            state = " (out)" if variant == GATE_VARIANT and found.out else ""
            lines.append(f"{name} {variant}{state}: {found.points} points, worst delay share "
                         f"{number(found.worst_delay_share)}, worst charge share {number(found.worst_charge_share)}, "
                         f"worst final level {signed(found.worst_level_pct)}%, {found.misses} misses, median delay "
                         f"error {signed(found.median_delay_error_pct, 1)}%")
    return lines


# report

def number(value, digits=2):
    if value is None:
        return "-"
    return "inf" if math.isinf(value) else f"{value:.{digits}f}"


def signed(value, digits=2):
    if value is None:
        return "-"
    if math.isinf(value):
        return "inf"
    # a value that rounds to zero prints as +0.0, not -0.0
    return f"{value if round(value, digits) else 0.0:+.{digits}f}"


def cell(judged, judge_delay=True):
    if judged.error is not None:
        return "model fails", "-", "-"
    delay = judged.mismatch if judge_delay and judged.mismatch else signed(judged.delay_error_pct, 1)
    return delay if judge_delay else "-", number(judged.charge_share), signed(judged.level_pct)


def write_report(target, context, placed, judged, by_class, rows, failures):
    lines = [f"# Pass-transistor model against ngspice, {context['corner']}", "",
             f"Made by `{context['command']}` on {context['date']} with {context['ngspice']} and the kit's combined "
             f"model library: {len(placed)} unseen points of {unseen.DEVICE} from "
             f"{context['points']} and {sum(1 for row in rows if row.measured)} configurations of the reference "
             f"paper's Table 2, {context['runs']} transient runs in {context['processes']} ngspice processes "
             f"({context['cached']} from the cache), {context['seconds']:.0f} s.", "",
             "Each run is the reference paper's Fig. 1: node A at VDD, the gate ramping from 0 to VDD over tau, "
             f"sky130_fd_pr__nfet_01v8 at L {LENGTH_UM:g} um with the fit's diffusions, body at ground and C_L from "
             "node C, which starts at 0 V, to ground. Times run from the start of the gate ramp. The delay runs from "
             "the gate's 50% of VDD to the output's. The final level is V(C) when the switch's channel current has "
             "fallen to I_0 W/L after the ramp, the criterion of V_TN. The charge is the channel current's integral "
             "from the start of the ramp to the time when V(C) reaches half its final level, and to the final-level "
             "time, both times ngspice's.", "",
             f"A delay share is the error over the greater of {DELAY_SHARE:.0%} of ngspice's delay and "
             f"{DELAY_FLOOR_S * 1e12:g} ps; a charge share is the error over the greater of {CHARGE_SHARE:.0%} of "
             f"ngspice's charge and {CHARGE_FLOOR_F * 1e15:g} fF times VDD, worst of the two windows; the final "
             f"level error is in percent of ngspice's. A share above 1 misses. Where only one of the model and "
             f"ngspice crosses 50% of VDD, the delay share is infinite. The gate applies to the {GATE_VARIANT} "
             f"variant: a class whose worst delay or charge share exceeds 1 is out of the model's domain and needs "
             f"a row in signoff/pending, and a final level more than {LEVEL_PCT:g}% from ngspice's fails the "
             f"validation at any point.", "",
             "## Classes", "",
             "| class | definition | points |", "|---|---|---|"]
    for name, variants in by_class.items():
        lines.append(f"| {name} | {definition(name)} | {variants[GATE_VARIANT].points} |")
    lines += ["", f"t_p is the reference paper's eq. 7 with the closed forms' matching point and the load plus the "
              f"output node's own capacitance; the class of a point whose final level lies within "
              f"{NEAR_HALF_SHARE:.0%} of 50% of VDD is judged on final level and charge only.", "",
              "## Variants against ngspice", "",
              "| class | variant | points | worst delay share | worst charge share | worst final level % | misses | "
              "median delay error % |", "|---|---|---|---|---|---|---|---|"]
    for name, variants in by_class.items():
        for variant, found in variants.items():
            if found.points:
                lines.append(f"| {name} | {variant} | {found.points} | {number(found.worst_delay_share)} | "
                             f"{number(found.worst_charge_share)} | {signed(found.worst_level_pct)} | {found.misses} | "
                             f"{signed(found.median_delay_error_pct, 1)} |")
    lines += ["", f"## Domain of the {GATE_VARIANT} variant", ""]
    outside_classes = [name for name, variants in by_class.items() if variants[GATE_VARIANT].out]
    inside = [name for name, variants in by_class.items()
              if variants[GATE_VARIANT].points and not variants[GATE_VARIANT].out]
    empty = [name for name, variants in by_class.items() if not variants[GATE_VARIANT].points]
    lines.append(f"In: {', '.join(inside) or 'none'}. Out: {', '.join(outside_classes) or 'none'}. "
                 f"No points: {', '.join(empty) or 'none'}.")
    for name in outside_classes:
        lines.append(f"- {PENDING_PREFIX}{name}: {by_class[name][GATE_VARIANT].error_text()}")
    lines += ["", "Result: " + ("PASS" if not failures else "FAIL: " + "; ".join(failures)), "",
              "## Points", "",
              "Each variant gives the delay error in %, the charge share and the final level error in %.", "",
              "| point | W um | C_L fF | tau ns | C_L/W fF/um | t_p/tau | class | ngspice delay ps | ngspice final V | "
              + " | ".join(f"{variant} delay % | {variant} charge | {variant} level %" for variant in judged) + " |",
              "|" + "---|" * (9 + 3 * len(judged))]
    for number_, entry in enumerate(placed):
        point, measured = entry.point, entry.measured
        delay = number(measured.delay_s * 1e12, 1) if measured.delay_s is not None else "no crossing"
        cells = [value for variant in judged for value in cell(judged[variant][number_], entry.name != NEAR_HALF)]
        lines.append(f"| {point.name} | {point.width_um:g} | {point.load_f * 1e15:g} | {point.tau_s * 1e9:g} | "
                     f"{entry.load_per_width * 1e15:.1f} | {entry.plateau_ratio:.2f} | {entry.name} | {delay} | "
                     f"{measured.final_level_v:.4f} | " + " | ".join(cells) + " |")
    lines += table_2_section(rows)
    lines += models_failed(placed, judged)
    atomic_write(Path(target), "\n".join(lines) + "\n")
    return Path(target)


def table_2_section(rows):
    lines = ["", "## The reference paper's Table 2", "",
             "The paper's figures are HSPICE and its method on a 0.18 um process at 2.5 V; ours are ngspice and the "
             f"paper variant, with the {GATE_VARIANT} variant beside them, on sky130 at this corner, at the "
             "paper's own W, C_L and tau.", "",
             "| configuration | W um | C_L fF | tau ns | paper SPICE ps | paper method ps | paper error % | "
             f"ngspice ps | paper variant ps | paper variant error % | {GATE_VARIANT} error % | note |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        spice, method, error = row.paper
        point = row.point
        first = (f"| {row.group} | {point.width_um:g} | {point.load_f * 1e15:g} | {point.tau_s * 1e9:g} | "
                 f"{spice:g} | {method:g} | {error:.1f} | ")
        if row.measured is None:
            lines.append(first + f"- | - | - | - | {row.note} |")
            continue
        paper, gated = row.judged["paper"], row.judged[GATE_VARIANT]
        ours = number(row.measured.delay_s * 1e12, 1) if row.measured.delay_s is not None else "no crossing"
        model = ("model fails" if paper.error else "no crossing" if paper.delay_s is None else
                 number(paper.delay_s * 1e12, 1))
        lines.append(first + f"{ours} | {model} | {table_error(paper)} | {table_error(gated)} | {row.note} |")
    return lines


def table_error(judged):
    if judged.error is not None:
        return "model fails"
    if judged.mismatch is not None:
        return judged.mismatch
    return signed(judged.delay_error_pct, 1)


def models_failed(placed, judged):
    lines = []
    for variant, results in judged.items():
        for entry, result in zip(placed, results):
            if result.error is not None:
                lines.append(f"- {variant} at {entry.point.where()}: {result.error}")
    return ["", "## Model failures", ""] + lines if lines else []
