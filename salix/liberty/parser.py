import re
import threading
from functools import lru_cache
from pathlib import Path

from lark import Lark, Token, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from salix.liberty.errors import LibertyError
from salix.liberty.tree import Attribute, Complex, Group, Value

GRAMMAR = Path(__file__).with_name("liberty.lark")

TERMINAL_TEXT = {
    "LPAR": "'('",
    "RPAR": "')'",
    "LBRACE": "'{'",
    "RBRACE": "'}'",
    "COLON": "':'",
    "SEMICOLON": "';'",
    "COMMA": "','",
    "NAME": "a name",
    "STRING": "a quoted string",
    "WORD": "a value",
    "ARG": "a value",
    "$END": "end of file",
}

STRING_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


class TreeBuilder(Transformer):
    source = "<text>"

    def STRING(self, token):
        text = token.value[1:-1]
        if "\\" in text:
            text = STRING_CONTINUATION.sub("", text)
        return Value(text, True, token.line, self.source)

    def WORD(self, token):
        return Value(token.value.rstrip(), False, token.line, self.source)

    def ARG(self, token):
        return Value(token.value.rstrip(), False, token.line, self.source)

    def args(self, children):
        return children

    def simple(self, children):
        return Attribute(children[0].value, children[1])

    def complex(self, children):
        return Complex(children[0].value, children[1])

    def group(self, children):
        return Group(children[0].value, children[1], children[2:])

    def start(self, children):
        return children[0]


# the transformer runs inside the parse, so one parse at a time sets the file name its values carry
PARSE_LOCK = threading.Lock()


@lru_cache(maxsize=1)
def build_parser():
    builder = TreeBuilder()
    parser = Lark(
        GRAMMAR.read_text(),
        parser="lalr",
        lexer="contextual",
        transformer=builder,
        maybe_placeholders=False,
    )
    return parser, builder


def parse_text(text, source="<text>"):
    parser, builder = build_parser()
    with PARSE_LOCK:
        builder.source = source
        try:
            return parser.parse(text)
        except UnexpectedInput as error:
            raise LibertyError(describe(error, text, source)) from None


def parse_file(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read Liberty file: {error.strerror}") from None

    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line, column = position(data[: error.start].decode("utf-8", "replace"))
        raise LibertyError(f"{path}:{line}:{column}: byte 0x{data[error.start]:02x} is not UTF-8 text") from None

    return parse_text(text, str(path))


def position(text):
    line = text.count("\n") + 1
    column = len(text) - (text.rfind("\n") + 1) + 1
    return line, column


def expected_text(expected):
    names = sorted({TERMINAL_TEXT.get(name, name) for name in expected})
    return ", ".join(names)


def open_groups(error):
    # the raw stack still holds the name and brace tokens of every group not yet closed
    parser = getattr(error, "interactive_parser", None)
    if parser is None:
        return []
    opened = []
    last_name = None
    for item in parser.parser_state.value_stack:
        if isinstance(item, Token):
            if item.type == "NAME":
                last_name = item
            elif item.type == "LBRACE" and last_name is not None:
                opened.append((last_name.value, last_name.line))
    return opened


def end_of_file(error, text, source):
    line, column = position(text.rstrip())
    opened = open_groups(error)
    if opened:
        kind, opened_line = opened[-1]
        return f"{source}:{line}:{column}: file ends inside group {kind} opened at line {opened_line}; missing '}}'"
    return f"{source}:{line}:{column}: file ends before the library group is complete"


def describe(error, text, source):
    if isinstance(error, UnexpectedEOF) or (isinstance(error, UnexpectedToken) and error.token.type == "$END"):
        return end_of_file(error, text, source)

    if isinstance(error, UnexpectedCharacters):
        where = f"{source}:{error.line}:{error.column}"
        character = text[error.pos_in_stream]
        if character == '"' and '"' not in text[error.pos_in_stream + 1:]:
            return f"{where}: quoted string is not closed before the end of the file"
        if text.startswith("/*", error.pos_in_stream):
            return f"{where}: comment is not closed before the end of the file"
        return f"{where}: unexpected character {character!r}"

    if isinstance(error, UnexpectedToken):
        where = f"{source}:{error.line}:{error.column}"
        return f"{where}: unexpected {error.token.value!r}, expected {expected_text(error.expected)}"

    return f"{source}: {error}"
