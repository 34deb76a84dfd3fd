from salix.liberty.errors import LibertyError
from salix.liberty.function import check_functions
from salix.liberty.library import cells_by_name, header_items, is_template, templates_used
from salix.liberty.tree import Group


def subset(library, source, names):
    """The library with the named cells, the templates that they and the header use, and the whole header."""
    present = cells_by_name(library)
    missing = [name for name in names if name not in present]
    if missing:
        raise LibertyError(f"{source}: no cell {', '.join(missing)} in library {library.name}")

    wanted = set(names)
    cells = [present[name] for name in present if name in wanted]
    for cell in cells:
        check_functions(cell)
    used = templates_used(cells + [item for item in header_items(library) if isinstance(item, Group)])

    items = []
    for item in library.items:
        if isinstance(item, Group) and item.kind == "cell":
            if item.name in wanted:
                items.append(item)
        elif is_template(item):
            if item.name in used:
                items.append(item)
        else:
            items.append(item)
    return Group(library.kind, list(library.args), items)
