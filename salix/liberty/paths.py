import re

from salix.liberty.errors import LibertyError
from salix.liberty.tree import Attribute, Complex, Group

SEGMENT = re.compile(r"([A-Za-z_][A-Za-z0-9_.]*)(?:\((.*)\))?\Z", re.S)


class PathError(LibertyError):
    pass


def split_outside_parentheses(text, separator):
    pieces, depth, start = [], 0, 0
    for position, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character == separator and depth == 0:
            pieces.append(text[start:position])
            start = position + 1
    pieces.append(text[start:])
    return pieces


def name_pattern(pattern):
    # only * is special, so bus names such as D[0] match as written
    return re.compile(".*".join(re.escape(piece) for piece in pattern.split("*")) + r"\Z", re.S)


class Segment:
    def __init__(self, text, path):
        match = SEGMENT.match(text.strip())
        if not match:
            raise PathError(f"path {path}: {text!r} is neither kind(name) nor an attribute name")
        self.text = text.strip()
        self.kind = match.group(1)
        self.pattern = None if match.group(2) is None else match.group(2).strip().strip('"')
        self.matcher = None if self.pattern is None else name_pattern(self.pattern)

    @property
    def is_group(self):
        return self.pattern is not None

    def groups(self, parent):
        return [group for group in parent.groups(self.kind) if self.matcher.match(group.name or "")]

    def statements(self, parent):
        found = []
        for item in parent.items:
            if isinstance(item, Attribute) and item.name == self.kind and self.pattern is None:
                found.append(item)
            elif isinstance(item, Complex) and item.name == self.kind:
                if self.pattern is None or (item.values and self.matcher.match(item.values[0].text)):
                    found.append(item)
        return found


class Path:
    """A path such as cell(sky130_fd_sc_hd__inv_1)/pin(A)/capacitance, from the library group down."""

    def __init__(self, text):
        self.text = text
        if not text.strip():
            raise PathError("empty path")
        self.segments = [Segment(piece, text) for piece in split_outside_parentheses(text.strip().strip("/"), "/")]
        for segment in self.segments[:-1]:
            if not segment.is_group:
                raise PathError(f"path {text}: {segment.text} is not a group; write it as {segment.text}(NAME)")

    def parents(self, library):
        """Groups matched by every segment but the last."""
        segments = self.segments[:-1]
        current = [library]
        if segments and segments[0].kind == "library":
            current = [library] if segments[0].matcher.match(library.name or "") else []
            segments = segments[1:]
        for segment in segments:
            current = [child for parent in current for child in segment.groups(parent)]
        return current

    def matches(self, library):
        """(parent, item) for every group or statement that the whole path matches."""
        last = self.segments[-1]
        found = []
        for parent in self.parents(library):
            if last.is_group:
                found += [(parent, item) for item in last.groups(parent)]
            found += [(parent, item) for item in last.statements(parent)]
        return found


def first_place(group, fallback=None):
    """file:line of the first value in or under group, for messages about a group."""
    for value in group.args:
        if value.place():
            return value.place()
    for item in group.items:
        if isinstance(item, Group):
            place = first_place(item)
        elif isinstance(item, Attribute):
            place = item.value.place()
        else:
            place = item.values[0].place() if item.values else None
        if place:
            return place
    return fallback

