import re
from dataclasses import dataclass, field

from salix.liberty.errors import LibertyError

NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")


def read_number(text, what="value", place=None, error=LibertyError):
    # float() alone would also take 1_0, nan and inf, which no Liberty writer means as a figure
    piece = text.strip()
    if NUMBER.fullmatch(piece):
        return float(piece)
    prefix = f"{place}: " if place else ""
    raise error(f"{prefix}{what} {piece!r} is not a number")


class Value:
    """One value as written: its text, whether it was quoted, and where it was read."""

    __slots__ = ("text", "quoted", "line", "source")

    # a parse makes a value for every figure in the file, so the constructor writes the slots
    # directly instead of going through a frozen dataclass's setattr
    def __init__(self, text, quoted=False, line=None, source=None):
        SET_TEXT(self, text)
        SET_QUOTED(self, quoted)
        SET_LINE(self, line)
        SET_SOURCE(self, source)

    def __setattr__(self, name, value):
        raise AttributeError(f"cannot assign to field {name!r} of a Value")

    def __delattr__(self, name):
        raise AttributeError(f"cannot delete field {name!r} of a Value")

    def __reduce__(self):
        return (Value, (self.text, self.quoted, self.line, self.source))

    def __repr__(self):
        return f"Value(text={self.text!r}, quoted={self.quoted!r})"

    def place(self, fallback=None):
        """file:line of a parsed value, else fallback."""
        if self.line is None:
            return fallback
        return f"{self.source}:{self.line}"

    def number(self, what="value", fallback=None, error=LibertyError):
        return read_number(self.text, what, self.place(fallback), error)

    def numbers(self, what="value", fallback=None, error=LibertyError):
        """The comma-separated numbers of one quoted row, such as a values row of a table."""
        place = self.place(fallback)
        return [read_number(piece, what, place, error) for piece in self.text.split(",")]

    def canonical(self):
        # numbers compare by the float they denote, so 1.0000 equals 1.0
        if not self.quoted:
            try:
                number = float(self.text)
            except ValueError:
                pass
            else:
                if number == number:
                    return ("n", number)
        return ("q" if self.quoted else "t", self.text)

    def __eq__(self, other):
        if not isinstance(other, Value) or self.quoted != other.quoted:
            return False
        return self.text == other.text or self.canonical() == other.canonical()

    def __hash__(self):
        return hash((self.quoted, self.canonical()))


SET_TEXT = Value.text.__set__
SET_QUOTED = Value.quoted.__set__
SET_LINE = Value.line.__set__
SET_SOURCE = Value.source.__set__


@dataclass(eq=False)
class Attribute:
    name: str
    value: Value

    def key(self):
        return ("simple", self.name, self.value)


@dataclass(eq=False)
class Complex:
    name: str
    values: list

    def key(self):
        return ("complex", self.name, tuple(self.values))


@dataclass(eq=False)
class Group:
    kind: str
    args: list = field(default_factory=list)
    items: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0].text if self.args else None

    def groups(self, kind=None):
        return [item for item in self.items if isinstance(item, Group) and (kind is None or item.kind == kind)]

    def group(self, kind, name=None):
        for item in self.groups(kind):
            if name is None or item.name == name:
                return item
        return None

    def attribute(self, name):
        for item in self.items:
            if isinstance(item, Attribute) and item.name == name:
                return item
        return None

    def complex(self, name):
        for item in self.items:
            if isinstance(item, Complex) and item.name == name:
                return item
        return None

    def get(self, name, default=None):
        found = self.attribute(name)
        return found.value.text if found else default

    def set(self, name, text, quoted=False):
        found = self.attribute(name)
        if found:
            found.value = Value(str(text), quoted)
        else:
            self.items.append(Attribute(name, Value(str(text), quoted)))

    def add(self, item):
        self.items.append(item)
        return item

    def key(self):
        return ("group", self.kind, tuple(self.args), tuple(item.key() for item in self.items))

    def __eq__(self, other):
        return isinstance(other, Group) and same_groups(self, other)

    def __hash__(self):
        return hash(self.key())


def same_values(values, others):
    if values.__class__ is not others.__class__:
        return tuple(values) == tuple(others)
    return values == others


def same_groups(first, second):
    # the same answer as comparing key(), without building the key tuples of two whole libraries
    pending = [(first, second)]
    while pending:
        one, other = pending.pop()
        if one.kind != other.kind or not same_values(one.args, other.args) or len(one.items) != len(other.items):
            return False
        for item, counterpart in zip(one.items, other.items):
            kind = item.__class__
            if kind is not counterpart.__class__:
                if item.key() != counterpart.key():
                    return False
            elif kind is Group:
                pending.append((item, counterpart))
            elif kind is Attribute:
                if item.name != counterpart.name or item.value != counterpart.value:
                    return False
            elif kind is Complex:
                if item.name != counterpart.name or not same_values(item.values, counterpart.values):
                    return False
            elif item.key() != counterpart.key():
                return False
    return True


def define(name, group_kind, value_type):
    return Complex("define", [Value(name), Value(group_kind), Value(value_type)])
