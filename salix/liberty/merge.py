from salix.liberty.errors import LibertyError
from salix.liberty.function import check_functions
from salix.liberty.header import NUMBERS as HEADER_NUMBERS, read_header
from salix.liberty.library import cells_by_name, is_template, templates_used
from salix.liberty.tree import Complex, Group

UNITS = (
    ("time_unit", "time_unit_s", "time_unit"),
    ("capacitive_load_unit", "capacitance_unit_f", "capacitive_load_unit"),
    ("voltage_unit", "voltage_unit_v", "voltage_unit"),
    ("current_unit", "current_unit_a", "current_unit"),
    ("leakage_power_unit", "power_unit_w", "leakage_power_unit"),
    ("pulling_resistance_unit", "resistance_unit_ohm", "pulling_resistance_unit"),
)

# the process is compared by the corner in the operating conditions' name
NUMBERS = tuple(name for name in HEADER_NUMBERS if name != "nom_process")


def unit_text(header, field):
    value = getattr(header, field)
    if isinstance(value, tuple):
        return f"{value[0]:g}{value[1]}"
    return value


def differences(first, second):
    found = []
    for name, scale, text in UNITS:
        if getattr(first, scale) != getattr(second, scale):
            found.append(f"{name} ({unit_text(first, text)}, {unit_text(second, text)})")
    for name in NUMBERS:
        if getattr(first, name) != getattr(second, name):
            found.append(f"{name} ({getattr(first, name):g}, {getattr(second, name):g})")
    for name in ("voltage", "temperature"):
        if getattr(first, name) != getattr(second, name):
            found.append(f"operating conditions {name} ({getattr(first, name):g}, {getattr(second, name):g})")
    if first.process_corner != second.process_corner:
        found.append(f"process corner ({first.process_corner}, {second.process_corner})")
    return found


def check_corners(first, second):
    for header in (first, second):
        if header.process_corner is None:
            raise LibertyError(f"{header.source}: the process corner cannot be told from operating conditions "
                               f"{header.corner}, whose name does not begin with tt, ss, ff, sf or fs")
    found = differences(first, second)
    if found:
        raise LibertyError(f"cannot merge {second.source} into {first.source}: they differ in {', '.join(found)}")


def after_last(items, test, fallback):
    positions = [position for position, item in enumerate(items) if test(item)]
    return positions[-1] + 1 if positions else fallback


def first_cell(items):
    return next((position for position, item in enumerate(items) if isinstance(item, Group) and item.kind == "cell"),
                len(items))


def insert_after(items, test, new):
    if not new:
        return
    position = after_last(items, test, first_cell(items))
    items[position:position] = new


def waveform_name(group):
    return group.get("driver_waveform_name", "")


def needed_waveforms(cells):
    names = set()
    for cell in cells:
        for name in ("driver_waveform", "driver_waveform_rise", "driver_waveform_fall"):
            for group in [cell] + cell.groups("pin"):
                value = group.get(name)
                if value is not None:
                    names.add(value)
    return names


def voltage_names(cells):
    return {pin.get("voltage_name") for cell in cells for pin in cell.groups("pg_pin") if pin.get("voltage_name")}


def merge(first, first_source, second, second_source, replace=False):
    """first with the cells of second added, and what those cells need from second's header."""
    check_corners(read_header(first, first_source), read_header(second, second_source))

    present = cells_by_name(first)
    added = second.groups("cell")
    both = [cell.name for cell in added if cell.name in present]
    if both and not replace:
        raise LibertyError(f"{second_source}: cell {', '.join(both)} is in {first_source} too; "
                           f"give --replace to take the cells of {second_source}")
    for cell in added:
        check_functions(cell)

    items = list(first.items)

    # user attributes
    defined = {tuple(value.text for value in item.values[:2]): item for item in items
               if isinstance(item, Complex) and item.name == "define"}
    new_defines = []
    for item in second.items:
        if isinstance(item, Complex) and item.name == "define":
            key = tuple(value.text for value in item.values[:2])
            if key in defined:
                if defined[key].values != item.values:
                    raise LibertyError(f"{second_source}: define of {', '.join(key)} differs from {first_source}")
            else:
                defined[key] = item
                new_defines.append(item)
    if new_defines:
        position = after_last(items, lambda item: isinstance(item, Complex) and item.name == "define", 0)
        items[position:position] = new_defines

    # supply voltages
    voltages = {item.values[0].text: item for item in items
                if isinstance(item, Complex) and item.name == "voltage_map" and item.values}
    theirs = {item.values[0].text: item for item in second.items
              if isinstance(item, Complex) and item.name == "voltage_map" and item.values}
    new_voltages = []
    for name in sorted(voltage_names(added)):
        if name in voltages:
            if name in theirs and voltages[name].values != theirs[name].values:
                raise LibertyError(f"{second_source}: voltage_map {name} differs from {first_source}")
        elif name in theirs:
            new_voltages.append(theirs[name])
        else:
            raise LibertyError(f"{second_source}: no voltage_map for supply {name}")
    insert_after(items, lambda item: isinstance(item, Complex) and item.name == "voltage_map", new_voltages)

    # driver waveforms, which name templates of their own
    ours = {waveform_name(group): group for group in first.groups("normalized_driver_waveform")}
    waveforms = {waveform_name(group): group for group in second.groups("normalized_driver_waveform")}
    new_waveforms = []
    for name in sorted(needed_waveforms(added)):
        if name in ours:
            if name in waveforms and ours[name] != waveforms[name]:
                raise LibertyError(f"{second_source}: normalized_driver_waveform {name} differs from {first_source}")
        elif name in waveforms:
            new_waveforms.append(waveforms[name])
        else:
            raise LibertyError(f"{second_source}: no normalized_driver_waveform named {name}")

    # templates
    our_templates = {(item.kind, item.name): item for item in items if is_template(item)}
    their_templates = {(item.kind, item.name): item for item in second.items if is_template(item)}
    new_templates = []
    for name in sorted(templates_used(added + new_waveforms)):
        matching = [key for key in their_templates if key[1] == name]
        if not matching and name != "scalar":
            raise LibertyError(f"{second_source}: no template named {name}")
        for key in matching:
            if key in our_templates:
                if our_templates[key] != their_templates[key]:
                    raise LibertyError(f"{second_source}: {key[0]} {name} differs from the one in {first_source}; "
                                       f"merge cannot keep both")
            else:
                new_templates.append(their_templates[key])
    insert_after(items, is_template, new_templates)
    insert_after(items, lambda item: isinstance(item, Group) and item.kind == "normalized_driver_waveform",
                 new_waveforms)

    # cells
    replacing = {cell.name: cell for cell in added if cell.name in present}
    items = [replacing.get(item.name, item) if isinstance(item, Group) and item.kind == "cell" else item
             for item in items]
    new_cells = [cell for cell in added if cell.name not in present]
    position = after_last(items, lambda item: isinstance(item, Group) and item.kind == "cell", len(items))
    items[position:position] = new_cells

    return Group(first.kind, list(first.args), items)
