import gc
import re
from functools import lru_cache
from pathlib import Path

from lark import Lark, Transformer
from lark.exceptions import UnexpectedInput, UnexpectedToken
from lark.lexer import Lexer

from salix.liberty.errors import LibertyError
from salix.liberty.tree import Attribute, Complex, Group, Value, read_number

GRAMMAR = Path(__file__).with_name("liberty.lark")

# statement pieces
BLANKS = r"[ \t\f\r\n]+"
COMMENT = r"/\*[^*]*\*+(?:[^/*][^*]*\*+)*/"
CONTINUATION = r"\\[ \t]*\r?\n"
SKIP = rf"(?:{BLANKS}|{COMMENT}|{CONTINUATION})*+"
NAME = r"[A-Za-z_][A-Za-z0-9_.]*+"
CONTROL = r"\x00-\x08\x0e-\x1f\x7f"
WORD = rf'(?:[^\s;:,"{{}}()\\/{CONTROL}]|/(?!\*))++'
ARG = rf'(?:[^\s,;()"{{}}\\/{CONTROL}]|/(?!\*))(?:[^,;()"{{}}\n\\/{CONTROL}]|/(?!\*))*+'

# OpenSTA ends a quoted string at a line break unless a backslash stands right before it,
# and drops that backslash and line break from the text
STRING = r'"[^"\\\n]*+(?:\\(?:\r?\n|.)[^"\\\n]*+)*+"'
STRING_CONTINUATION = re.compile(r"\\\r?\n")

ITEM = rf"(?:{STRING}|{ARG})"
ARGS = rf"{SKIP}(?:{ITEM}{SKIP}(?:,{SKIP}{ITEM}{SKIP})*+)?"

# the lexer reads the groups by number: 1 closing brace, 2 name, 3 simple value, 4 arguments, 5 opening brace
STATEMENT = re.compile(
    rf"{SKIP}(?:(?P<end>\}})"
    rf"|(?P<name>{NAME}){SKIP}(?::{SKIP}(?P<value>{STRING}|{WORD}){SKIP};?"
    rf"|\((?P<args>{ARGS})\){SKIP}(?:(?P<open>\{{)|;)?))"
)
ARGUMENT = re.compile(rf"{SKIP}(?:(?P<string>{STRING})|(?P<word>{ARG})){SKIP},?")

SKIP_MATCH = re.compile(SKIP).match
NAME_MATCH = re.compile(NAME).match
STRING_MATCH = re.compile(STRING).match
ITEM_MATCH = re.compile(ITEM).match

# one row of a table, numbers as read_number takes them, kept possessive so a long bad row fails fast
FIGURE = r"[-+]?+(?:[0-9]++\.?+[0-9]*+|\.[0-9]++)(?:[eE][-+]?+[0-9]++)?+"
ROW_MATCH = re.compile(rf"\s*+{FIGURE}\s*+(?:,\s*+{FIGURE}\s*+)*+\Z").match

TERMINAL_TEXT = {
    "GROUP": "a group",
    "ATTRIBUTES": "an attribute",
    "LEAF": "a group",
    "_END": "'}'",
    "$END": "end of file",
}

POWER_TABLES = {"rise_power", "fall_power", "power"}


class Piece:
    """A token for the parser: a group's opening, a leaf group, a run of attributes or a closing
    brace, with the tree object it stands for in value."""

    __slots__ = ("type", "value", "line", "start_pos")
    # lark copies these from the last token into the end-of-input token
    column = end_line = end_column = end_pos = None

    def __init__(self, type, value, line, start_pos):
        self.type = type
        self.value = value
        self.line = line
        self.start_pos = start_pos


# one parse's text, with the tables and open groups that the lexer finds in it
class Source:
    __slots__ = ("text", "name", "tables", "opened")

    def __init__(self, text, name):
        self.text = text
        self.name = name
        self.tables = []
        self.opened = []


def place(text, index):
    line = text.count("\n", 0, index) + 1
    column = index - text.rfind("\n", 0, index)
    return line, column


def arguments(text, position, end, line, cursor, source):
    # STATEMENT has checked the whole list, so the matches follow one another without a gap
    values = []
    several_lines = text.find("\n", cursor, end) >= 0
    for found in ARGUMENT.finditer(text, position, end):
        kind = found.lastindex
        if several_lines:
            start = found.start(kind)
            line += text.count("\n", cursor, start)
            cursor = start
        if kind == 1:
            body = found.group(1)[1:-1]
            if "\\" in body:
                body = STRING_CONTINUATION.sub("", body)
            values.append(Value(body, True, line, source))
        else:
            values.append(Value(found.group(2).rstrip(), False, line, source))
    return values


class StatementLexer(Lexer):
    """Hands the parser a group with only attributes inside as one LEAF, and every run of
    attributes beside sub-groups as one ATTRIBUTES, to keep the parser's token count low."""

    __future_interface__ = 2

    def __init__(self, lexer_conf):
        pass

    def lex(self, lexer_state, parser_state):
        source = lexer_state.text
        text, name, tables, opened = source.text, source.name, source.tables, source.opened
        match = STATEMENT.match
        count = text.count
        leaf = None
        run = []
        run_line = run_start = None
        position = cursor = 0
        line = 1

        while True:
            found = match(text, position)
            if found is None:
                rest = SKIP_MATCH(text, position).end()
                if rest < len(text):
                    raise LibertyError(diagnose(text, rest, name))
                # end of text: hand over what is still held, so the parser sees the open groups
                if leaf is not None:
                    yield leaf
                if run:
                    yield Piece("ATTRIBUTES", run, run_line, run_start)
                return
            position = found.end()
            kind = found.lastindex
            start = found.start(1 if kind == 1 else 2)
            line += count("\n", cursor, start)
            cursor = start

            if kind == 1:
                if opened:
                    opened.pop()
                if leaf is not None:
                    leaf.value.items = run
                    leaf.type = "LEAF"
                    yield leaf
                    leaf = None
                else:
                    if run:
                        yield Piece("ATTRIBUTES", run, run_line, run_start)
                    yield Piece("_END", "}", line, start)
                run = []
                continue

            statement = found.group(2)
            if kind == 3:
                text_value = found.group(3)
                value_start = found.start(3)
                value_line = line + count("\n", start, value_start)
                if text_value[0] == '"':
                    body = text_value[1:-1]
                    if "\\" in body:
                        body = STRING_CONTINUATION.sub("", body)
                    item = Attribute(statement, Value(body, True, value_line, name))
                else:
                    item = Attribute(statement, Value(text_value, False, value_line, name))
            else:
                values = arguments(text, found.start(4), found.end(4), line, start, name)
                if kind == 5:
                    if leaf is not None:
                        yield leaf
                        leaf = None
                    if run:
                        yield Piece("ATTRIBUTES", run, run_line, run_start)
                        run = []
                    leaf = Piece("GROUP", Group(statement, values), line, start)
                    opened.append(leaf)
                    continue
                if statement == "values" and opened and (not tables or tables[-1] is not opened[-1]):
                    tables.append(opened[-1])
                item = Complex(statement, values)

            if not run:
                run_line, run_start = line, start
            run.append(item)


class TreeBuilder(Transformer):
    def body(self, children):
        if len(children) == 1:
            return children[0].value
        group, item = children
        if item.__class__ is Group:
            group.items.append(item)
        elif item.type == "ATTRIBUTES":
            group.items.extend(item.value)
        else:
            group.items.append(item.value)
        return group

    def group(self, children):
        return children[0]

    def start(self, children):
        item = children[0]
        return item if item.__class__ is Group else item.value


@lru_cache(maxsize=1)
def build_parser():
    return Lark(GRAMMAR.read_text(), parser="lalr", lexer=StatementLexer, transformer=TreeBuilder())


def parse_text(text, source="<text>"):
    nul = text.find("\0")
    if nul >= 0:
        line, column = place(text, nul)
        raise LibertyError(f"{source}:{line}:{column}: NUL byte in the text")

    parser = build_parser()
    read = Source(text, source)
    # a parse makes millions of objects and no cycles, so the cycle collector only costs time
    collecting = gc.isenabled()
    gc.disable()
    try:
        root = parser.parse(read)
        check_tables(root, read.tables, source)
    except UnexpectedInput as error:
        raise LibertyError(describe(error, read)) from None
    finally:
        if collecting:
            gc.enable()
    return root


def parse_file(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read Liberty file: {error.strerror}") from None

    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        before = data[: error.start].decode("utf-8", "replace")
        line, column = place(before, len(before))
        raise LibertyError(f"{path}:{line}:{column}: byte 0x{data[error.start]:02x} is not UTF-8 text") from None

    return parse_text(text, str(path))


# tables


def label(group):
    return f"{group.kind} ({', '.join(value.text for value in group.args)})"


def owner_place(group, entry=None, fallback=None):
    """file:line of the first placed value of entry or of the group's arguments, else of fallback (file, line)."""
    for value in (list(entry.values) if entry is not None else []) + list(group.args):
        if value.line is not None:
            return value.place()
    return f"{fallback[0]}:{fallback[1]}" if fallback else "<unknown place>"


def refuse_row(value, what):
    # the row failed the quick check; read it piece by piece for the message
    for piece in value.text.split(","):
        read_number(piece, what, value.place())
    raise LibertyError(f"{value.place()}: {what} {value.text!r} is not a list of numbers")


def axis(name, prefix):
    if name.startswith(prefix) and name[len(prefix):].isdigit():
        return int(name[len(prefix):])
    return 0


def index_size(entry, owner, fallback=None):
    if not entry.values:
        raise LibertyError(f"{owner_place(owner, None, fallback)}: {label(owner)} {entry.name} is empty")
    size = 0
    for value in entry.values:
        if ROW_MATCH(value.text) is None:
            refuse_row(value, f"{label(owner)} {entry.name}")
        size += value.text.count(",") + 1
    return size


def template_shape(template):
    """Dimension of a template and the point counts of the indices it gives."""
    dimension = 0
    sizes = {}
    for item in template.items:
        if item.__class__ is Attribute:
            dimension = max(dimension, axis(item.name, "variable_"))
        elif item.__class__ is Complex:
            number = axis(item.name, "index_")
            if number and number not in sizes:
                sizes[number] = index_size(item, template)
    return max([dimension, *sizes]), sizes


def check_tables(root, tables, source):
    """Refuse a values table whose numbers do not read or do not fit its indices.

    A table takes each index from its own index_N, else from the template that its
    argument names. The rows run over every index but the last, and each row over the
    last index. A table on one index has one row, and a table without an index holds
    one number.
    """
    if not tables:
        return
    templates = {}
    power_templates = {}
    for item in root.items:
        if item.__class__ is Group and item.kind.endswith("_template") and item.args:
            kind = power_templates if item.kind == "power_lut_template" else templates
            kind.setdefault(item.args[0].text, item)
    shapes = {}
    row_match = ROW_MATCH

    for piece in tables:
        table = piece.value
        here = (source, piece.line)
        values = None
        own = None
        for item in table.items:
            if item.__class__ is Complex:
                name = item.name
                if name == "values":
                    if values is None:
                        values = item
                elif name.startswith("index_"):
                    number = axis(name, "index_")
                    if number:
                        if own is None:
                            own = {}
                        own.setdefault(number, item)

        name = table.args[0].text if table.args else None
        key = (name, table.kind in POWER_TABLES)
        shape = shapes.get(key)
        if shape is None:
            if key[1]:
                template = power_templates.get(name) or templates.get(name)
            else:
                template = templates.get(name) or power_templates.get(name)
            shape = shapes[key] = template_shape(template) if template is not None else None

        if shape is None:
            if name not in (None, "scalar") and not own:
                raise LibertyError(f"{source}:{piece.line}: {label(table)} names template {name}, which the library "
                                   f"does not define, and has no index of its own")
            dimension, given = 0, {}
        else:
            dimension, given = shape
        if own:
            dimension = max(dimension, *own)

        sizes = []
        for number in range(1, dimension + 1):
            entry = own.get(number) if own else None
            if entry is not None:
                sizes.append(index_size(entry, table, here))
            elif number in given:
                sizes.append(given[number])
            else:
                raise LibertyError(f"{owner_place(table, values, here)}: {label(table)} "
                                   f"has no index_{number}, and template {name} gives none")

        # rows run over every index but the last
        rows = values.values
        if dimension > 1:
            expected_rows = sizes[0]
            for size in sizes[1:-1]:
                expected_rows *= size
        else:
            expected_rows = 1
        last = sizes[-1] if sizes else 1
        if dimension and len(rows) != expected_rows:
            refuse_rows(table, values, sizes, here)
        for row in rows:
            text = row.text
            if row_match(text) is None or (dimension and text.count(",") + 1 != last):
                refuse_rows(table, values, sizes, here)
        if not dimension and sum(row.text.count(",") + 1 for row in rows) != 1:
            refuse_rows(table, values, sizes, here)


def refuse_rows(table, values, sizes, fallback):
    """Raise the message for the first fault of a table that failed the quick checks."""
    rows = values.values
    for number, row in enumerate(rows, 1):
        if ROW_MATCH(row.text) is None:
            refuse_row(row, f"{label(table)} values row {number}")

    where = f"{owner_place(table, values, fallback)}: {label(table)}"
    counts = [row.text.count(",") + 1 for row in rows]
    if not sizes:
        raise LibertyError(f"{where} values hold {sum(counts)} numbers, a table without index holds one")

    expected_rows = 1
    for size in sizes[:-1]:
        expected_rows *= size
    if len(rows) != expected_rows:
        found = f"{len(rows)} row" if len(rows) == 1 else f"{len(rows)} rows"
        if len(sizes) == 1:
            raise LibertyError(f"{where} values have {found}, a table on index_1 alone needs one")
        span = " x ".join(f"{size} index_{number}" for number, size in enumerate(sizes[:-1], 1))
        raise LibertyError(f"{where} values have {found} for {span} points")

    for number, count in enumerate(counts, 1):
        if count != sizes[-1]:
            raise LibertyError(f"{rows[number - 1].place()}: {label(table)} values row {number} has {count} numbers "
                               f"for {sizes[-1]} index_{len(sizes)} points")
    raise LibertyError(f"{where} values do not fit the indices")


# errors


def diagnose(text, position, source):
    """Message for a statement at position that the lexer cannot read."""

    def at(index, message):
        line, column = place(text, index)
        return f"{source}:{line}:{column}: {message}"

    def unexpected(index, expected):
        if index >= len(text):
            return at(len(text.rstrip()), f"file ends where {expected} should follow")
        if text[index] == '"' and STRING_MATCH(text, index) is None:
            return unclosed(index)
        return at(index, f"unexpected {text[index]!r}, expected {expected}")

    def unclosed(index):
        if '"' not in text[index + 1:]:
            return at(index, "quoted string is not closed before the end of the file")
        line, _ = place(text, index)
        return at(index, f"quoted string is not closed on line {line}; "
                         "a line break inside quotes needs a backslash right before it")

    if text.startswith("/*", position):
        return at(position, "comment is not closed before the end of the file")

    name = NAME_MATCH(text, position)
    if name is None:
        return unexpected(position, "a statement name or '}'")

    after = SKIP_MATCH(text, name.end()).end()
    if text.startswith(":", after):
        return unexpected(SKIP_MATCH(text, after + 1).end(), f"a value of {name.group()}")
    if not text.startswith("(", after):
        return unexpected(after, f"':' or '(' after {name.group()}")

    # a complete argument list would have matched, so the fault lies inside it
    index = after + 1
    while True:
        index = SKIP_MATCH(text, index).end()
        item = ITEM_MATCH(text, index)
        if item is None:
            return unexpected(index, f"a value in {name.group()} ( )")
        index = SKIP_MATCH(text, item.end()).end()
        if not text.startswith(",", index):
            return unexpected(index, f"',' or ')' in {name.group()} ( )")
        index += 1


def end_of_file(source):
    text = source.text
    line, column = place(text, len(text.rstrip()))
    where = f"{source.name}:{line}:{column}"
    if source.opened:
        piece = source.opened[-1]
        return f"{where}: file ends inside group {piece.value.kind} opened at line {piece.line}; missing '}}'"
    if SKIP_MATCH(text, 0).end() == len(text):
        return f"{where}: file holds no Liberty group"
    return f"{where}: file ends before the library group is complete"


def describe(error, source):
    text = source.text
    if isinstance(error, UnexpectedToken) and error.token.type == "$END":
        return end_of_file(source)

    if isinstance(error, UnexpectedToken) and error.token.__class__ is Piece:
        token = error.token
        line, column = place(text, token.start_pos)
        if token.type in ("GROUP", "LEAF"):
            what = f"group {token.value.kind}"
        elif token.type == "ATTRIBUTES":
            what = f"attribute {token.value[0].name}"
        else:
            what = "'}'"
        expected = ", ".join(sorted({TERMINAL_TEXT.get(name, name) for name in error.expected}))
        return f"{source.name}:{line}:{column}: unexpected {what}, expected {expected}"

    return f"{source.name}: {error}"
