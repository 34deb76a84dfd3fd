import numpy as np

from .devices import device as find_device
from .fits import PARAMETERS, general_current
from .waveform import VARIANTS, ClosedForm, ModelError, Switch

# regions of the per-region fits that the closed forms take: eq. 5's start and the exact variant's tail
START_REGION = "low_vds_1.80"
TAIL_REGION = "low_vds_1.20"
# 50 steps over the ramp and a growth of 10% a step moved no delay of 200 points by more than 0.3% from 400 steps
# and 1%, and took a quarter of the time of 200 steps and 3%
RAMP_STEPS = 50
# after the ramp each step may grow by this factor, and is held to a share of the node's time constant
GROWTH = 1.1
STABLE_SHARE = 0.5
MAX_STEPS = 20000


def number_fields(entry, names):
    """The named fields of a fits entry as finite floats."""
    found = {}
    for name in names:
        value = entry[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"{name} is {value!r}")
        found[name] = float(value)
    return found


def bracket(widths, width, inverse=False):
    """Indices of the two fitted widths around width, and its share of the way from the first to the second,
    linear in W or in 1/W; the end intervals carry on past the fitted widths."""
    widths = np.asarray(widths, dtype=float)
    width = np.asarray(width, dtype=float)
    upper = np.clip(np.searchsorted(widths, width), 1, len(widths) - 1)
    lower = upper - 1
    if inverse:
        return lower, upper, (1 / width - 1 / widths[lower]) / (1 / widths[upper] - 1 / widths[lower])
    return lower, upper, (width - widths[lower]) / (widths[upper] - widths[lower])


class SwitchModel:
    """One switch device at one corner, at any width through interpolation between the fitted widths."""

    def __init__(self, data, device_name):
        try:
            self._read(data, device_name)
        except (KeyError, TypeError, ValueError, IndexError, AttributeError) as error:
            raise ModelError(f"the model cannot be built from the fits of {device_name}: {error!r}") from None

    def _read(self, data, device_name):
        if device_name not in data.get("devices", {}):
            raise ModelError(f"the fits hold no device {device_name}")
        entry = data["devices"][device_name]
        self.device = find_device(device_name)
        self.vdd = float(data["vdd"])
        self.widths = sorted(float(width) for width in entry["widths"])
        if len(self.widths) < 2:
            raise ModelError(f"{device_name}: {len(self.widths)} fitted widths, two are needed")
        fits = [entry["widths"][f"{width:g}"] for width in self.widths]
        self.lines = [number_fields(fit["line"], ("v_to", "d1", "d2")) for fit in fits]
        self.regions = [{region["name"]: number_fields(region, ("k_s", "alpha")) for region in fit["regions"]}
                        for fit in fits]
        for name in (START_REGION, TAIL_REGION):
            if any(name not in regions for regions in self.regions):
                raise ModelError(f"{device_name}: a width has no fit of region {name}")
        # the gate-driven switch stays in the pass bias, so it takes the law fitted there
        self.laws = [number_fields(fit["pass"], PARAMETERS + ("phi", "vout0")) for fit in fits]

        # every charge table on one evenly spaced grid of output and gate voltage, at two widths
        charges = entry["charges"]
        self.charges = {"widths_um": [float(width) for width in charges["widths_um"]],
                        "vs": list(map(float, charges["vs"])), "vgate": list(map(float, charges["vgate"]))}
        shape = (2, len(self.charges["vs"]), len(self.charges["vgate"]))
        for name in ("css", "csg", "capbs", "cgso"):
            table = np.asarray(charges[name], dtype=float)
            if table.shape != shape or not np.all(np.isfinite(table)):
                raise ModelError(f"{device_name}: the charge table {name} is not {shape[0]} by {shape[1]} by "
                                 f"{shape[2]} finite values")
            self.charges[name] = table
        uniform(self.charges["vs"], "output")
        uniform(self.charges["vgate"], "gate")

    # closed-form inputs

    def _linear(self, values, width):
        # narrow-width effects go as 1/W, so per-width quantities are interpolated in 1/W
        lower, upper, share = bracket(self.widths, width, inverse=True)
        values = np.asarray(values, dtype=float)
        return (1 - share) * values[lower] + share * values[upper]

    def _per_width(self, values, width):
        """A quantity that grows with W, interpolated per unit width."""
        return width * self._linear(np.asarray(values) / np.asarray(self.widths), width)

    def switch(self, width):
        def region(name):
            k_s = self._per_width([regions[name]["k_s"] for regions in self.regions], width)
            alpha = self._linear([regions[name]["alpha"] for regions in self.regions], width)
            return float(k_s), float(alpha)

        line = {key: float(self._linear([entry[key] for entry in self.lines], width)) for key in ("v_to", "d1", "d2")}
        return Switch(self.vdd, line["v_to"], line["d1"], line["d2"], region(START_REGION), region(TAIL_REGION))

    # node charges and channel current

    def node(self, width, vgate, vout):
        """The output node's own capacitance and its coupling to the gate, both in farads."""
        scalar = all(np.ndim(value) == 0 for value in (width, vgate, vout))
        width, vgate, vout = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float))
                                                   for value in (width, vgate, vout)))
        own, coupling = Batch(self, width).node(vgate, vout)
        return (float(own[0]), float(coupling[0])) if scalar else (own, coupling)

    def current(self, width, vgate, vout):
        """The pass fit's current at each point, interpolated per unit width in 1/W between the fitted widths."""
        scalar = all(np.ndim(value) == 0 for value in (width, vgate, vout))
        width, vgate, vout = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float))
                                                   for value in (width, vgate, vout)))
        current = Batch(self, width).current(vgate, vout)
        return float(current[0]) if scalar else current

    def final_level(self, width):
        """(VDD - d2)/(1 + d1) of the line at each width; vectorised, unlike switch."""
        d1 = self._linear([entry["d1"] for entry in self.lines], width)
        d2 = self._linear([entry["d2"] for entry in self.lines], width)
        return (self.vdd - d2) / (1 + d1)

    # variants

    def evaluate(self, variant, widths_um, loads_f, taus_s):
        if variant not in VARIANTS:
            raise ModelError(f"no variant {variant}; known: {', '.join(VARIANTS)}")
        widths, loads, taus = (np.atleast_1d(np.asarray(value, dtype=float)) for value in (widths_um, loads_f, taus_s))
        if not len(widths) == len(loads) == len(taus):
            raise ModelError(f"{len(widths)} widths, {len(loads)} loads and {len(taus)} ramps")
        if variant == "numerical":
            return integrate(self, widths, loads, taus)
        # the node holds the switch's own capacitance besides the load, taken at half the final level
        waves = []
        for width, load, tau in zip(widths, loads, taus):
            switch = self.switch(width)
            own, _ = self.node(width, self.vdd, switch.final_level / 2)
            waves.append(ClosedForm(switch, load + float(own), tau, variant))
        return waves


class Trajectory:
    """One point of the numerical variant: its output voltage and the charge that has passed the switch, at the
    integration's times."""

    def __init__(self, times, voltages, charges, tau_s, final, vdd):
        self.times = np.asarray(times)
        self.voltages = np.asarray(voltages)
        self.charges = np.asarray(charges)
        self.tau_s = tau_s
        self.final = final
        self.vdd = vdd

    def voltage(self, time):
        return np.interp(time, self.times, self.voltages)

    def current(self, time):
        """The switch's current, as the slope of its charge between integration steps."""
        return np.interp(time, self.times[1:], np.diff(self.charges) / np.diff(self.times))

    def crossing(self, level):
        above = np.nonzero(self.voltages >= level)[0]
        if not len(above):
            return None
        later = above[0]
        if later == 0:
            return float(self.times[0])
        before = later - 1
        share = (level - self.voltages[before]) / (self.voltages[later] - self.voltages[before])
        return float(self.times[before] + share * (self.times[later] - self.times[before]))

    def delay(self):
        if self.final < self.vdd / 2:
            return None
        crossing = self.crossing(self.vdd / 2)
        if crossing is None:
            raise ModelError(f"the integration ended at {self.times[-1]:.4g} s below 50% of VDD, short of its final "
                             f"level {self.final:.4g} V")
        return crossing - self.tau_s / 2

    def final_level(self):
        return self.final

    def charge(self, first, last):
        """The charge that passed the switch between two times."""
        return float(np.interp(last, self.times, self.charges) - np.interp(first, self.times, self.charges))


def uniform(axis, name):
    axis = np.asarray(axis, dtype=float)
    spacing = np.diff(axis)
    if len(axis) < 2 or not np.allclose(spacing, spacing[0]):
        raise ModelError(f"the charge table's {name} axis is not evenly spaced")
    return axis[0], spacing[0], len(axis)


class Batch:
    """The numerical variant's inputs gathered per point once: the pass fits of the two fitted widths around each
    point, in 1/W, and the node charges of the two charge widths, in W."""

    def __init__(self, model, widths):
        self.vdd = model.vdd
        lower, upper, self.share = bracket(model.widths, widths, inverse=True)
        laws = np.array([[law[key] for key in PARAMETERS] for law in model.laws])
        d1 = np.array([line["d1"] for line in model.lines])
        d2 = np.array([line["d2"] for line in model.lines])
        vout0 = np.array([law["vout0"] for law in model.laws])
        fitted = np.asarray(model.widths)
        self.phi = model.laws[0]["phi"]
        self.sides = [(laws[index].T, d1[index], d2[index], vout0[index], widths / fitted[index])
                      for index in (lower, upper)]
        charges = model.charges
        self.charge_share = bracket(charges["widths_um"], widths)[2]
        tables = {name: np.asarray(charges[name], dtype=float) for name in ("css", "csg", "capbs", "cgso")}
        own = tables["css"] + tables["capbs"] + tables["cgso"]
        coupling = tables["cgso"] - tables["csg"]
        # rows: own capacitance at the two charge widths, then coupling at both, each grid flattened
        self.stacked = np.stack([own[0], own[1], coupling[0], coupling[1]]).reshape(4, -1)
        self.outputs = uniform(charges["vs"], "output")
        self.gates = uniform(charges["vgate"], "gate")

    def current(self, vgate, vout, which=slice(None)):
        total = 0.0
        for weight, (laws, d1, d2, vout0, scale) in zip((1 - self.share[which], self.share[which]), self.sides):
            overdrive = vgate - vout - (d1[which] * vout + d2[which])
            total = total + weight * scale[which] * general_current(
                laws[:, which], self.phi, overdrive, self.vdd - vout, self.vdd - vout, vout - vout0[which])
        return total

    def node(self, vgate, vout, which=slice(None)):
        places = []
        for value, (first, spacing, count) in ((vout, self.outputs), (vgate, self.gates)):
            position = np.clip((value - first) / spacing, 0.0, count - 1.0)
            index = np.minimum(position.astype(int), count - 2)
            places.append((index, position - index))
        (row, across), (column, down) = places
        corner = row * self.gates[2] + column
        stacked = self.stacked
        found = ((1 - across) * (1 - down) * stacked[:, corner] + across * (1 - down) * stacked[:, corner + self.gates[2]]
                 + (1 - across) * down * stacked[:, corner + 1] + across * down * stacked[:, corner + self.gates[2] + 1])
        share = self.charge_share[which]
        return (1 - share) * found[0] + share * found[1], (1 - share) * found[2] + share * found[3]


def integrate(model, widths, loads, taus):
    """Fourth-order Runge-Kutta over every point at once, each with its own step: RAMP_STEPS steps over the ramp,
    then steps that grow by GROWTH, held to STABLE_SHARE of the node's time constant, until the switch current has
    fallen to I_0 W/L. Points that have finished drop out of the arithmetic."""
    vdd = model.vdd
    count = len(widths)
    batch = Batch(model, widths)
    limit = model.device.current_threshold(widths)
    finals = model.final_level(widths)

    def slope(time, vout, which):
        """dVout/dt and the switch's current."""
        ramping = time < taus[which]
        vgate = np.where(ramping, vdd * time / taus[which], vdd)
        own, coupling = batch.node(vgate, vout, which)
        rate = np.where(ramping, vdd / taus[which], 0.0)
        current = batch.current(vgate, vout, which)
        return (current + coupling * rate) / (loads[which] + own), current

    time = np.zeros(count)
    vout = np.zeros(count)
    passed = np.zeros(count)
    step = taus / RAMP_STEPS
    alive = np.arange(count)
    # each step's times, levels and charges of the points then alive, joined per point at the end
    history = [(np.arange(count), time.copy(), vout.copy(), passed.copy())]
    for _ in range(MAX_STEPS):
        if not len(alive):
            break
        now, level, taken = time[alive], vout[alive], step[alive]
        ramping = now < taus[alive] * (1 - 1e-9)
        if not ramping.all():
            vgate = np.where(ramping, vdd * now / taus[alive], vdd)
            own, _ = batch.node(vgate, level, alive)
            conductance = np.abs(batch.current(vgate, level + 1e-3, alive) - batch.current(vgate, level, alive)) / 1e-3
            stable = STABLE_SHARE * (loads[alive] + own) / np.maximum(conductance, 1e-30)
            taken = np.where(ramping, taus[alive] / RAMP_STEPS, np.minimum(taken * GROWTH, stable))
        first, first_current = slope(now, level, alive)
        second, second_current = slope(now + taken / 2, level + taken * first / 2, alive)
        third, third_current = slope(now + taken / 2, level + taken * second / 2, alive)
        fourth, fourth_current = slope(now + taken, level + taken * third, alive)
        level = level + taken * (first + 2 * second + 2 * third + fourth) / 6
        charge = passed[alive] + taken * (first_current + 2 * second_current + 2 * third_current + fourth_current) / 6
        now = now + taken
        time[alive], vout[alive], passed[alive], step[alive] = now, level, charge, taken
        history.append((alive, now, level, charge))
        switched = batch.current(np.where(now < taus[alive], vdd * now / taus[alive], vdd), level, alive)
        alive = alive[~((now >= taus[alive]) & (switched <= limit[alive]))]
    else:
        raise ModelError(f"{len(alive)} points still conduct more than I_0 W/L after {MAX_STEPS} steps")
    points = np.concatenate([entry[0] for entry in history])
    order = np.argsort(points, kind="stable")
    times = np.concatenate([entry[1] for entry in history])[order]
    voltages = np.concatenate([entry[2] for entry in history])[order]
    charges = np.concatenate([entry[3] for entry in history])[order]
    ends = np.cumsum(np.bincount(points, minlength=count))
    starts = ends - np.bincount(points, minlength=count)
    return [Trajectory(times[first:last], voltages[first:last], charges[first:last], float(taus[index]),
                       float(finals[index]), vdd) for index, (first, last) in enumerate(zip(starts, ends))]


def load_model(data, device_name):
    return SwitchModel(data, device_name)
