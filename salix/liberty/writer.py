import math
import os
import re
import tempfile
from pathlib import Path

from salix.liberty.errors import LibertyError
from salix.liberty.parser import ARG, NAME, WORD
from salix.liberty.tree import Attribute, Complex, Group

INDENT = "    "

NAME_TEXT = re.compile(rf"{NAME}\Z")
SIMPLE_TEXT = re.compile(rf"{WORD}\Z")
ARG_TEXT = re.compile(rf"{ARG}\Z")

# the reader ends a quoted string at a bare line break and drops a backslash-newline,
# so neither can be written inside quotes
QUOTED_TEXT = re.compile(r'[^"\\\n]*+(?:\\.[^"\\\n]*+)*+\Z')

CHECKED_NAMES = set()


def format_number(x):
    number = float(x)
    if not math.isfinite(number):
        raise LibertyError(f"cannot write {number} as a Liberty number")
    return repr(number)


def check_name(name):
    if name not in CHECKED_NAMES:
        if not isinstance(name, str) or not NAME_TEXT.match(name):
            raise LibertyError(f"{name!r} is not a valid Liberty statement name")
        CHECKED_NAMES.add(name)
    return name


def value_text(value, pattern):
    text = value.text
    if "\0" in text:
        raise LibertyError(f"value {text!r} holds a NUL byte, which the reader refuses")
    if value.quoted:
        if ('"' in text or "\\" in text or "\n" in text) and not QUOTED_TEXT.match(text):
            raise LibertyError(f"quoted value {text!r} has an unescaped quote, a line break or a trailing backslash")
        return f'"{text}"'

    # the parser cuts trailing blanks, so text that ends in one would not read back the same
    if text != text.rstrip() or not pattern.match(text):
        raise LibertyError(f"unquoted value {text!r} cannot be read back; quote it")
    return text


def write_lines(group, depth, lines):
    indent = INDENT * depth
    args = ", ".join([value_text(value, ARG_TEXT) for value in group.args])
    lines.append(f"{indent}{check_name(group.kind)} ({args}) {{")

    inner = indent + INDENT
    for item in group.items:
        if isinstance(item, Group):
            write_lines(item, depth + 1, lines)
        elif isinstance(item, Attribute):
            lines.append(f"{inner}{check_name(item.name)} : {value_text(item.value, SIMPLE_TEXT)} ;")
        elif isinstance(item, Complex):
            values = [value_text(value, ARG_TEXT) for value in item.values]
            name = check_name(item.name)
            if name == "values" and len(values) > 1:
                rows = f", \\\n{inner}{INDENT}".join(values)
                lines.append(f"{inner}{name} ({rows}) ;")
            elif name == "define":
                # as the kit writes it
                lines.append(f"{inner}define({','.join(values)});")
            else:
                lines.append(f"{inner}{name} ({', '.join(values)}) ;")
        else:
            raise LibertyError(f"cannot write {type(item).__name__} inside group {group.kind}")

    lines.append(f"{indent}}}")


def write_text(group):
    lines = []
    write_lines(group, 0, lines)
    lines.append("")
    return "\n".join(lines)


def write_file(group, path):
    path = Path(path)
    text = write_text(group)
    mode = path.stat().st_mode & 0o777 if path.exists() else 0o644

    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
            stream.write(text)
        os.chmod(temporary, mode)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
