import itertools
import re

from salix.liberty.errors import LibertyError
from salix.liberty.tree import Attribute, Group


class FunctionError(LibertyError):
    pass


# pin attributes that hold a boolean expression of the cell's pins
FUNCTION_ATTRIBUTES = (
    "function",
    "three_state",
    "state_function",
    "power_down_function",
    "next_state",
    "clocked_on",
    "clocked_on_also",
    "clear",
    "preset",
    "enable",
    "enable_also",
    "data_in",
    "when",
)

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def tokens(text, where):
    found, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        position = match.end()
        if match[1]:
            found.append(("name", match[1]))
        elif match[2]:
            found.append(("const", match[2] == "1"))
        elif match[3].strip():
            if match[3] not in "!'&*|+^()":
                raise FunctionError(f"{where}function '{text}': unexpected '{match[3]}'")
            found.append(("op", match[3]))
    return found


class Function:
    """A Liberty boolean function such as (!A0&!S) | (!A1&S)."""

    def __init__(self, text, place=None):
        self.text = text
        self.where = f"{place}: " if place else ""
        self.tokens = tokens(text.strip('"'), self.where)
        if not self.tokens:
            raise FunctionError(f"{self.where}function '{text}' is empty")
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise FunctionError(f"{self.where}function '{text}': trailing {self.tokens[self.position][1]}")
        self.inputs = sorted(self._names(self.tree))

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self._unary())

    def _unary(self):
        kind, value = self._take()
        if (kind, value) == ("op", "!"):
            node = ("not", self._unary())
        elif (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise FunctionError(f"{self.where}function '{self.text}': unbalanced parentheses")
        elif kind == "name":
            node = ("name", value)
        elif kind == "const":
            node = ("const", value)
        else:
            raise FunctionError(f"{self.where}function '{self.text}': unexpected {value or 'end'}")
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def __call__(self, levels):
        return self._evaluate(self.tree, levels)

    def _evaluate(self, node, levels):
        kind = node[0]
        if kind == "name":
            if node[1] not in levels:
                raise FunctionError(f"{self.where}function '{self.text}' needs {node[1]}")
            return bool(levels[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return not self._evaluate(node[1], levels)
        left, right = self._evaluate(node[1], levels), self._evaluate(node[2], levels)
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def assignments(pins):
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def check_functions(group):
    """Parse every boolean expression under group, so a garbled one stops with its file and line."""
    stack = [group]
    while stack:
        current = stack.pop()
        for item in current.items:
            if isinstance(item, Group):
                stack.append(item)
            elif isinstance(item, Attribute) and item.name in FUNCTION_ATTRIBUTES:
                Function(item.value.text, item.value.place())
