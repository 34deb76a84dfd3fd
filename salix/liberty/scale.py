from decimal import Decimal

from salix.liberty.errors import LibertyError
from salix.liberty.header import UNIT_TEXT, unit_decimal
from salix.liberty.paths import first_place
from salix.liberty.tree import NUMBER, Attribute, Complex, Group, Value

TIME = "time"
CAPACITANCE = "capacitance"
ENERGY = "energy"
NONE = None
UNIT = "unit"


def names(kind, *attributes):
    return {attribute: kind for attribute in attributes}


LIBRARY = {
    **names(UNIT, "time_unit", "capacitive_load_unit"),
    **names(CAPACITANCE, "default_inout_pin_cap", "default_input_pin_cap", "default_output_pin_cap",
            "default_max_capacitance", "default_wire_load_capacitance"),
    **names(TIME, "default_max_transition"),
    **names(
        NONE,
        # units that scale leaves alone
        "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
        # thresholds, corner and the names of other groups
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
        "nom_voltage", "nom_temperature", "nom_process", "default_operating_conditions", "default_wire_load",
        "default_wire_load_mode", "default_wire_load_selection", "default_wire_load_resistance",
        "default_wire_load_area",
        # power is in leakage_power_unit, fanout has no unit
        "default_cell_leakage_power", "default_leakage_power_density", "default_fanout_load", "default_max_fanout",
        "bus_naming_style", "delay_model", "technology", "revision", "date", "comment", "library_features",
        "in_place_swap_mode", "simulation", "voltage_map", "define",
        # string attributes that the kit defines for its characterisation tool
        "default_arc_mode", "default_constraint_arc_mode", "driver_model", "min_pulse_width_mode",
        "switching_power_split_model", "def_sim_opt", "leakage_sim_opt", "simulator",
    ),
}

GROUPS = {
    "library": LIBRARY,
    "operating_conditions": names(NONE, "voltage", "process", "temperature", "tree_type"),
    "wire_load": {**names(CAPACITANCE, "capacitance"), **names(NONE, "resistance", "slope", "area", "fanout_length")},
    "input_voltage": names(NONE, "vih", "vil", "vimax", "vimin"),
    "output_voltage": names(NONE, "voh", "vol", "vomax", "vomin"),
    "cell": names(
        NONE, "area", "cell_footprint", "always_on", "clock_gating_integrated_cell", "driver_waveform",
        "driver_waveform_rise", "driver_waveform_fall", "is_isolation_cell", "is_level_shifter", "level_shifter_type",
        "dont_use", "dont_touch", "cell_leakage_power", "input_voltage_range", "output_voltage_range",
    ),
    "leakage_power": names(NONE, "value", "when", "related_pg_pin"),
    "pg_pin": names(NONE, "pg_type", "voltage_name", "physical_connection", "related_bias_pin", "direction",
                    "std_cell_main_rail"),
    "pin": {
        **names(CAPACITANCE, "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
                "min_capacitance", "rise_capacitance_range", "fall_capacitance_range",
                "salix_miller_rise_capacitance", "salix_miller_fall_capacitance"),
        **names(TIME, "max_transition", "min_transition", "min_pulse_width_high", "min_pulse_width_low",
                "min_period"),
        **names(
            NONE, "direction", "function", "three_state", "state_function", "power_down_function", "internal_node",
            "clock", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin", "clock_gate_test_pin",
            "clock_gate_obs_pin", "always_on", "input_signal_level", "output_signal_level", "isolation_cell_data_pin",
            "isolation_cell_enable_pin", "level_shifter_data_pin", "level_shifter_enable_pin", "nextstate_type",
            "related_ground_pin", "related_power_pin", "signal_type", "test_output_only", "driver_type",
            "fanout_load", "max_fanout", "min_fanout", "input_voltage", "output_voltage",
        ),
    },
    "timing": names(NONE, "related_pin", "related_output_pin", "related_bus_pins", "timing_sense", "timing_type",
                    "when", "sdf_cond", "sdf_cond_start", "sdf_cond_end", "sim_opt", "violation_delay_degrade_pct",
                    "mode"),
    "internal_power": names(NONE, "related_pin", "when", "related_pg_pin"),
    "ff": names(NONE, "clear", "clear_preset_var1", "clear_preset_var2", "clocked_on", "clocked_on_also",
                "next_state", "preset"),
    "latch": names(NONE, "clear", "clear_preset_var1", "clear_preset_var2", "enable", "enable_also", "data_in",
                   "preset"),
    "statetable": names(NONE, "table"),
    "test_cell": {},
}

TABLES = {
    **names(TIME, "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
            "fall_constraint", "normalized_driver_waveform"),
    **names(ENERGY, "rise_power", "fall_power", "power"),
}

TABLE_ATTRIBUTES = names(NONE, "driver_waveform_name")

TEMPLATES = ("lu_table_template", "power_lut_template")

VARIABLES = {
    **names(TIME, "input_net_transition", "input_transition_time", "related_pin_transition",
            "constrained_pin_transition", "input_noise_width", "time"),
    **names(CAPACITANCE, "total_output_net_capacitance", "related_out_total_output_net_capacitance",
            "output_net_wire_cap", "output_net_pin_cap"),
    **names(NONE, "normalized_voltage", "input_voltage", "output_voltage", "input_noise_height",
            "output_net_length"),
}

INDICES = ("index_1", "index_2", "index_3", "index_4")

TIME_PREFIXES = ("f", "p", "n", "u", "m", "")
MULTIPLIERS = ("1", "10", "100")


class ScaleError(LibertyError):
    pass


def target_unit(text, base, prefixes):
    # the units that OpenSTA reads: a multiplier of 1, 10 or 100 and a known prefix
    match = UNIT_TEXT.match(text)
    if match:
        multiplier, symbol = match.group(1) or "1", match.group(2)
        prefix = symbol[:-1].lower() if symbol.lower().endswith(base) else None
        if multiplier in MULTIPLIERS and prefix in prefixes:
            return multiplier, prefix, unit_decimal(f"{multiplier}{prefix}{base}", base, text, text)
    raise ScaleError(f"unknown {'time' if base == 's' else 'capacitance'} unit {text!r}; give 1, 10 or 100 and "
                     f"{', '.join(prefix + base for prefix in prefixes)}")


def scaled_number(text, factor, place, name):
    piece = text.strip()
    if not NUMBER.fullmatch(piece):
        raise ScaleError(f"{place}: {name} {piece!r} is not a number")
    if factor == 1:
        return piece
    return format(Decimal(piece) * factor, "f")


def scaled_value(value, factor, name):
    if factor == 1:
        return value
    pieces = value.text.split(",")
    text = ", ".join(scaled_number(piece, factor, value.place(), name) for piece in pieces)
    return Value(text, value.quoted, value.line, value.source)


class Scaler:
    def __init__(self, library, source, time, capacitance, keep=()):
        self.library = library
        self.source = source
        self.keep = set(keep)
        self.time = target_unit(time, "s", TIME_PREFIXES)
        self.capacitance = target_unit(capacitance, "f", ("f", "p"))

        time_unit = self.required(library.attribute("time_unit"), "time_unit")
        old_time = unit_decimal(time_unit.value.text, "s", time_unit.value.place(source), "time_unit")
        load_unit = self.required(library.complex("capacitive_load_unit"), "capacitive_load_unit")
        if len(load_unit.values) != 2:
            raise ScaleError(f"{self.place(load_unit.values)}: capacitive_load_unit needs a multiplier and a unit")
        multiplier, symbol = load_unit.values
        old_capacitance = unit_decimal(multiplier.text.strip() + symbol.text, "f", multiplier.place(source),
                                       "capacitive_load_unit")

        time_factor = (old_time / self.time[2]).normalize()
        capacitance_factor = (old_capacitance / self.capacitance[2]).normalize()
        # energy is capacitance times voltage squared, and the voltage unit stays
        self.factors = {TIME: time_factor, CAPACITANCE: capacitance_factor, ENERGY: capacitance_factor, NONE: 1}
        self.templates = {}
        for group in library.groups():
            if group.kind in TEMPLATES:
                self.templates.setdefault(group.name, {})[group.kind] = group

    def required(self, item, name):
        if item is None:
            raise ScaleError(f"{self.source}: {name} is missing")
        return item

    def place(self, values):
        for value in values:
            if value.place():
                return value.place()
        return self.source

    def unknown(self, what, trail, place):
        where = "/".join(f"{group.kind}({group.name or ''})" for group in trail)
        raise ScaleError(f"{place}: scale does not know the unit of {what} in {where}")

    def run(self):
        self.group(self.library, [self.library])
        return self.library

    def group(self, group, trail):
        known = GROUPS[group.kind]
        for item in group.items:
            if isinstance(item, Group):
                self.child(item, trail + [item])
            elif item.name in self.keep:
                continue
            elif isinstance(item, Attribute):
                if item.name not in known:
                    self.unknown(item.name, trail, item.value.place(self.source))
                self.attribute(item, known[item.name])
            else:
                if item.name not in known:
                    self.unknown(item.name, trail, self.place(item.values))
                self.complex(item, known[item.name])

    def child(self, group, trail):
        if group.kind in TABLES:
            self.table(group, trail)
        elif group.kind in TEMPLATES:
            self.template(group, trail)
        elif group.kind in GROUPS and group.kind != "library":
            self.group(group, trail)
        else:
            self.unknown(f"group {group.kind}", trail[:-1], first_place(group, self.source))

    def attribute(self, item, kind):
        if kind == UNIT:
            multiplier, prefix, _ = self.time
            item.value = Value(f"{multiplier}{prefix}s", item.value.quoted, item.value.line, item.value.source)
        elif kind is not NONE:
            item.value = scaled_value(item.value, self.factors[kind], item.name)

    def complex(self, item, kind):
        if kind == UNIT:
            multiplier, prefix, _ = self.capacitance
            old_multiplier, old_symbol = item.values
            item.values = [Value(multiplier, old_multiplier.quoted, old_multiplier.line, old_multiplier.source),
                           Value(f"{prefix}f", old_symbol.quoted, old_symbol.line, old_symbol.source)]
        elif kind is not NONE:
            item.values = [scaled_value(value, self.factors[kind], item.name) for value in item.values]

    def variables(self, group, template, trail):
        found = {}
        for number, index in enumerate(INDICES, 1):
            variable = template.get(f"variable_{number}") if template is not None else None
            if variable is None:
                continue
            if variable not in VARIABLES:
                self.unknown(f"variable_{number} {variable}", trail, first_place(template or group, self.source))
            found[index] = VARIABLES[variable]
        return found

    def template(self, group, trail):
        kinds = self.variables(group, group, trail)
        for item in group.items:
            if isinstance(item, Attribute) and item.name.startswith("variable_") and item.name[9:].isdigit():
                continue
            if isinstance(item, Complex) and item.name in kinds:
                item.values = [scaled_value(value, self.factors[kinds[item.name]], item.name) for value in item.values]
                continue
            name = item.kind if isinstance(item, Group) else item.name
            self.unknown(name, trail, first_place(group, self.source))

    def table_template(self, group, trail):
        name = group.name
        if name in (None, "scalar"):
            return None
        found = self.templates.get(name)
        if not found:
            raise ScaleError(f"{first_place(group, self.source)}: {group.kind} names template {name}, which the "
                             f"library does not define")
        wanted = "power_lut_template" if TABLES[group.kind] == ENERGY else "lu_table_template"
        return found.get(wanted) or next(iter(found.values()))

    def table(self, group, trail):
        template = self.table_template(group, trail)
        kinds = self.variables(group, template, trail)
        for item in group.items:
            if isinstance(item, Complex) and item.name == "values":
                kind = TABLES[group.kind]
            elif isinstance(item, Complex) and item.name in INDICES:
                if item.name not in kinds:
                    self.unknown(f"{item.name} (its template {group.name} gives no variable for it)", trail,
                                 self.place(item.values))
                kind = kinds[item.name]
            elif isinstance(item, Attribute) and item.name in TABLE_ATTRIBUTES:
                continue
            else:
                name = item.kind if isinstance(item, Group) else item.name
                self.unknown(name, trail, first_place(group, self.source))
            item.values = [scaled_value(value, self.factors[kind], item.name) for value in item.values]


def scale(library, source, time, capacitance, keep=()):
    """The library in other time and capacitance units, changed in place.

    keep names attributes to copy as they are, such as a file's own attributes that carry no unit."""
    if library.kind != "library":
        raise ScaleError(f"{source}: the top group is {library.kind}, not library")
    return Scaler(library, source, time, capacitance, keep).run()
