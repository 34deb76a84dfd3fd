from salix.liberty.errors import LibertyError
from salix.liberty.parser import parse_text
from salix.liberty.paths import SEGMENT, Path, PathError, split_outside_parentheses
from salix.liberty.tree import Attribute, Complex, Group, Value


def check_name(name, where):
    match = SEGMENT.match(name)
    if not match or match.group(2) is not None:
        raise PathError(f"{where}: {name!r} is not a Liberty attribute name")
    return name


def split_assignment(text, option):
    pieces = split_outside_parentheses(text, "=")
    if len(pieces) < 2:
        raise PathError(f"{option} {text}: give PATH=VALUE")
    return pieces[0], "=".join(pieces[1:])


def parsed_statement(text, where):
    try:
        library = parse_text(f"library (edit) {{\n{text}\n}}", where)
    except LibertyError as error:
        raise PathError(f"{where}: value cannot be read as Liberty ({error}); quote it") from None
    if len(library.items) != 1:
        raise PathError(f"{where}: value must be one Liberty value")
    return library.items[0]


def simple_value(text, quoted, where):
    if quoted and not text.startswith('"'):
        if '"' in text or "\n" in text or text.endswith("\\"):
            raise PathError(f"{where}: a quoted value cannot hold a bare quote or a line break, or end in a "
                            f"backslash")
        return Value(text, True)
    statement = parsed_statement(f"value : {text} ;", where)
    if not isinstance(statement, Attribute):
        raise PathError(f"{where}: value must be one Liberty value")
    return Value(statement.value.text, statement.value.quoted)


def complex_values(text, existing, where):
    statement = parsed_statement(f"value ({text}) ;", where)
    if not isinstance(statement, Complex):
        raise PathError(f"{where}: value must be a Liberty argument list")
    values = statement.values
    if len(values) == len(existing):
        # an unquoted value takes the quoting of the value it replaces, so 1,pf writes (1, "pf")
        return [Value(new.text, new.quoted or old.quoted) for new, old in zip(values, existing)]
    return [Value(new.text, new.quoted) for new in values]


def matched(path, library, source):
    found = path.matches(library)
    if not found:
        raise PathError(f"{source}: path {path.text} matches nothing")
    return found


def set_value(library, source, text):
    path_text, value = split_assignment(text, "--set")
    path = Path(path_text)
    if path.segments[-1].is_group and not any(isinstance(item, Complex) for _, item in path.matches(library)):
        raise PathError(f"--set {path_text}: a group has no value; give the path of an attribute")
    count = 0
    for _, item in matched(path, library, source):
        where = f"--set {path_text}"
        if isinstance(item, Attribute):
            item.value = simple_value(value, item.value.quoted, where)
        elif isinstance(item, Complex):
            item.values = complex_values(value, item.values, where)
        else:
            continue
        count += 1
    return count


def add_value(library, source, text):
    path_text, value = split_assignment(text, "--add")
    path = Path(path_text)
    last = path.segments[-1]
    if last.is_group:
        raise PathError(f"--add {path_text}: give the path of a simple attribute")
    name = last.kind
    parents = path.parents(library)
    if not parents:
        raise PathError(f"{source}: path {path_text} matches no group to add {name} to")
    for parent in parents:
        if last.statements(parent):
            raise PathError(f"{source}: {parent.kind} ({parent.name or ''}) already has {name}; use --set")
    attribute_value = simple_value(value, False, f"--add {path_text}")
    for parent in parents:
        groups = [position for position, item in enumerate(parent.items) if isinstance(item, Group)]
        position = groups[0] if groups else len(parent.items)
        parent.items.insert(position, Attribute(name, attribute_value))
    return len(parents)


def rename(library, source, text):
    path_text, new_name = split_assignment(text, "--rename")
    new_name = new_name.strip()
    found = matched(Path(path_text), library, source)
    for _, item in found:
        if isinstance(item, Group):
            if not item.args:
                raise PathError(f"--rename {path_text}: group {item.kind} has no name to change")
            if not new_name or '"' in new_name:
                raise PathError(f"--rename {path_text}: {new_name!r} is not a group name")
            item.args[0] = Value(new_name, item.args[0].quoted)
        else:
            item.name = check_name(new_name, f"--rename {path_text}")
    return len(found)


def delete(library, source, text):
    found = matched(Path(text), library, source)
    doomed = {}
    for parent, item in found:
        doomed.setdefault(id(parent), (parent, set()))[1].add(id(item))
    for parent, items in doomed.values():
        parent.items = [kept for kept in parent.items if id(kept) not in items]
    return len(found)


OPERATIONS = {"set": set_value, "add": add_value, "rename": rename, "delete": delete}


def edit(library, source, operations):
    """Apply (operation, text) pairs in order; the first that matches nothing stops all of them."""
    counts = []
    for operation, text in operations:
        counts.append((operation, text, OPERATIONS[operation](library, source, text)))
    return counts
