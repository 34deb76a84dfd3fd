from dataclasses import dataclass, field


@dataclass(frozen=True)
class Value:
    text: str
    quoted: bool = False

    def number(self):
        return float(self.text)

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
