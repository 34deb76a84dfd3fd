"""The device's operating-point vth against the level that an nfet_01v8 pass transistor charges its load to.

Run from the project folder: build/venv/bin/python reports/study/passgate_vth.py > reports/study/passgate_vth.md
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from salix.kit import kit  # noqa: E402
from salix.passgate.fit import corner_of  # noqa: E402
from salix.spice.runner import Deck, Run, Runner, ngspice_version, render  # noqa: E402

FOLDER = Path("build/study/passgate_vth")
SOURCES_V = (0.0, 0.9)
TIMES_S = (1e-9, 10e-9, 1e-6)
LOAD_F = 10e-15
# the gate ramps from 0 to VDD between 0.1 ns and 0.2 ns
RAMP_END_S = 0.2e-9
CIRCUIT = """* salix study: operating-point vth of a pass transistor
.lib "{{models}}" {{section}}
.temp {{temp}}
.option noinit
.param vs=0
vdrain a 0 {{vdd}}
vgate b 0 pwl(0 0 0.1n 0 0.2n {{vdd}})
xpass a b c 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
cload c 0 {{load}}
vbias_d ad 0 {{vdd}}
vbias_g bd 0 {{vdd}}
vbias_s cd 0 {vs}
xbias ad bd cd 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
"""


def main():
    corner = corner_of("tt_025C_1v80", kit())
    circuit = render(CIRCUIT, {"models": kit().models(), "section": corner.section, "temp": f"{corner.temp:g}",
                               "vdd": f"{corner.vdd:g}", "load": f"{LOAD_F:g}"})
    runs = [Run({"vs": source}, None, None, ["let vth = @m.xbias.msky130_fd_pr__nfet_01v8[vth]"], ["vth"],
                analysis="op", kind="op") for source in SOURCES_V]
    measures = [f"meas tran level_{number} find v(c) at={RAMP_END_S + time:.6g}" for number, time in enumerate(TIMES_S)]
    runs.append(Run({"vs": 0.0}, 1e-10, RAMP_END_S + TIMES_S[-1], measures,
                    [f"level_{number}" for number in range(len(TIMES_S))], kind="tran", max_step=1e-9))
    results = Runner(FOLDER, workers=1, cache=False).run(Deck("vth", FOLDER, circuit, runs, defaults={"vs": 0.0}))
    vth = [result["vth"] for result in results[:len(SOURCES_V)]]
    slope = (vth[1] - vth[0]) / (SOURCES_V[1] - SOURCES_V[0])
    level = (corner.vdd - vth[0]) / (1 + slope)
    print("# Operating-point vth of a pass transistor, tt_025C_1v80")
    print()
    print(f"Made by `build/venv/bin/python reports/study/passgate_vth.py` with {ngspice_version()}. An nfet_01v8 "
          f"of W 1 um and L 0.15 um is biased with drain and gate at VDD and its source at 0 V and {SOURCES_V[1]:g} "
          f"V, and ngspice's operating-point vth is read. The same device, drain at VDD and body at ground, charges "
          f"{LOAD_F * 1e15:g} fF while its gate ramps from 0 to VDD in 0.1 ns.")
    print()
    print("| figure | value |")
    print("|---|---|")
    for source, value in zip(SOURCES_V, vth):
        print(f"| vth at source {source:g} V | {value:.4f} V |")
    print(f"| level where Vout + vth(Vout) = VDD, vth linear through both | {level:.4f} V |")
    for time, result in zip(TIMES_S, [results[-1][f"level_{number}"] for number in range(len(TIMES_S))]):
        print(f"| ngspice level {time * 1e9:g} ns after the ramp | {result:.4f} V |")


if __name__ == "__main__":
    main()
