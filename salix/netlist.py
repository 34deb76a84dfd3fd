import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SalixError


class NetlistError(SalixError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    def line(self):
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return " ".join([self.name, *self.nodes, self.model, params]).rstrip()


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def transistors(self):
        return [device for device in self.devices if device.name[0].upper() in "XM" and len(device.nodes) == 4]


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _device(line, source):
    words = line.split()
    params = {}
    while words and "=" in words[-1]:
        key, value = words.pop().split("=", 1)
        params[key.lower()] = value
    params = dict(reversed(list(params.items())))
    if len(words) < 3:
        raise NetlistError(f"{source}: device line '{line}' is too short")
    kind = words[0][0].upper()
    if kind in "XM":
        return Device(words[0], words[1:-1], words[-1], params)
    if kind in "CR":
        return Device(words[0], words[1:3], " ".join(words[3:]), params)
    raise NetlistError(f"{source}: device {words[0]} of an unknown kind")


def read_subcircuits(path, names=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    found, current = {}, None
    for line in _logical_lines(path.read_text()):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word], [])
        elif lowered.startswith(".ends"):
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            if names is None or current.name in names:
                found[current.name] = current
            current = None
        elif current is not None:
            current.devices.append(_device(line, path))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    if names is not None:
        missing = sorted(set(names) - set(found))
        if missing:
            raise NetlistError(f"{path}: no subcircuit {', '.join(missing)}")
    return found


def read_subcircuit(path, name):
    return read_subcircuits(path, [name])[name]


def scaled(value, factor):
    match = re.fullmatch(r"([-+0-9.eE]+)(\D*)", value)
    if not match:
        raise NetlistError(f"cannot scale the value {value}")
    return f"{float(match[1]) * factor:g}{match[2]}"
