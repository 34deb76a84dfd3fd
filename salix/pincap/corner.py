from dataclasses import dataclass

from ..kit import model_section


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    time_unit_s: float
    capacitance_unit_f: float
    slew_lower: dict
    slew_upper: dict
    input_threshold: dict
    output_threshold: dict
    slew_derate: float

    @property
    def section(self):
        return model_section(self.process)

    def threshold_time(self, slew):
        """Time between the slew thresholds of a Liberty slew: the slew times slew_derate_from_library."""
        return slew * self.slew_derate

    def transition(self, threshold_time):
        """The Liberty slew of an edge whose time between the slew thresholds is threshold_time."""
        return threshold_time / self.slew_derate

    def ramp(self, slew, edge):
        """Full-swing time of the straight ramp of a Liberty slew."""
        return self.threshold_time(slew) / (self.slew_upper[edge] - self.slew_lower[edge])

    def level(self, share):
        return share * self.vdd


def corner_from_header(header):
    share = lambda value: float(value) / 100.0
    return Corner(
        name=header.corner,
        process=header.process_corner,
        vdd=header.voltage,
        temp=header.temperature,
        time_unit_s=header.time_unit_s,
        capacitance_unit_f=header.capacitance_unit_f,
        slew_lower={"rise": share(header.slew_lower_threshold_pct_rise), "fall": share(header.slew_lower_threshold_pct_fall)},
        slew_upper={"rise": share(header.slew_upper_threshold_pct_rise), "fall": share(header.slew_upper_threshold_pct_fall)},
        input_threshold={"rise": share(header.input_threshold_pct_rise), "fall": share(header.input_threshold_pct_fall)},
        output_threshold={"rise": share(header.output_threshold_pct_rise), "fall": share(header.output_threshold_pct_fall)},
        slew_derate=float(header.slew_derate_from_library),
    )
