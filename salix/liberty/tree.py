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


@dataclass(frozen=True, slots=True)
class Value:
    text: str
    quoted: bool = False
    line: int = field(default=None, compare=False, repr=False)
    source: str = field(default=None, compare=False, repr=False)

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
                return ("n", float(self.text))
            except ValueError:
                pass
        return ("q" if self.quoted else "t", self.text)

    def __eq__(self, other):
        return isinstance(other, Value) and self.quoted == other.quoted and self.canonical() == other.canonical()

    def __hash__(self):
        return hash((self.quoted, self.canonical()))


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
        return isinstance(other, Group) and self.key() == other.key()

    def __hash__(self):
        return hash(self.key())


def define(name, group_kind, value_type):
    return Complex("define", [Value(name), Value(group_kind), Value(value_type)])
