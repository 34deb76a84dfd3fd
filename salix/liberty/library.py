from salix.liberty.tree import Group


def is_template(item):
    # lu_table_template, power_lut_template and the other kinds of template
    return isinstance(item, Group) and item.kind.endswith("_template")


def tables(group):
    """Every group under group that holds a values table, in file order."""
    found = []
    for item in group.items:
        if isinstance(item, Group):
            if item.complex("values") is not None:
                found.append(item)
            found += tables(item)
    return found


def templates_used(groups):
    names = set()
    for group in groups:
        own = [group] if group.complex("values") is not None else []
        for table in own + tables(group):
            if table.args:
                names.add(table.args[0].text)
    return names


def cells_by_name(library):
    return {cell.name: cell for cell in library.groups("cell")}


def header_items(library):
    return [item for item in library.items
            if not (isinstance(item, Group) and item.kind == "cell") and not is_template(item)]

