import math
import os
import re
import tempfile
from pathlib import Path

from salix.liberty.errors import LibertyError
from salix.liberty.tree import Attribute, Complex, Group

INDENT = "    "

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*\Z")
SIMPLE_TEXT = re.compile(r"(?!/\*)[^\s;:,\"{}()\\](?:(?!/\*)[^\s;:,\"{}()\\])*\Z")
ARG_TEXT = re.compile(r"(?!/\*)[^\s,;()\"{}\\](?:(?!/\*)[^,;()\"{}\n\\])*\Z")
QUOTED_TEXT = re.compile(r'(?:[^"\\]|\\.)*\Z', re.S)


def format_number(x):
    number = float(x)
    if not math.isfinite(number):
        raise LibertyError(f"cannot write {number} as a Liberty number")
    return repr(number)


def check_name(name):
    if not NAME.match(name):
        raise LibertyError(f"{name!r} is not a valid Liberty statement name")
    return name


def value_text(value, pattern):
    if value.quoted:
        if not QUOTED_TEXT.match(value.text):
            raise LibertyError(f"quoted value {value.text!r} has an unescaped quote or a trailing backslash")
        return f'"{value.text}"'

    # the parser cuts trailing blanks, so text that ends in one would not read back the same
    if value.text != value.text.rstrip() or not pattern.match(value.text):
        raise LibertyError(f"unquoted value {value.text!r} cannot be read back; quote it")
    return value.text


def write_lines(group, depth, lines):
    indent = INDENT * depth
    args = ", ".join(value_text(value, ARG_TEXT) for value in group.args)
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
