import json
import math
import os
import statistics
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from ..errors import SalixError
from ..kit import kit as find_kit
from ..pending import PendingError, read_rows
from ..spice.runner import Deck, Run, Runner, atomic_write, ngspice_version, render
from . import points as unseen
from .devices import LENGTH_UM, device
from .fit import corner_of, read_fits, results_path
from .waveform import Switch

ROOT = Path(__file__).resolve().parents[2]
PENDING = ROOT / "signoff" / "pending"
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

# deck
WAIT_S = 20e-12
# each run stops this many times the tail bound after the ramp, and must reach I_0 W/L before then
STOP_MARGIN = 4.0
POINTS_PER_RUN = 2000
ECHO_START_V = 1e-3

# the paper's Table 2: W um, C_L fF, tau ns, the paper's SPICE and method delays in ps and its error in %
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


# fits

def bracket(widths, width):
    """The two fit widths that a width lies between, or the two nearest it outside them."""
    widths = sorted(widths)
    if len(widths) < 2:
        raise ValidationError(f"{len(widths)} fit widths, two are needed to reach W {width:g} um")
    for low, high in zip(widths, widths[1:]):
        if width <= high:
            return low, high
    return widths[-2], widths[-1]


def between(low_value, high_value, low, high, width):
    return low_value + (high_value - low_value) * (width - low) / (high - low)


def fit_entry(data, name):
    entry = data.get("devices", {}).get(name)
    if not isinstance(entry, dict) or not isinstance(entry.get("widths"), dict) or not entry["widths"]:
        raise ValidationError(f"the fits hold no widths of {name}")
    return entry


def region(fit, name, where):
    found = [entry for entry in fit.get("regions", []) if entry.get("name") == name]
    if not found:
        raise ValidationError(f"{where}: no region {name}")
    return found[0]["k_s"], found[0]["alpha"]


def switch_at(entry, width_um, vdd):
    """The line and the low-overdrive laws at a width, linear in width between the two fit widths about it."""
    widths = {float(key): fit for key, fit in entry["widths"].items()}
    low, high = bracket(widths, width_um)
    values = []
    for fit, where in ((widths[low], f"W {low:g} um"), (widths[high], f"W {high:g} um")):
        line = fit.get("line", {})
        try:
            values.append((line["v_to"], line["d1"], line["d2"], *region(fit, "low_vds_1.80", where),
                           *region(fit, "low_vds_1.20", where)))
        except (KeyError, TypeError):
            raise ValidationError(f"{where}: the line is {line!r}") from None
    v_to, d1, d2, k_start, alpha_start, k_tail, alpha_tail = (
        between(first, second, low, high, width_um) for first, second in zip(*values))
    return Switch(vdd, v_to, d1, d2, (k_start, alpha_start), (k_tail, alpha_tail))


def own_capacitance(entry, width_um, vout, vgate):
    """The output node's own capacitance from the fit's charge table at the grid point nearest (vout, vgate),
    linear in width."""
    table = entry.get("charges")
    try:
        widths, sources, gates = table["widths_um"], table["vs"], table["vgate"]
        source = min(range(len(sources)), key=lambda number: abs(sources[number] - vout))
        gate = min(range(len(gates)), key=lambda number: abs(gates[number] - vgate))
        totals = [sum(table[name][number][source][gate] for name in ("css", "capbs", "cgso"))
                  for number in range(len(widths))]
    except (KeyError, TypeError, IndexError):
        raise ValidationError("the fits hold no charge table of the output node") from None
    if len(widths) != 2 or widths[0] == widths[1]:
        raise ValidationError(f"the charge table has widths {widths}, two are needed")
    return between(totals[0], totals[1], widths[0], widths[1], width_um)


def diffusion(entry):
    value = entry.get("diffusion_um")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValidationError(f"the fits give a diffusion of {value!r} um")
    return float(value)


def plateau_ratio(switch, load_f, tau_s):
    """t_p / tau of the paper's eq. 7 with eq. 5 matched a quarter of the way from 1.3 t_n to tau; above 1 the
    input is fast."""
    start = 1.3 * switch.v_to / switch.vdd
    match = start + (1 - start) / 4
    drive = switch.vdd * match - switch.threshold(0.0)
    if start >= 1 or drive <= 0:
        raise ValidationError(f"no plateau time: conduction starts at {start:.3g} tau, drive {drive:.4g} V")
    k_s, alpha = switch.start
    slope = k_s * drive ** alpha / ((match - start) * tau_s)
    return start + load_f * switch.vdd / (tau_s * slope * (1 + switch.d1)) / tau_s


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

@dataclass(frozen=True)
class Setup:
    name: str
    width_um: float
    load_f: float
    tau_s: float


@dataclass
class Measured:
    """One ngspice run, every time from the start of the gate ramp. delay_s is None when V(C) stays below 50% of
    VDD up to the final-level time."""
    delay_s: float
    final_level_v: float
    half_level_time_s: float
    final_time_s: float
    half_level_charge_c: float
    final_charge_c: float


RESULTS = ("t_final", "v_final", "t_half_level", "q_half_level", "q_final", "crossed", "t_output")


def fig1_run(setup, vdd, threshold_a, stop_s, instance):
    ramp_end, half = WAIT_S + setup.tau_s, vdd / 2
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
    echo = {"echo_ramp": (WAIT_S + setup.tau_s / 2, 1e-15 + 1e-6 * setup.tau_s), "echo_start": (0.0, ECHO_START_V),
            "echo_w": (setup.width_um * 1e-6, setup.width_um * 1e-12),
            "echo_load": (setup.load_f, setup.load_f * 1e-9)}
    return Run(params={"w": setup.width_um, "cload": setup.load_f, "tau": setup.tau_s}, step=stop_s / POINTS_PER_RUN,
               stop=stop_s, measures=measures, results=list(RESULTS), echo=echo, kind="fig1",
               max_step=stop_s / POINTS_PER_RUN)


def stop_time(entry, setup, vdd, threshold_a):
    switch = switch_at(entry, setup.width_um, vdd)
    load = setup.load_f + own_capacitance(entry, setup.width_um, switch.final_level / 2, vdd)
    return round_up(WAIT_S + setup.tau_s + STOP_MARGIN * tail_bound(switch, load, threshold_a))


def round_up(stop_s):
    """stop_s up to three significant digits, so that the step, a 2000th of it, divides it exactly; ngspice fails
    with a timestep too small at the stop time when a sliver of a step is left there."""
    scale = 10 ** (math.floor(math.log10(stop_s)) - 2)
    return math.ceil(stop_s / scale - 1e-9) * scale


def make_deck(folder, switch_device, corner, models, diffusion_um, runs):
    circuit = render("passgate_fig1.sp", {
        "model": switch_device.model, "corner": corner.name, "models": models, "section": corner.section,
        "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}", "instance": switch_device.instance(),
        "wait": f"{WAIT_S:.9g}", "length": f"{LENGTH_UM:g}", "diffusion": f"{diffusion_um:g}",
    })
    return Deck(name="fig1", folder=Path(folder), circuit=circuit, runs=runs,
                defaults={"w": 1.0, "cload": 10e-15, "tau": 1e-10}, label=f"{switch_device.name} fig1")


def measured(setup, result, vdd):
    where = f"ngspice at {setup.name}"
    missing = [name for name in RESULTS if name not in (result or {})]
    if missing:
        raise ValidationError(f"{where}: no {', '.join(missing)}")
    values = {name: result[name] for name in RESULTS}
    bad = [name for name, value in values.items()
           if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise ValidationError(f"{where}: {', '.join(f'{name} {values[name]!r}' for name in bad)}")
    ramp_end = WAIT_S + setup.tau_s
    if not values["t_final"] > ramp_end:
        raise ValidationError(f"{where}: the final-level time {values['t_final']:.4g} s is not after the ramp")
    if not 0 < values["v_final"] <= vdd:
        raise ValidationError(f"{where}: a final level of {values['v_final']:.4g} V")
    if not WAIT_S < values["t_half_level"] < values["t_final"]:
        raise ValidationError(f"{where}: half the final level at {values['t_half_level']:.4g} s")
    if values["crossed"] not in (0, 1):
        raise ValidationError(f"{where}: crossed is {values['crossed']!r}")
    if values["crossed"] and not WAIT_S < values["t_output"] <= values["t_final"]:
        raise ValidationError(f"{where}: 50% of VDD at {values['t_output']:.4g} s")
    delay = values["t_output"] - WAIT_S - setup.tau_s / 2 if values["crossed"] else None
    return Measured(delay, values["v_final"], values["t_half_level"] - WAIT_S, values["t_final"] - WAIT_S,
                    values["q_half_level"], values["q_final"])


def simulate(setups, entry, switch_device, corner, kit, runner, folder):
    """One Fig. 1 run per setup, shared among as many decks as the runner has workers."""
    threshold = switch_device.current_threshold
    runs = [fig1_run(setup, corner.vdd, threshold(setup.width_um),
                     stop_time(entry, setup, corner.vdd, threshold(setup.width_um)), switch_device.instance())
            for setup in setups]

    def make(part, chunk):
        name = "fig1" if part is None else f"fig1_{part}"
        return make_deck(Path(folder) / name, switch_device, corner, kit.models(), diffusion(entry), chunk)

    results = runner.run_parts(make, runs, limit=max(1, -(-len(runs) // runner.workers)))
    if len(results) != len(setups):
        raise ValidationError(f"{len(results)} ngspice results for {len(setups)} runs")
    return [measured(setup, result, corner.vdd) for setup, result in zip(setups, results)]


# comparison

@dataclass
class Judged:
    """One variant at one point against ngspice. A share is the error over its bound; delay_share is None where
    neither crosses 50% of VDD, and infinite where only one does (mismatch says which)."""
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
    charge = max(abs(wave.charge(0.0, time_s) - charge_c) / charge_bound(charge_c, vdd)
                 for time_s, charge_c in ((measured.half_level_time_s, measured.half_level_charge_c),
                                          (measured.final_time_s, measured.final_charge_c)))
    level = (wave.final_level() / measured.final_level_v - 1) * 100
    if not all(math.isfinite(value) for value in (charge, level)):
        raise ValidationError(f"the model gives a charge share of {charge!r} and a final level error of {level!r}")
    return Judged(delay, share, error_pct, charge, level, mismatch)


def failed(error):
    return Judged(None, math.inf, None, math.inf, math.inf, error=str(error))


def near_half(measured, vdd):
    return abs(measured.final_level_v - vdd / 2) <= NEAR_HALF_SHARE * vdd / 2


def misses(judged, judge_delay=True):
    """What a point misses, in words; empty when it meets every bound that applies to it."""
    found = []
    if judged.error is not None:
        return [f"the model fails: {judged.error}"]
    if judge_delay and judged.mismatch is not None:
        found.append(judged.mismatch)
    elif judge_delay and judged.delay_share is not None and judged.delay_share > 1:
        found.append(f"delay share {judged.delay_share:.2f}")
    if judged.charge_share > 1:
        found.append(f"charge share {judged.charge_share:.2f}")
    if abs(judged.level_pct) > LEVEL_PCT:
        found.append(f"final level {judged.level_pct:+.2f}%")
    return found


def evaluate(model, variant, setups):
    """The model's wave at each setup, or the model's error there."""
    waves = []
    for setup in setups:
        try:
            waves.append(model.evaluate(variant, [setup.width_um], [setup.load_f], [setup.tau_s])[0])
        except SalixError as error:
            waves.append(error)
    return waves


def compare(model, variant, setups, found, vdd):
    judged = []
    for setup, measured, wave in zip(setups, found, evaluate(model, variant, setups)):
        if isinstance(wave, SalixError):
            judged.append(failed(wave))
            continue
        try:
            judged.append(judge(measured, wave, vdd))
        except (SalixError, ArithmeticError) as error:
            judged.append(failed(error))
    return judged
