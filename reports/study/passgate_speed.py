"""Time per point of the numerical waveform variant in a batch, against one ngspice transient of the same structure.

Run from the project folder after salix passgate fit:
build/venv/bin/python reports/study/passgate_speed.py > reports/study/passgate_speed.md
"""
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from salix.kit import kit  # noqa: E402
from salix.passgate.devices import DIFFUSION_UM  # noqa: E402
from salix.passgate.fit import corner_of, results_path  # noqa: E402
from salix.passgate.model import load_model  # noqa: E402
from salix.spice.runner import Deck, Run, Runner, ngspice_version, render  # noqa: E402

POINTS = 1000
SEED = 20261220
TRANSIENTS = 10
FOLDER = Path("build/study/passgate_speed")
CIRCUIT = """* salix study: the reference paper's Fig. 1 for timing
.lib "{{models}}" {{section}}
.temp {{temp}}
.option noinit
.param w=1 cl=10f tau=100p
va a 0 {{vdd}}
vg b 0 pwl(0 0 50p 0 {50p+tau} {{vdd}})
xm a b c 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 as={w*{{diffusion}}} ad={w*{{diffusion}}} ps={2*w+2*{{diffusion}}} pd={2*w+2*{{diffusion}}}
cl c 0 {cl}
.ic v(c)=0
"""


def draw(count, seed):
    generator = np.random.default_rng(seed)
    widths = np.exp(generator.uniform(np.log(0.42), np.log(3.0), count))
    loads = np.exp(generator.uniform(np.log(3e-15), np.log(200e-15), count))
    taus = np.exp(generator.uniform(np.log(0.01e-9), np.log(1.5e-9), count))
    return widths, loads, taus


def transients(corner, widths, loads, taus, count):
    """Seconds of ngspice for count transients and for one, both in a process that has loaded the models."""
    circuit = render(CIRCUIT, {"models": kit().models(), "section": corner.section, "temp": f"{corner.temp:g}",
                               "vdd": f"{corner.vdd:g}", "diffusion": f"{DIFFUSION_UM:g}"})
    seconds = []
    for number in (1, count + 1):
        runs = [Run({"w": widths[index], "cl": loads[index], "tau": taus[index]}, 0.1e-12,
                    50e-12 + taus[index] + 20 * max(taus[index], loads[index] / 1e-4),
                    [f"meas tran crossing when v(c)={corner.vdd / 2:g} rise=1"], ["crossing"],
                    max_step=min(taus[index] / 50, 5e-12)) for index in range(number)]
        started = time.perf_counter()
        Runner(FOLDER / str(number), workers=1, cache=False).run(
            Deck("speed", FOLDER / str(number), circuit, runs, defaults={"w": 1.0, "cl": 10e-15, "tau": 100e-12}))
        seconds.append(time.perf_counter() - started)
    return (seconds[1] - seconds[0]) / count


def main():
    corner = corner_of("tt_025C_1v80", kit())
    model = load_model(json.loads(results_path("build", corner.name).read_text()), "nfet_01v8")
    widths, loads, taus = draw(POINTS, SEED)
    started = time.perf_counter()
    waves = model.evaluate("numerical", widths, loads, taus)
    batch = time.perf_counter() - started
    if len(waves) != POINTS or any(wave.delay() is None for wave in waves):
        raise SystemExit("the batch gave no delay for some point")
    per_point = batch / POINTS
    transient = transients(corner, widths, loads, taus, TRANSIENTS)
    print("# Speed of the numerical waveform variant, tt_025C_1v80")
    print()
    print(f"Made by `build/venv/bin/python reports/study/passgate_speed.py` with {ngspice_version()}, one process on "
          f"one core. The numerical variant ran {POINTS} points drawn in log space (seed {SEED}, W 0.42 to 3 um, "
          f"C_L 3 to 200 fF, tau 0.01 to 1.5 ns) as one batch. ngspice ran the same structure's first "
          f"{TRANSIENTS} points as transients in one process, and the time per transient is the difference against "
          f"a process with one, so that the model load is left out.")
    print()
    print("| figure | value |")
    print("|---|---|")
    print(f"| batch of {POINTS} points | {batch:.2f} s |")
    print(f"| model, per point | {per_point * 1e3:.3f} ms |")
    print(f"| ngspice, per transient | {transient * 1e3:.1f} ms |")
    print(f"| ratio | {transient / per_point:.0f} |")


if __name__ == "__main__":
    main()
