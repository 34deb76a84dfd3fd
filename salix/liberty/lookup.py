import re
from bisect import bisect_right

import numpy as np

from salix.liberty.errors import LibertyError


def parse_numbers(values, where):
    numbers = []
    for value in values:
        numbers += value.numbers(where)
    return numbers


def read_index(group, name, where):
    entry = group.complex(name)
    return None if entry is None else parse_numbers(entry.values, f"{where} {name}")


def check_index(index, name):
    if index is None:
        return None
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or index.size == 0:
        raise LibertyError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(index)):
        raise LibertyError(f"{name} holds a value that is not finite")
    if np.any(np.diff(index) <= 0):
        raise LibertyError(f"{name} is not strictly increasing: {index.tolist()}")
    return index


def interval(index, x):
    # OpenSTA keeps the first or last interval outside the grid, so lookups extrapolate
    if x <= index[0]:
        position = 0
    elif x >= index[-1]:
        position = len(index) - 2
    else:
        position = bisect_right(index, x) - 1
    lower, upper = index[position], index[position + 1]
    return position, (x - lower) / (upper - lower)


def interpolate(index, row, x):
    if len(index) == 1:
        return row[0]
    position, fraction = interval(index, x)
    return (1.0 - fraction) * row[position] + fraction * row[position + 1]


class Table:
    def __init__(self, index_1, index_2, values):
        self.index_1 = check_index(index_1, "index_1")
        self.index_2 = check_index(index_2, "index_2")
        try:
            self.values = np.asarray(values, dtype=float)
        except ValueError:
            raise LibertyError("values rows differ in length or hold a value that is not a number") from None

        if self.index_1 is None:
            if self.index_2 is not None:
                raise LibertyError("index_2 is given without index_1")
            if self.values.size != 1:
                raise LibertyError(f"a table without index_1 holds one value, found {self.values.size}")
            self.values = self.values.reshape(())
            shape = ()
        elif self.index_2 is None:
            shape = (len(self.index_1),)
        else:
            shape = (len(self.index_1), len(self.index_2))
        if self.values.shape != shape:
            raise LibertyError(f"values have shape {self.values.shape}, the indices need {shape}")

        self.axis_1 = None if self.index_1 is None else self.index_1.tolist()
        self.axis_2 = None if self.index_2 is None else self.index_2.tolist()
        self.rows = self.values.tolist()

    @classmethod
    def from_group(cls, group, template=None):
        """The table of group, with the indices of its template where the group gives none."""
        where = f"{group.kind} ({', '.join(value.text for value in group.args)})"
        for owner in (group, template):
            entry = None if owner is None else owner.complex("index_3")
            if entry is not None:
                place = entry.values[0].place() if entry.values else None
                prefix = f"{place}: " if place else ""
                raise LibertyError(f"{prefix}{where}: three-dimensional tables (index_3) are not supported")

        index_1 = read_index(group, "index_1", where)
        index_2 = read_index(group, "index_2", where)
        if template is not None:
            if index_1 is None:
                index_1 = read_index(template, "index_1", where)
            if index_2 is None:
                index_2 = read_index(template, "index_2", where)

        entry = group.complex("values")
        if entry is None:
            raise LibertyError(f"{where}: values are missing")
        rows = [row.numbers(f"{where} values row {number}") for number, row in enumerate(entry.values, 1)]

        try:
            if index_1 is None:
                values = [number for row in rows for number in row]
            elif index_2 is None:
                if len(rows) != 1:
                    raise LibertyError(f"values have {len(rows)} rows, a table on index_1 alone needs one")
                values = rows[0]
            else:
                if len(rows) != len(index_1):
                    raise LibertyError(f"values have {len(rows)} rows for {len(index_1)} index_1 points")
                for number, row in enumerate(rows, 1):
                    if len(row) != len(index_2):
                        raise LibertyError(f"values row {number} has {len(row)} numbers for {len(index_2)} index_2 points")
                values = rows
            return cls(index_1, index_2, values)
        except LibertyError as error:
            place = entry.values[0].place() if entry.values else None
            prefix = f"{place}: " if place else ""
            raise LibertyError(f"{prefix}{where}: {error}") from None

    def lookup(self, x, y=None):
        if self.axis_1 is None:
            return float(self.rows)

        if self.axis_2 is None:
            if y is not None:
                raise LibertyError("a table on index_1 alone takes no index_2 value")
            return float(interpolate(self.axis_1, self.rows, x))
        if y is None:
            raise LibertyError("lookup needs a value on index_2")

        if len(self.axis_1) == 1:
            return float(interpolate(self.axis_2, self.rows[0], y))
        if len(self.axis_2) == 1:
            return float(interpolate(self.axis_1, [row[0] for row in self.rows], x))

        i, dx = interval(self.axis_1, x)
        j, dy = interval(self.axis_2, y)
        lower, upper = self.rows[i], self.rows[i + 1]
        return float(
            (1.0 - dx) * (1.0 - dy) * lower[j]
            + dx * (1.0 - dy) * upper[j]
            + dx * dy * upper[j + 1]
            + (1.0 - dx) * dy * lower[j + 1]
        )


PLACE = re.compile(r"\S+:\d+: ")
SLEW_VARIABLES = ("input_net_transition", "input_transition_time", "related_pin_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                 "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power", "power")


def describe_arc(group):
    fields = [f"{name} {group.get(name)}" for name in ("related_pin", "timing_type", "timing_sense", "when")
              if group.get(name) is not None]
    return ", ".join(fields) or "no related_pin"


def find_template(library, table):
    name = table.name
    if name in (None, "scalar"):
        return None
    kinds = ("power_lut_template",) if table.kind in POWER_TABLES else ("lu_table_template",)
    for kind in kinds:
        template = library.group(kind, name)
        if template is not None:
            return template
    raise LibertyError(f"{table.kind} names template {name}, which the library does not define")


def table_arguments(template, table, slew, load):
    """slew and load in the order of the template's variables."""
    third = None if template is None else template.attribute("variable_3")
    if third is not None:
        place = third.value.place()
        prefix = f"{place}: " if place else ""
        raise LibertyError(f"{prefix}{table.kind} ({template.name}): three-dimensional tables (variable_3 "
                           f"{third.value.text}) are not supported")
    arguments = []
    for number in (1, 2):
        variable = template.get(f"variable_{number}") if template is not None else None
        if variable is None:
            continue
        if variable in SLEW_VARIABLES:
            arguments.append(slew)
        elif variable in LOAD_VARIABLES:
            arguments.append(load)
        else:
            raise LibertyError(f"{table.kind} ({template.name}): variable_{number} {variable} is neither a slew "
                               f"nor a load, so lookup cannot place it")
    return arguments


def arc_lookup(library, source, cell, pin, related, table, slew, load, timing_type=None, sense=None, when=None):
    """The value of one table of one arc, in the library's own units, as OpenSTA reads it."""
    found_cell = library.group("cell", cell)
    if found_cell is None:
        raise LibertyError(f"{source}: no cell {cell}")
    found_pin = found_cell.group("pin", pin)
    if found_pin is None:
        raise LibertyError(f"{source}: cell {cell} has no pin {pin}")

    if table in POWER_TABLES:
        if timing_type is not None or sense is not None:
            raise LibertyError(f"{table} is a power table; --timing-type and --sense select timing arcs only")
        kind = "internal_power"
    elif table in TIMING_TABLES:
        kind = "timing"
    else:
        raise LibertyError(f"lookup reads {', '.join(TIMING_TABLES + POWER_TABLES)}, not {table}")

    arcs = [
        group for group in found_pin.groups(kind)
        if related in (group.get("related_pin") or "").split()
        and (timing_type is None or group.get("timing_type", "combinational") == timing_type)
        and (sense is None or group.get("timing_sense") == sense)
        and (when is None or group.get("when") == when)
        and group.group(table) is not None
    ]
    where = f"{source}: cell {cell} pin {pin}"
    if not arcs:
        raise LibertyError(f"{where}: no {kind} group from {related} with a {table} table")
    if len(arcs) > 1:
        choices = "; ".join(describe_arc(group) for group in arcs)
        raise LibertyError(f"{where}: {len(arcs)} arcs from {related} hold {table} ({choices}); "
                           f"give --timing-type, --sense or --when")

    group = arcs[0].group(table)
    try:
        template = find_template(library, group)
        values = Table.from_group(group, template)
        arguments = table_arguments(template, group, slew, load)
        return values.lookup(*arguments) if arguments else values.lookup(None)
    except LibertyError as error:
        message = str(error)
        if not PLACE.match(message):
            message = f"{where}: {message}"
        raise LibertyError(message) from None
