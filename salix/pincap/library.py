from ..errors import SalixError
from ..liberty.tree import Attribute, Complex, Group, Value, define
from .arcs import arc_name

EDGES = ("rise", "fall")
HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
)
MILLER = {"rise": "salix_miller_rise_capacitance", "fall": "salix_miller_fall_capacitance"}


class LibraryError(SalixError):
    pass


def pin_capacitances(points):
    """Liberty capacitances of one pin from its measured points (farads).

    rise_capacitance and fall_capacitance are the greatest switching value over the sensitising states;
    a pin with no sensitising state takes the greatest value over every state. Ranges span every unclamped
    state. capacitance is the mean of rise and fall, as the kit writes it."""
    found = {}
    for edge in EDGES:
        measured = [point for point in points if point.edge == edge and point.kind != "clamped"]
        if not measured:
            raise LibraryError(f"pin {points[0].pin if points else '?'} has no {edge} measurement")
        switching = [point for point in measured if point.kind == "switching"] or measured
        chosen = max(switching, key=lambda point: point.value_f)
        found[f"{edge}_capacitance"] = chosen.value_f
        found[f"{edge}_capacitance_range"] = (min(point.value_f for point in measured),
                                             max(point.value_f for point in measured))
        clamped = [point for point in points if point.kind == "clamped" and point.variant() == chosen.variant()]
        if chosen.kind == "switching":
            if len(clamped) != 1:
                raise LibraryError(f"pin {chosen.pin} {edge} {chosen.state} has no clamped run")
            found[MILLER[edge]] = chosen.value_f - clamped[0].value_f
    found["capacitance"] = (found["rise_capacitance"] + found["fall_capacitance"]) / 2
    return found


def number(value, digits=7):
    return Value(f"{value:.{digits}g}")


def row_text(values, digits=7):
    return Value(", ".join(f"{value:.{digits}g}" for value in values), quoted=True)


def table_group(kind, template, index_1, index_2, values):
    group = Group(kind, [Value(template)])
    group.add(Complex("index_1", [row_text(index_1)]))
    if index_2 is not None:
        group.add(Complex("index_2", [row_text(index_2)]))
        group.add(Complex("values", [row_text(row) for row in values]))
    else:
        group.add(Complex("values", [row_text([row[0] for row in values])]))
    return group


def header_group(name, kit_library, header, cells):
    library = Group("library", [Value(name, quoted=True)])
    library.add(define(MILLER["rise"], "pin", "float"))
    library.add(define(MILLER["fall"], "pin", "float"))
    library.add(Complex("technology", [Value("cmos", quoted=True)]))
    for attribute in HEADER_ATTRIBUTES:
        item = kit_library.attribute(attribute)
        if item is None:
            raise LibraryError(f"{header.source}: no {attribute}")
        library.add(Attribute(attribute, item.value))
    unit = kit_library.complex("capacitive_load_unit")
    library.add(Complex("capacitive_load_unit", list(unit.values)))
    for item in kit_library.items:
        if isinstance(item, Complex) and item.name == "voltage_map":
            library.add(Complex("voltage_map", list(item.values)))
    conditions = kit_library.group("operating_conditions", header.default_operating_conditions)
    library.add(Attribute("default_operating_conditions", Value(header.default_operating_conditions, quoted=True)))
    copied = Group("operating_conditions", list(conditions.args))
    for key in ("voltage", "process", "temperature", "tree_type"):
        if conditions.attribute(key):
            copied.add(Attribute(key, conditions.attribute(key).value))
    library.items.insert(library.items.index(library.attribute("default_operating_conditions")), copied)

    # the least greatest slew over every arc, so no lookup under the limit leaves its table
    arcs = [arc for entry in cells for arc in entry["tables"]["arcs"]]
    if not arcs:
        raise LibraryError(f"{name} has no timing arc to set default_max_transition from")
    limit = min(max(arc["slew_s"]) for arc in arcs)
    library.add(Attribute("default_max_transition", number(limit / header.time_unit_s)))
    return library


def build_library(name, kit_library, header, cells):
    """cells: list of dicts with short, kit cell group, capacitance points by pin, tables."""
    library = header_group(name, kit_library, header, cells)
    time_scale, cap_scale = 1.0 / header.time_unit_s, 1.0 / header.capacitance_unit_f
    for entry in cells:
        tables = {f"{arc_name(arc['related'], arc['output'], arc['timing_type'], arc['sense'])} {edge} {quantity}"
                  for arc in entry["tables"]["arcs"] for edge in arc["edges"] for quantity in ("delay", "transition")}
        unknown = [table for table in entry.get("left_out", ()) if table not in tables]
        if unknown:
            raise LibraryError(f"{entry['short']}: the table {unknown[0]} to leave out does not exist")
    for entry in cells:
        templates = {}
        for arc in entry["tables"]["arcs"]:
            key = (tuple(arc["slew_s"]), tuple(arc["load_f"]) if arc["load_f"] != [None] else None)
            if key not in templates:
                template = f"salix_{entry['short']}_{len(templates) + 1}"
                group = Group("lu_table_template", [Value(template)])
                group.add(Attribute("variable_1", Value("input_net_transition")))
                if key[1] is not None:
                    group.add(Attribute("variable_2", Value("total_output_net_capacitance")))
                group.add(Complex("index_1", [row_text([value * time_scale for value in key[0]])]))
                if key[1] is not None:
                    group.add(Complex("index_2", [row_text([value * cap_scale for value in key[1]])]))
                library.add(group)
                templates[key] = template
        entry["templates"] = templates
    for entry in cells:
        library.add(cell_group(entry, time_scale, cap_scale))
    return library


def cell_group(entry, time_scale, cap_scale):
    kit_cell = entry["kit_cell"]
    cell = Group("cell", [Value(kit_cell.name, quoted=True)])
    for key in ("area", "cell_footprint"):
        if kit_cell.attribute(key):
            cell.add(Attribute(key, kit_cell.attribute(key).value))
    for pg in kit_cell.groups("pg_pin"):
        copied = Group("pg_pin", list(pg.args))
        for key in ("pg_type", "voltage_name"):
            if pg.attribute(key):
                copied.add(Attribute(key, pg.attribute(key).value))
        cell.add(copied)
    for kit_pin in kit_cell.groups("pin"):
        pin = Group("pin", list(kit_pin.args))
        direction = kit_pin.get("direction")
        pin.add(Attribute("direction", Value(direction)))
        for key in ("function", "three_state"):
            if kit_pin.attribute(key):
                pin.add(Attribute(key, kit_pin.attribute(key).value))
        for key in ("related_power_pin", "related_ground_pin"):
            if kit_pin.attribute(key):
                pin.add(Attribute(key, kit_pin.attribute(key).value))
        points = entry["capacitance"].get(kit_pin.name)
        if points:
            write_capacitance(pin, pin_capacitances(points), cap_scale)
        elif direction == "input" or kit_pin.get("three_state"):
            raise LibraryError(f"{kit_cell.name} {kit_pin.name} has no measured capacitance")
        if direction == "input":
            # OpenSTA applies default_max_transition to outputs alone, so an input needs its own limit
            related = [max(arc["slew_s"]) for arc in entry["tables"]["arcs"] if arc["related"] == kit_pin.name]
            if related:
                pin.add(Attribute("max_transition", number(min(related) * time_scale)))
        if direction == "output":
            arcs = [arc for arc in entry["tables"]["arcs"] if arc["output"] == kit_pin.name]
            loads = [value for arc in arcs for value in arc["load_f"] if value is not None]
            slews = [value for arc in arcs for value in arc["slew_s"]]
            if not loads:
                raise LibraryError(f"{kit_cell.name} {kit_pin.name} has no timing arc with a load axis")
            pin.add(Attribute("max_capacitance", number(max(loads) * cap_scale)))
            pin.add(Attribute("max_transition", number(max(slews) * time_scale)))
            for arc in arcs:
                timing = timing_group(arc, entry["templates"], time_scale, cap_scale, entry.get("left_out", ()))
                if timing is not None:
                    pin.add(timing)
        cell.add(pin)
    return cell


def write_capacitance(pin, values, cap_scale):
    pin.add(Attribute("capacitance", number(values["capacitance"] * cap_scale)))
    for edge in EDGES:
        pin.add(Attribute(f"{edge}_capacitance", number(values[f"{edge}_capacitance"] * cap_scale)))
    for edge in EDGES:
        low, high = values[f"{edge}_capacitance_range"]
        pin.add(Complex(f"{edge}_capacitance_range", [number(low * cap_scale), number(high * cap_scale)]))
    for edge in EDGES:
        if MILLER[edge] in values:
            pin.add(Attribute(MILLER[edge], number(values[MILLER[edge]] * cap_scale)))


TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition"))


def timing_group(arc, templates, time_scale, cap_scale, left_out=()):
    """The arc's timing group without the tables that left_out names ("ARC EDGE QUANTITY"), or None without any."""
    name = arc_name(arc["related"], arc["output"], arc["timing_type"], arc["sense"])
    timing = Group("timing", [])
    timing.add(Attribute("related_pin", Value(arc["related"], quoted=True)))
    timing.add(Attribute("timing_sense", Value(arc["sense"])))
    timing.add(Attribute("timing_type", Value(arc["timing_type"])))
    loads = None if arc["load_f"] == [None] else [value * cap_scale for value in arc["load_f"]]
    template = templates[(tuple(arc["slew_s"]), tuple(arc["load_f"]) if loads else None)]
    slews = [value * time_scale for value in arc["slew_s"]]
    written = 0
    for kind, edge, quantity in TABLES:
        if edge not in arc["edges"] or arc["edges"][edge][quantity] is None:
            continue
        if f"{name} {edge} {quantity}" in left_out:
            continue
        written += 1
        values = [[value * time_scale for value in row] for row in arc["edges"][edge][quantity]]
        timing.add(table_group(kind, template, slews, loads, values))
    if arc["timing_type"] == "three_state_disable":
        # a disabled output drives no edge, so the arc adds no slew
        for edge in ("rise", "fall"):
            if edge in arc["edges"]:
                scalar = Group(f"{edge}_transition", [Value("scalar")])
                scalar.add(Complex("values", [Value("0", quoted=True)]))
                timing.add(scalar)
    return timing if written else None
