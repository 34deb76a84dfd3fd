from dataclasses import dataclass

from ..errors import SalixError

# the threshold current per square: V_TN is the gate-source voltage at which the switch carries I_0 W/L
I0_A = 0.1e-6
LENGTH_UM = 0.15
# source and drain are contacted diffusions of this length, as at the end of a kit switch
DIFFUSION_UM = 0.26


@dataclass(frozen=True)
class Device:
    """A switch device, swept in the nMOS pass bias or its mirror.

    Voltages are given as an nMOS sees them: vd >= vs, the body at ground and the gate swept up from 0. A pMOS
    device takes every node at VDD less that voltage."""
    name: str
    model: str
    polarity: str
    widths_um: tuple

    def current_threshold(self, width_um):
        return I0_A * width_um / LENGTH_UM

    def supplies(self):
        """The source lines of the sweep deck; vg is swept from 0 to VDD, or set by vgate."""
        if self.polarity == "n":
            return "\n".join(["vd d 0 {vd}", "vs s 0 {vs}", "vb b 0 0", "vg g 0 {vgate}"])
        return "\n".join(["vd d 0 {vdd-vd}", "vs s 0 {vdd-vs}", "vb b 0 {vdd}", "vtop top 0 {vdd}",
                          "vg top g {vgate}"])

    def current(self):
        """The ngspice expression of the current from drain to source, positive for a conducting switch."""
        return "-vd#branch" if self.polarity == "n" else "vd#branch"

    def node(self, voltage, vdd):
        """The node voltage of a voltage given as an nMOS sees it."""
        return voltage if self.polarity == "n" else vdd - voltage

    def instance(self):
        """The device inside the kit's subcircuit, for the width echo."""
        return f"m.xm.m{self.model}"


# the switches of mux4_2 and xnor3_1 at their widths, with 1 um, the reference paper's 1.8 um, and 3 um, the
# widest switch that the model serves
DEVICES = (
    Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", (0.42, 0.60, 0.64, 1.0, 1.8, 3.0)),
    Device("pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", "p", (0.54, 0.64, 0.84, 1.0, 1.8, 3.0)),
)


def device(name):
    found = [entry for entry in DEVICES if entry.name == name]
    if not found:
        raise SalixError(f"no switch device {name}; known: {', '.join(entry.name for entry in DEVICES)}")
    return found[0]
