import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

from ..errors import SalixError

# the line is the tangent of V_TN(Vout) at Vout = (VDD - V_TO)/2, taken over the swept points this close to it
LINE_SPAN_V = 0.1
LEAST_POINTS = 4
# a region of the paper's method: high gate drive at several drain voltages, and low gate drive at high drain
# voltage, which eq. 5 uses; the overdrive window is V_GS - V_TN in volts, and "high" spans the upper half of what
# the pass bias reaches at that source voltage
REGIONS = (
    ("high", 0.0), ("high", 0.3), ("high", 0.6),
    ("low", 0.0), ("low", 0.3), ("low", 0.6),
)
LOW_OVERDRIVE_V = (0.05, 0.3)
# the fits leave out the points further below, where the subthreshold current is not their business
GENERAL_LEAST_OVERDRIVE_V = 0.05


class FitError(SalixError):
    pass


@dataclass
class Residuals:
    rms: float
    worst: float
    used: int
    judged: int


def residuals(model, measured, used):
    """rms and worst relative error of model against measured, the worst by size with its sign."""
    if len(model) != len(measured) or not measured:
        raise FitError("no point to judge the fit on")
    errors = [fitted / value - 1 for fitted, value in zip(model, measured)]
    worst = max(errors, key=abs)
    return Residuals(math.sqrt(sum(error * error for error in errors) / len(errors)), worst, used, len(errors))


# threshold

def crossing(vg, current, target, where):
    """The gate voltage at which the current first reaches target, interpolated in log current between the two
    sweep points around it; None when the sweep never reaches it."""
    if len(vg) != len(current) or len(vg) < 2:
        raise FitError(f"{where}: the sweep has {len(vg)} gate points and {len(current)} currents")
    if any(not math.isfinite(value) or value <= 0 for value in current):
        bad = next(value for value in current if not math.isfinite(value) or value <= 0)
        raise FitError(f"{where}: a current of {bad:.4g} A, which a conducting switch cannot carry")
    if current[0] >= target:
        raise FitError(f"{where}: the current is {current[0]:.4g} A at the first gate point, above the "
                       f"threshold current {target:.4g} A")
    for number in range(1, len(vg)):
        if current[number] >= target:
            low, high = math.log(current[number - 1]), math.log(current[number])
            share = (math.log(target) - low) / (high - low)
            return vg[number - 1] + share * (vg[number] - vg[number - 1])
    return None


@dataclass
class Line:
    v_to: float
    d1: float
    d2: float
    vout0: float
    final_level: float
    points: list

    def at(self, vout):
        return self.d1 * vout + self.d2


def fit_line(points):
    """Least-squares line V_TN = d1 Vout + d2 through (Vout, V_TN) points."""
    if len(points) < 2 or len({vout for vout, _ in points}) < 2:
        raise FitError(f"a threshold line needs two source voltages, got {len(points)} points")
    outs = np.array([vout for vout, _ in points])
    thresholds = np.array([value for _, value in points])
    d1, d2 = np.polyfit(outs, thresholds, 1)
    return float(d1), float(d2)


def final_level(levels, target, where):
    """The output level at which the switch, its gate at VDD, carries the threshold current: between the last
    source voltage whose current reaches target and the first that does not, in log current.

    levels: (Vout, current with the gate at VDD) in rising Vout"""
    for (first, first_current), (second, second_current) in zip(levels, levels[1:]):
        if first_current >= target > second_current:
            if second_current <= 0:
                raise FitError(f"{where}: a current of {second_current:.4g} A at {second:g} V")
            share = (math.log(first_current) - math.log(target)) / (math.log(first_current) - math.log(second_current))
            return first + share * (second - first)
    raise FitError(f"{where}: the current with the gate at VDD never falls to {target:.4g} A over the swept outputs")


def threshold_line(thresholds, vdd, final, span=LINE_SPAN_V):
    """V_TO, and the line about Vout = (VDD - V_TO)/2 from the swept (Vout, V_TN) points within span of it."""
    zero = [value for vout, value in thresholds if vout == 0]
    if not zero:
        raise FitError("no threshold at zero source voltage, so V_TO is unknown")
    v_to = zero[0]
    vout0 = (vdd - v_to) / 2
    near = [(vout, value) for vout, value in thresholds if abs(vout - vout0) <= span + 1e-9]
    d1, d2 = fit_line(near)
    return Line(v_to, d1, d2, vout0, final, [vout for vout, _ in near])


# per-region fit

@dataclass
class RegionFit:
    name: str
    vs: float
    vds: float
    overdrive: tuple
    k_s: float
    alpha: float
    residuals: Residuals


def alpha_power(overdrive, current, where):
    """k_s and alpha of I = k_s overdrive^alpha, fitted in log space."""
    if len(overdrive) < LEAST_POINTS:
        raise FitError(f"{where}: {len(overdrive)} points to fit, at least {LEAST_POINTS} are needed")
    if any(value <= 0 for value in overdrive) or any(value <= 0 for value in current):
        raise FitError(f"{where}: an overdrive or current at or below zero")
    slope, intercept = np.polyfit(np.log(overdrive), np.log(current), 1)
    if not (math.isfinite(slope) and math.isfinite(intercept)):
        raise FitError(f"{where}: the fit did not converge")
    return float(math.exp(intercept)), float(slope)


def split(points):
    """Alternate points: the even ones fit, the odd ones judge."""
    return points[0::2], points[1::2]


def region_window(kind, vs, vdd, vtn):
    if kind == "low":
        return LOW_OVERDRIVE_V
    largest = vdd - vs - vtn
    return (largest / 2, largest)


def fit_region(sweep, kind, vtn, vdd, where):
    low, high = region_window(kind, sweep.vs, vdd, vtn)
    points = [(vg - sweep.vs - vtn, current) for vg, current in zip(sweep.vg, sweep.current)
              if low - 1e-9 <= vg - sweep.vs - vtn <= high + 1e-9]
    used, judged = split(points)
    name = f"{kind}_vds_{sweep.vds:.2f}"
    k_s, alpha = alpha_power([value for value, _ in used], [value for _, value in used], f"{where} region {name}")
    model = [k_s * overdrive ** alpha for overdrive, _ in judged]
    return RegionFit(name, sweep.vs, sweep.vds, (low, high), k_s, alpha,
                     residuals(model, [value for _, value in judged], len(used)))


# general fit

BOLTZMANN_OVER_Q = 8.617333262e-5


@dataclass
class GeneralFit:
    """ln I_sat = c0 + c1 ln u + c2 (ln u)^2 + ln(1 + lam V_DS), and below the saturation voltage kappa u^m the
    current takes the linear-region factor (2 - x) x with x = V_DS / (kappa u^m). u is the overdrive above the
    line's V_TN less sigma (VDD - Vout - V_DS), beta (Vout - Vout0) and tau (Vout - Vout0)^2, smoothed near zero as
    n phi ln(1 + exp(u / (n phi))). VDD - Vout is the drain-source voltage of the pass bias, where the line was
    measured, and Vout is the source voltage."""
    c0: float
    c1: float
    c2: float
    lam: float
    kappa: float
    m: float
    sigma: float
    n: float
    tau: float
    beta: float
    phi: float
    vdd: float
    vout0: float
    residuals: Residuals

    def parameters(self):
        return (self.c0, self.c1, self.c2, self.lam, self.kappa, self.m, self.sigma, self.n, self.tau, self.beta)

    def current(self, overdrive, vds, vout):
        return general_current(self.parameters(), self.phi, overdrive, vds, self.vdd - np.asarray(vout, dtype=float),
                               np.asarray(vout, dtype=float) - self.vout0)


def general_current(parameters, phi, overdrive, vds, reference, offset):
    c0, c1, c2, lam, kappa, m, sigma, n, tau, beta = parameters
    overdrive, vds, offset = (np.asarray(value, dtype=float) for value in (overdrive, vds, offset))
    smooth = n * phi
    shifted = overdrive - sigma * (np.asarray(reference, dtype=float) - vds) - (beta + tau * offset) * offset
    drive = smooth * np.logaddexp(0.0, shifted / smooth)
    logarithm = np.log(drive)
    saturated = np.exp(c0 + c1 * logarithm + c2 * logarithm * logarithm) * (1 + lam * vds)
    share = np.minimum(vds / (kappa * drive ** m), 1.0)
    return saturated * (2 - share) * share


PARAMETERS = ("c0", "c1", "c2", "lam", "kappa", "m", "sigma", "n", "tau", "beta")


def fit_general(points, start, phi, vdd, vout0, where, held=()):
    """The general fit over (overdrive, vds, vout) points with their currents; start holds k_s and alpha of a
    saturation region, and the parameters named in held keep their starting values."""
    used, judged = split(points)
    if len(used) < 5 * LEAST_POINTS:
        raise FitError(f"{where} general fit: {len(used)} points, at least {5 * LEAST_POINTS} are needed")

    def columns(chosen):
        overdrive, vds, vout, current = np.array(chosen, dtype=float).T
        return overdrive, vds, vdd - vout, vout - vout0, current

    overdrive, vds, reference, offset, current = columns(used)

    first = [math.log(start[0]), start[1], 0.0, 0.1, 1.0, 0.5, 0.0 if "sigma" in held else 0.05, 1.5, 0.0, 0.0]
    lower = [-40.0, 0.0, -2.0, -0.5, 0.05, 0.1, -0.3, 0.5, -1.0, -0.5]
    upper = [10.0, 4.0, 2.0, 2.0, 5.0, 2.0, 0.5, 6.0, 1.0, 0.5]
    free = [index for index, name in enumerate(PARAMETERS) if name not in held]

    def full(values):
        found = list(first)
        for index, value in zip(free, values):
            found[index] = value
        return found

    def error(values):
        return np.log(general_current(full(values), phi, overdrive, vds, reference, offset)) - np.log(current)

    result = least_squares(error, [first[index] for index in free],
                           bounds=([lower[index] for index in free], [upper[index] for index in free]),
                           x_scale="jac", max_nfev=5000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"{where} general fit did not converge: {result.message}")
    parameters = [float(value) for value in full(result.x)]
    overdrive, vds, reference, offset, current = columns(judged)
    model = general_current(parameters, phi, overdrive, vds, reference, offset)
    return GeneralFit(*parameters, phi, vdd, vout0, residuals(list(model), list(current), len(used)))


# one device and width

def thresholds_of(sweeps, device, width_um, vdd):
    """(Vout, V_TN) of every pass-bias sweep whose current reaches I_0 W/L."""
    target = device.current_threshold(width_um)
    found = []
    for sweep in sorted((entry for entry in sweeps if entry.vd == vdd), key=lambda entry: entry.vs):
        gate = crossing(sweep.vg, sweep.current, target, sweep.where())
        if gate is not None:
            found.append((sweep.vs, gate - sweep.vs))
    if not found:
        raise FitError(f"{device.name} W {width_um:g} um: no pass-bias sweep reaches {target:.4g} A")
    return found


def fit_width(sweeps, device, width_um, vdd, temp):
    """The threshold line, the per-region fits, the general fit and the pass fit of one device and width. Every
    fit takes V_TN from the line, as the waveform model does."""
    where = f"{device.name} W {width_um:g} um"
    mine = [sweep for sweep in sweeps if sweep.width_um == width_um]
    thresholds = thresholds_of(mine, device, width_um, vdd)
    levels = sorted((sweep.vs, sweep.current[-1]) for sweep in mine if sweep.vd == vdd)
    line = threshold_line(thresholds, vdd, final_level(levels, device.current_threshold(width_um), where))
    regions = []
    for kind, vs in REGIONS:
        sweep = next((entry for entry in mine if entry.vs == vs and entry.vd == vdd), None)
        if sweep is None:
            raise FitError(f"{where}: no pass-bias sweep at source {vs:g} V for region {kind}")
        regions.append(fit_region(sweep, kind, line.at(vs), vdd, where))
    points, passing = [], []
    for sweep in mine:
        if sweep.vs >= line.final_level:
            continue
        vtn = line.at(sweep.vs)
        found = [(vg - sweep.vs - vtn, sweep.vds, sweep.vs, current) for vg, current in zip(sweep.vg, sweep.current)
                 if vg - sweep.vs - vtn >= GENERAL_LEAST_OVERDRIVE_V]
        points += found
        if sweep.vd == vdd:
            passing += found
    saturated = next(region for region in regions if region.name.startswith("high") and region.vs == 0.0)
    phi = BOLTZMANN_OVER_Q * (temp + 273.15)
    start = (saturated.k_s, saturated.alpha)
    general = fit_general(points, start, phi, vdd, line.vout0, where)

    # the same law on the pass bias alone, where the gate-driven switch always is; the switch is saturated there and
    # V_DS is VDD less the output, so the saturation voltage and the drain shift are held at values that keep it so
    pass_fit = fit_general(passing, start, phi, vdd, line.vout0, f"{where} pass", held=("kappa", "m", "sigma"))
    return {"thresholds": thresholds, "line": asdict(line), "regions": [asdict(region) for region in regions],
            "general": asdict(general), "pass": asdict(pass_fit)}
