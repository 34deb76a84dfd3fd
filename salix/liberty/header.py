import re
from dataclasses import dataclass
from decimal import Decimal

from salix.liberty.errors import HeaderError

PREFIX_EXPONENT = {
    "T": 12,
    "G": 9,
    "M": 6,
    "k": 3,
    "": 0,
    "m": -3,
    "u": -6,
    "n": -9,
    "p": -12,
    "f": -15,
    "a": -18,
}

UNIT_TEXT = re.compile(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)?\s*([A-Za-z]+)\s*\Z")

PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")

NUMBERS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_voltage",
    "nom_temperature",
    "nom_process",
)


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    voltage: float
    temperature: float
    process: float


@dataclass(frozen=True)
class Header:
    source: str
    library: str

    time_unit: str
    capacitive_load_unit: tuple
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str

    time_unit_s: float
    capacitance_unit_f: float
    voltage_unit_v: float
    current_unit_a: float
    power_unit_w: float
    resistance_unit_ohm: float

    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float

    nom_voltage: float
    nom_temperature: float
    nom_process: float

    default_operating_conditions: str
    operating_conditions: tuple
    corner: str
    process_corner: str | None

    @property
    def conditions(self):
        for conditions in self.operating_conditions:
            if conditions.name == self.default_operating_conditions:
                return conditions
        raise HeaderError(f"{self.source}: no operating_conditions group named {self.default_operating_conditions}")

    @property
    def voltage(self):
        return self.conditions.voltage

    @property
    def temperature(self):
        return self.conditions.temperature

    @property
    def process(self):
        return self.conditions.process


def unit_decimal(text, base, source, attribute):
    """The size of a unit such as 1ns or 10ps in base units, as an exact decimal."""
    match = UNIT_TEXT.match(text)
    if match:
        multiplier, symbol = match.group(1) or "1", match.group(2)
        if symbol.lower().endswith(base.lower()):
            prefix = symbol[: len(symbol) - len(base)]
            if prefix in PREFIX_EXPONENT:
                if Decimal(multiplier) <= 0:
                    raise HeaderError(f"{source}: {attribute} {text!r} has a multiplier that is not positive")
                return Decimal(multiplier).scaleb(PREFIX_EXPONENT[prefix])
    raise HeaderError(f"{source}: {attribute} {text!r} is not a known unit of {base}")


def unit_scale(text, base, source, attribute):
    # scale in decimal and round once, so 1ns gives exactly the float 1e-9
    return float(unit_decimal(text, base, source, attribute))


def required_value(group, name, source, where=""):
    attribute = group.attribute(name)
    if attribute is None:
        raise HeaderError(f"{source}: {where}{name} is missing")
    return attribute.value


def required_text(group, name, source, where=""):
    return required_value(group, name, source, where).text


def required_number(group, name, source, where=""):
    return required_value(group, name, source, where).number(f"{where}{name}", source, HeaderError)


def read_capacitive_load_unit(library, source):
    entry = library.complex("capacitive_load_unit")
    if entry is None:
        raise HeaderError(f"{source}: capacitive_load_unit is missing")
    if len(entry.values) != 2:
        raise HeaderError(f"{source}: capacitive_load_unit needs a multiplier and a unit, found {len(entry.values)} values")

    multiplier, symbol = entry.values
    number = multiplier.number("capacitive_load_unit multiplier", source, HeaderError)
    if number <= 0:
        raise HeaderError(f"{multiplier.place(source)}: capacitive_load_unit multiplier {multiplier.text.strip()!r} "
                          f"is not positive")
    scale = unit_scale(multiplier.text.strip() + symbol.text, "f", multiplier.place(source), "capacitive_load_unit")
    return (number, symbol.text), scale


def read_operating_conditions(library, source):
    found = []
    for group in library.groups("operating_conditions"):
        where = f"operating_conditions ({group.name}) "
        found.append(
            OperatingConditions(
                name=group.name,
                voltage=required_number(group, "voltage", source, where),
                temperature=required_number(group, "temperature", source, where),
                process=required_number(group, "process", source, where),
            )
        )
    return tuple(found)


def read_header(library, source):
    units = {}
    for attribute, base in (
        ("time_unit", "s"),
        ("voltage_unit", "V"),
        ("current_unit", "A"),
        ("leakage_power_unit", "W"),
        ("pulling_resistance_unit", "ohm"),
    ):
        value = required_value(library, attribute, source)
        units[attribute] = (value.text, unit_scale(value.text, base, value.place(source), attribute))

    capacitive_load_unit, capacitance_unit_f = read_capacitive_load_unit(library, source)

    numbers = {name: required_number(library, name, source) for name in NUMBERS}

    corner = required_text(library, "default_operating_conditions", source)
    operating_conditions = read_operating_conditions(library, source)
    if corner not in (conditions.name for conditions in operating_conditions):
        raise HeaderError(f"{source}: default_operating_conditions names {corner}, which has no operating_conditions group")

    return Header(
        source=source,
        library=library.name,
        time_unit=units["time_unit"][0],
        capacitive_load_unit=capacitive_load_unit,
        voltage_unit=units["voltage_unit"][0],
        current_unit=units["current_unit"][0],
        leakage_power_unit=units["leakage_power_unit"][0],
        pulling_resistance_unit=units["pulling_resistance_unit"][0],
        time_unit_s=units["time_unit"][1],
        capacitance_unit_f=capacitance_unit_f,
        voltage_unit_v=units["voltage_unit"][1],
        current_unit_a=units["current_unit"][1],
        power_unit_w=units["leakage_power_unit"][1],
        resistance_unit_ohm=units["pulling_resistance_unit"][1],
        default_operating_conditions=corner,
        operating_conditions=operating_conditions,
        corner=corner,
        process_corner=corner[:2] if corner[:2] in PROCESS_CORNERS else None,
        **numbers,
    )
