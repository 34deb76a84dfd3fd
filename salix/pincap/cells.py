from dataclasses import dataclass, field

from ..errors import SalixError
from ..liberty.function import Function, assignments

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class CellError(SalixError):
    pass


@dataclass
class Output:
    name: str
    function: Function
    three_state: Function = None

    def level(self, levels):
        """1, 0, or None when the driver is off."""
        if self.three_state is not None and self.three_state(levels):
            return None
        return int(self.function(levels))


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list = field(default_factory=list)

    def output(self, name):
        return next(output for output in self.outputs if output.name == name)

    def side_states(self, pin):
        others = [name for name in self.inputs if name != pin]
        return list(assignments(others))

    def changes(self, pin, side):
        """Outputs that move when pin toggles in side state side: {output: (level at pin 0, level at pin 1)}."""
        low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
        moved = {}
        for output in self.outputs:
            before, after = output.level(low), output.level(high)
            if before != after:
                moved[output.name] = (before, after)
        return moved

    def sensitising(self, pin, side):
        return bool(self.changes(pin, side))


def cell_from_liberty(group, ports):
    """A cell's pins and functions as the kit Liberty gives them, in the netlist's port order."""
    name = group.name
    inputs, outputs = [], []
    for pin in group.groups("pin"):
        direction = pin.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction in ("output", "inout"):
            text = pin.get("function")
            if text is None:
                raise CellError(f"{name}: output {pin.name} has no function")
            state = pin.get("three_state")
            outputs.append(Output(pin.name, Function(text), Function(state) if state else None))
        else:
            raise CellError(f"{name}: pin {pin.name} has direction {direction}")
    signals = [port for port in ports if port not in SUPPLIES]
    if sorted(signals) != sorted(inputs + [output.name for output in outputs]):
        raise CellError(f"{name}: netlist ports {signals} differ from Liberty pins {inputs + [o.name for o in outputs]}")
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise CellError(f"{name}: netlist lacks {', '.join(missing)}")
    order = [port for port in ports if port in inputs]
    return Cell(name, list(ports), order, outputs)
