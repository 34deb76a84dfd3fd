import math
from dataclasses import dataclass

import numpy as np

from ..errors import SalixError

VARIANTS = ("paper", "exact", "numerical")


class ModelError(SalixError):
    pass


@dataclass(frozen=True)
class Switch:
    """The device inputs of the model for one width at one corner.

    start is (k_s, alpha) of the low-overdrive, high-V_DS region that eq. 5 uses, tail is (k_s, alpha) of the
    low-overdrive region at V_DS 1.2 V, where the exact variant's region 3 runs."""
    vdd: float
    v_to: float
    d1: float
    d2: float
    start: tuple
    tail: tuple

    @property
    def final_level(self):
        return (self.vdd - self.d2) / (1 + self.d1)

    def threshold(self, vout):
        return self.d1 * vout + self.d2


@dataclass
class ClosedForm:
    """The charging waveform of section 3 of the reference paper, or its exact variant, at one point.

    The gate ramps from 0 at t = 0 to VDD at tau. Conduction starts at 1.3 t_n, the current grows linearly up to the
    plateau at t_p (eq. 7), or up to tau when t_p falls after it (the fast case of section 3.2), and falls after tau
    as eq. 10's exponential (paper) or as the exact solution of eq. 3 with the gate at VDD (exact)."""
    switch: Switch
    load_f: float
    tau_s: float
    variant: str = "paper"

    def __post_init__(self):
        if self.variant not in ("paper", "exact"):
            raise ModelError(f"no closed-form variant {self.variant}")
        if not (self.load_f > 0 and self.tau_s > 0):
            raise ModelError(f"a load of {self.load_f:.4g} F and a ramp of {self.tau_s:.4g} s")
        switch, load, tau = self.switch, self.load_f, self.tau_s
        self.t_start = 1.3 * switch.v_to * tau / switch.vdd
        if self.t_start >= tau:
            raise ModelError(f"conduction starts at {self.t_start:.4g} s, after the ramp ends at {tau:.4g} s")

        # eq. 5 at the moved matching point, a quarter of the way from the start of conduction to tau
        self.t_match = self.t_start + (tau - self.t_start) / 4
        k_s, alpha = switch.start
        drive = switch.vdd * self.t_match / tau - switch.threshold(0.0)
        if drive <= 0:
            raise ModelError(f"the gate lies {-drive:.4g} V below the threshold at the matching point")
        self.gamma = k_s * drive ** alpha / (self.t_match - self.t_start)

        # eq. 7: the plateau starts where (1 + d1) dVout/dt reaches the input's slope
        plateau = self.t_start + load * switch.vdd / (tau * self.gamma * (1 + switch.d1))
        self.fast = plateau >= tau
        self.t_plateau = tau if self.fast else plateau
        self.current_plateau = self.gamma * (self.t_plateau - self.t_start)
        self.v_plateau = self.gamma * (self.t_plateau - self.t_start) ** 2 / (2 * load)
        self.v_tau = self.v_plateau + self.current_plateau * (tau - self.t_plateau) / load
        self.remaining = switch.final_level - self.v_tau
        if self.remaining <= 0:
            raise ModelError(f"the output reaches {self.v_tau:.4g} V by the end of the ramp, at or above the final "
                             f"level {switch.final_level:.4g} V")
        if self.variant == "paper":
            # eqs. 11 and 12: the tail's charge is what the load still lacks of the final level
            self.beta = self.current_plateau / (load * self.remaining)
        else:
            k_tail, alpha_tail = switch.tail
            if alpha_tail == 1:
                raise ModelError("the exact tail needs alpha other than 1")
            self.rate = k_tail * (1 + switch.d1) ** alpha_tail / load
            self.alpha_tail = alpha_tail

    def voltage(self, time):
        time = np.asarray(time, dtype=float)
        load = self.load_f
        rising = self.gamma * np.clip(time - self.t_start, 0.0, None) ** 2 / (2 * load)
        plateau = self.v_plateau + self.current_plateau * (time - self.t_plateau) / load
        found = np.where(time < self.t_plateau, rising, plateau)
        return np.where(time < self.tau_s, found, self.switch.final_level - self._tail(time - self.tau_s))

    def current(self, time):
        time = np.asarray(time, dtype=float)
        rising = self.gamma * np.clip(time - self.t_start, 0.0, None)
        found = np.where(time < self.t_plateau, rising, self.current_plateau)
        after = np.clip(time - self.tau_s, 0.0, None)
        if self.variant == "paper":
            tail = self.current_plateau * np.exp(-self.beta * after)
        else:
            tail = self.load_f * self.rate * self._tail(after) ** self.alpha_tail
        return np.where(time < self.tau_s, found, tail)

    def _tail(self, after):
        """The voltage still missing from the final level, after > 0 seconds past tau."""
        after = np.clip(after, 0.0, None)
        if self.variant == "paper":
            return self.remaining * np.exp(-self.beta * after)
        power = 1 - self.alpha_tail
        return (self.remaining ** power - power * self.rate * after) ** (1 / power)

    def crossing(self, level):
        """The time at which the output reaches level, or None when it never does."""
        load, final = self.load_f, self.switch.final_level
        if level >= final:
            return None
        if level <= 0:
            return self.t_start
        if level <= self.v_plateau:
            return self.t_start + math.sqrt(2 * load * level / self.gamma)
        if level <= self.v_tau:
            return self.t_plateau + (level - self.v_plateau) * load / self.current_plateau
        missing = final - level
        if self.variant == "paper":
            return self.tau_s + math.log(self.remaining / missing) / self.beta
        power = 1 - self.alpha_tail
        return self.tau_s + (self.remaining ** power - missing ** power) / (power * self.rate)

    def delay(self):
        """From the input's 50% of VDD to the output's, or None when the final level lies below 50% of VDD."""
        crossing = self.crossing(self.switch.vdd / 2)
        return None if crossing is None else crossing - self.tau_s / 2

    def charge(self, first, last):
        """The charge delivered to the load between two times."""
        return self.load_f * float(self.voltage(last) - self.voltage(first))

    def final_level(self):
        return self.switch.final_level
