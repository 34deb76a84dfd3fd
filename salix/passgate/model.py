import numpy as np

from .devices import device as find_device
from .fits import general_current
from .waveform import VARIANTS, ClosedForm, ModelError, Switch

# regions of the per-region fits that the closed forms take: eq. 5's start and the exact variant's tail
START_REGION = "low_vds_1.80"
TAIL_REGION = "low_vds_1.20"
RAMP_STEPS = 200
# after the ramp each step may grow by this factor, and is held to a share of the node's time constant
GROWTH = 1.03
STABLE_SHARE = 0.5
MAX_STEPS = 20000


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


def grid_lookup(table, rows, columns, row, column):
    """Bilinear lookup on a grid, held at its edges."""
    rows, columns = np.asarray(rows), np.asarray(columns)
    row = np.clip(np.asarray(row, dtype=float), rows[0], rows[-1])
    column = np.clip(np.asarray(column, dtype=float), columns[0], columns[-1])
    upper_row = np.clip(np.searchsorted(rows, row), 1, len(rows) - 1)
    upper_column = np.clip(np.searchsorted(columns, column), 1, len(columns) - 1)
    lower_row, lower_column = upper_row - 1, upper_column - 1
    across = (row - rows[lower_row]) / (rows[upper_row] - rows[lower_row])
    down = (column - columns[lower_column]) / (columns[upper_column] - columns[lower_column])
    table = np.asarray(table)
    return ((1 - across) * (1 - down) * table[lower_row, lower_column] + across * (1 - down) * table[upper_row, lower_column]
            + (1 - across) * down * table[lower_row, upper_column] + across * down * table[upper_row, upper_column])


class SwitchModel:
    """One switch device at one corner, at any width through interpolation between the fitted widths."""

    def __init__(self, data, device_name):
        if device_name not in data.get("devices", {}):
            raise ModelError(f"the fits hold no device {device_name}")
        entry = data["devices"][device_name]
        self.device = find_device(device_name)
        self.vdd = float(data["vdd"])
        self.widths = sorted(float(width) for width in entry["widths"])
        self.fits = [entry["widths"][f"{width:g}"] for width in self.widths]
        self.lines = [fit["line"] for fit in self.fits]
        self.regions = [{region["name"]: region for region in fit["regions"]} for fit in self.fits]
        for name in (START_REGION, TAIL_REGION):
            if any(name not in regions for regions in self.regions):
                raise ModelError(f"{device_name}: a width has no fit of region {name}")
        # the gate-driven switch stays in the pass bias, so it takes the law fitted there
        self.laws = [fit["pass"] for fit in self.fits]
        self.charges = entry["charges"]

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

    # node charges

    def node(self, width, vgate, vout):
        """The output node's own capacitance and its coupling to the gate, both in farads."""
        charges = self.charges
        share = bracket(charges["widths_um"], width)[2]
        found = {}
        for name in ("css", "csg", "capbs", "cgso"):
            table = np.asarray(charges[name])
            at = [grid_lookup(table[index], charges["vs"], charges["vgate"], vout, vgate) for index in (0, 1)]
            found[name] = (1 - share) * at[0] + share * at[1]
        return found["css"] + found["capbs"] + found["cgso"], found["cgso"] - found["csg"]

    # channel current

    def current(self, width, vgate, vout):
        """The pass fit's current at each point, interpolated per unit width in 1/W between the fitted widths."""
        scalar = np.ndim(width) == 0 and np.ndim(vgate) == 0 and np.ndim(vout) == 0
        width, vgate, vout = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float))
                                                   for value in (width, vgate, vout)))
        lower, upper, share = bracket(self.widths, width, inverse=True)
        found = []
        for fitted, line, law in zip(self.widths, self.lines, self.laws):
            overdrive = vgate - vout - (line["d1"] * vout + line["d2"])
            parameters = [law[key] for key in ("c0", "c1", "c2", "lam", "kappa", "m", "sigma", "n", "tau", "beta")]
            found.append(general_current(parameters, law["phi"], overdrive, self.vdd - vout, self.vdd - vout,
                                         vout - law["vout0"]) / fitted)
        found = np.array(found)
        columns = np.arange(width.size)
        current = width * ((1 - share) * found[lower, columns] + share * found[upper, columns])
        return float(current[0]) if scalar else current

    def final_level(self, width):
        switch = self.switch(width)
        return switch.final_level

    # variants

    def evaluate(self, variant, widths_um, loads_f, taus_s):
        if variant not in VARIANTS:
            raise ModelError(f"no variant {variant}; known: {', '.join(VARIANTS)}")
        widths, loads, taus = (np.atleast_1d(np.asarray(value, dtype=float)) for value in (widths_um, loads_f, taus_s))
        if not len(widths) == len(loads) == len(taus):
            raise ModelError(f"{len(widths)} widths, {len(loads)} loads and {len(taus)} ramps")
        if variant == "numerical":
            return integrate(self, widths, loads, taus)
        waves = []
        for width, load, tau in zip(widths, loads, taus):
            switch = self.switch(width)
            own, _ = self.node(width, self.vdd, switch.final_level / 2)
            waves.append(Loaded(ClosedForm(switch, load + float(own), tau, variant), load))
        return waves


class Loaded:
    """A closed form whose node holds the switch's own capacitance besides the load; charge is the load's."""

    def __init__(self, form, load_f):
        self.form = form
        self.load_f = load_f

    def delay(self):
        return self.form.delay()

    def final_level(self):
        return self.form.final_level()

    def voltage(self, time):
        return self.form.voltage(time)

    def current(self, time):
        """The load's current."""
        return self.form.current(time) * self.load_f / self.form.load_f

    def charge(self, first, last):
        """The charge delivered to the load between two times."""
        return self.load_f * float(self.form.voltage(last) - self.form.voltage(first))


class Trajectory:
    """One point of the numerical variant: its output voltage at the integration's times."""

    def __init__(self, times, voltages, load_f, tau_s, final, vdd):
        self.times = np.asarray(times)
        self.voltages = np.asarray(voltages)
        self.load_f = load_f
        self.tau_s = tau_s
        self.final = final
        self.vdd = vdd

    def voltage(self, time):
        return np.interp(time, self.times, self.voltages)

    def current(self, time):
        return self.load_f * np.interp(time, self.times[1:], np.diff(self.voltages) / np.diff(self.times))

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
        return self.load_f * float(self.voltage(last) - self.voltage(first))


def integrate(model, widths, loads, taus):
    """Fourth-order Runge-Kutta over every point at once, each with its own step: RAMP_STEPS steps over the ramp,
    then steps that grow by GROWTH, held to STABLE_SHARE of the node's time constant, until the switch current has
    fallen to I_0 W/L."""
    vdd = model.vdd
    count = len(widths)
    limit = np.array([model.device.current_threshold(width) for width in widths])
    finals = np.array([model.final_level(width) for width in widths])

    def gate(time):
        return vdd * np.clip(time / taus, 0.0, 1.0), np.where(time < taus, vdd / taus, 0.0)

    def slope(time, vout):
        vgate, rate = gate(time)
        own, coupling = model.node(widths, vgate, vout)
        return (model.current(widths, vgate, vout) + coupling * rate) / (loads + own)

    time = np.zeros(count)
    vout = np.zeros(count)
    step = taus / RAMP_STEPS
    active = np.ones(count, dtype=bool)
    times, voltages = [time.copy()], [vout.copy()]
    for _ in range(MAX_STEPS):
        if not active.any():
            break
        ramping = time < taus * (1 - 1e-9)
        if not ramping.all():
            vgate = gate(time)[0]
            own, _ = model.node(widths, vgate, vout)
            conductance = np.abs(model.current(widths, vgate, vout + 1e-3) - model.current(widths, vgate, vout)) / 1e-3
            stable = STABLE_SHARE * (loads + own) / np.maximum(conductance, 1e-30)
            step = np.where(ramping, taus / RAMP_STEPS, np.minimum(step * GROWTH, stable))
        step = np.where(active, step, 0.0)
        first = slope(time, vout)
        second = slope(time + step / 2, vout + step * first / 2)
        third = slope(time + step / 2, vout + step * second / 2)
        fourth = slope(time + step, vout + step * third)
        vout = vout + step * (first + 2 * second + 2 * third + fourth) / 6
        time = time + step
        times.append(time.copy())
        voltages.append(vout.copy())
        switched = model.current(widths, gate(time)[0], vout)
        active &= ~((time >= taus) & (switched <= limit))
    else:
        raise ModelError(f"{int(active.sum())} points still conduct more than I_0 W/L after {MAX_STEPS} steps")
    times, voltages = np.array(times), np.array(voltages)
    waves = []
    for index in range(count):
        moving = np.concatenate(([True], np.diff(times[:, index]) > 0))
        waves.append(Trajectory(times[moving, index], voltages[moving, index], float(loads[index]),
                                float(taus[index]), float(finals[index]), vdd))
    return waves


def load_model(data, device_name):
    return SwitchModel(data, device_name)
