import json
import math
import re
import subprocess

import numpy as np
import pytest

from salix.kit import kit
from salix.passgate import bench
from salix.passgate import points as unseen
from salix.passgate.bench import (BenchError, FitResult, Setting, ThresholdPoint, Trace, WaveJudged,
                                  figure_lines, fit_figures, judge_waves, measure_thresholds, measure_wave,
                                  read_domain, region_errors, region_key, simulate_waves, sources,
                                  threshold_figures, waveform_figures, waveform_points, waveform_table)
from salix.passgate.devices import DEVICES, device
from salix.passgate.fits import RegionFit, Residuals
from salix.passgate.model import SwitchModel
from salix.passgate.points import Point
from salix.passgate.validate import CLASSES, Measured
from salix.spice.runner import Runner

FIGURE = re.compile(r"^(\w+) = (\S+)$")
GENERAL = {"c0": -8.1, "c1": 1.2, "c2": -0.49, "lam": 0.15, "kappa": 0.52, "m": 0.67, "sigma": 0.046, "n": 4.2,
           "tau": -0.064, "beta": 0.0, "phi": 0.0257, "vdd": 1.8, "vout0": 0.6}
RESIDUALS = {"rms": 0.01, "worst": 0.02, "used": 30, "judged": 30}


def fits_data(final_level=1.0):
    """A fits file of the right shape; its numbers are plausible, not fitted."""
    widths = {}
    for width in sorted({width for entry in DEVICES for width in entry.widths_um}):
        widths[f"{width:g}"] = {
            "thresholds": [[round(0.05 * step, 9), 0.6 + 0.0075 * step] for step in range(21)],
            "line": {"v_to": 0.6, "d1": 0.15, "d2": 0.61, "vout0": 0.6, "final_level": final_level,
                     "points": [0.55, 0.6, 0.65, 0.7]},
            "regions": [{"name": "high_vds_1.80", "vs": 0.0, "vds": 1.8, "overdrive": [0.6, 1.2], "k_s": 4e-4,
                         "alpha": 1.4, "residuals": dict(RESIDUALS)}],
            "general": dict(GENERAL, residuals=dict(RESIDUALS)),
            "pass": dict(GENERAL, residuals=dict(RESIDUALS)),
        }
    return {"corner": "tt_025C_1v80", "vdd": 1.8, "temp": 25.0,
            "devices": {entry.name: {"model": entry.model, "polarity": entry.polarity,
                                     "widths": {f"{width:g}": widths[f"{width:g}"] for width in entry.widths_um}}
                        for entry in DEVICES}}


def printed(lines):
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        assert match, line
        found[match[1]] = float(match[2])
    return found


def origin(error_pct=0.0):
    return ThresholdPoint("nfet_01v8", 1.0, 0.0, 0.6, 0.6 * (1 + error_pct / 100))


@pytest.fixture
def environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.temp 25\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_CORNER", "tt_025C_1v80"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TEMP", "25"), ("SIGNOFF_DIR", tmp_path / "out")):
        monkeypatch.setenv(name, str(value))
    return header


def write_fits(tmp_path, data):
    path = tmp_path / "fits.json"
    path.write_text(json.dumps(data))
    return path


def kit_header(tmp_path):
    """The typical section of the kit's model library, included file by file as signoff's header does it.

    A .lib line would serve as well, but ngspice takes some 10 s to read the section that way and 0.3 s so."""
    models = kit().models()
    section = re.search(r"(?ms)^\.lib tt\n(.*?)^\.endl tt", models.read_text())
    assert section, f"{models} has no section tt"
    lines = [re.sub(r"^\.include\s+(\S+)", lambda match: f'.include "{models.parent / match[1]}"', line)
             for line in section[1].splitlines()]
    header = tmp_path / "kit_header.spice"
    header.write_text("\n".join(lines + [".temp 25", ".param vdd=1.8", ""]))
    return header.resolve()


# printing and picking

@pytest.mark.parametrize("relative, above", [(1.05 + 1e-9, True), (1.05 - 1e-9, False)])
def test_error_by_the_bar_prints_on_its_side(relative, above):
    point = ThresholdPoint("pfet_01v8_hvt", 0.54, 0.425, 0.8, 0.8 * relative)
    figures = printed(figure_lines(threshold_figures([point], [origin()])))
    assert (figures["worst_error_pct"] > 5) is above
    assert figures["worst_error_pct"] == pytest.approx(5, abs=1e-6)


def test_origin_error_by_the_bar_prints_above_it():
    figures = printed(figure_lines(threshold_figures([origin()], [origin(5 + 1e-7)])))
    assert figures["vto_error_pct"] > 5


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    # the larger error has the line below the swept threshold, the smaller above it
    small = ThresholdPoint("nfet_01v8", 0.42, 0.025, 0.6, 0.612)
    large = ThresholdPoint("pfet_01v8_hvt", 1.8, 0.825, 0.9, 0.864)
    figures = threshold_figures([small, large][::order], [origin(0.3)])
    assert figures == {"worst_error_pct": pytest.approx(4.0), "vto_error_pct": pytest.approx(0.3)}


@pytest.mark.parametrize("order", [1, -1])
def test_fit_figure_is_the_worst_width(order):
    results = [FitResult("nfet_01v8", 0.42, "low_vds180", [0.03, -0.04]),
               FitResult("nfet_01v8", 1.8, "low_vds180", [0.1, -0.1])][::order]
    assert fit_figures(results) == {"nfet_01v8_low_vds180_rms_pct": pytest.approx(10)}


def test_region_law_errors():
    region = RegionFit("high_vds_1.20", 0.6, 1.2000000000000002, (0.05, 0.25), 5e-4, 2.0, Residuals(0.01, 0.02, 9, 9))
    gates = [0.6 + 0.6 + 0.005 + 0.01 * step for step in range(30)]
    exact = [5e-4 * (gate - 1.2) ** 2.0 for gate in gates]
    errors = region_errors(region, 0.6, gates, exact, "test")
    assert len(errors) == 20 and max(map(abs, errors)) < 1e-12
    errors = region_errors(region, 0.6, gates, [current / 1.25 for current in exact], "test")
    assert errors == pytest.approx([0.25] * 20)
    assert region_key(region) == "high_vds120"


def test_sources_stay_below_the_final_level_and_off_the_fit():
    assert sources(0.525, [0.0, 0.05], "test") == [0.025, 0.125, 0.225, 0.325, 0.425]
    with pytest.raises(BenchError, match="3 source voltages below the final level"):
        sources(0.3, [], "test")
    with pytest.raises(BenchError, match=r"swept the source voltages \[0.325\]"):
        sources(1.0, [0.325], "test")


# command line

def test_missing_header_fails(tmp_path, environment, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert bench.main(["threshold", "--fits", str(write_fits(tmp_path, fits_data()))]) == 1
    assert capsys.readouterr().err == "bench: SIGNOFF_HEADER must be set for the bench\n"


@pytest.mark.parametrize("text", [None, "{\"corner\": \"tt_025C_1v80\", ", "[]"])
@pytest.mark.parametrize("which", ["threshold", "fit", "waveform"])
def test_missing_or_garbled_fits_file_fails_naming_it(tmp_path, environment, capsys, which, text):
    path = tmp_path / "fits.json"
    if text is not None:
        path.write_text(text)
    assert bench.main([which, "--fits", str(path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("bench: ") and str(path) in error and error.count("\n") == 1
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("damage, said", [
    (lambda data: data["devices"]["pfet_01v8_hvt"]["widths"]["0.84"]["line"].pop("d1"),
     "pfet_01v8_hvt W 0.84 um line: d1 is None"),
    (lambda data: data["devices"]["nfet_01v8"]["widths"]["1"]["general"].update(tau="-0.06"),
     "nfet_01v8 W 1 um general fit: tau is '-0.06'"),
    (lambda data: data["devices"]["nfet_01v8"]["widths"].pop("0.64"), "nfet_01v8 W 0.64 um is missing"),
    (lambda data: data["devices"]["pfet_01v8_hvt"].update(polarity="n"), "pfet_01v8_hvt is model"),
    (lambda data: data.update(corner="ss_100C_1v60"), "is for corner 'ss_100C_1v60'"),
])
def test_damaged_fits_file_fails_naming_it(tmp_path, environment, capsys, damage, said):
    data = fits_data()
    damage(data)
    path = write_fits(tmp_path, data)
    assert bench.main(["threshold", "--fits", str(path)]) == 1
    error = capsys.readouterr().err
    assert str(path) in error and said in error


@pytest.mark.ngspice
def test_failed_ngspice_run_fails(tmp_path, environment, capsys):
    # the header holds no models, so ngspice knows no switch device
    assert bench.main(["threshold", "--fits", str(write_fits(tmp_path, fits_data()))]) == 1
    error = capsys.readouterr().err
    assert re.fullmatch(r"bench: deck \S+nfet_01v8_w0.42/deck.sp.*\n", error)


@pytest.mark.ngspice
@pytest.mark.kit
def test_sweep_that_never_reaches_the_threshold_current_fails(tmp_path, environment, monkeypatch, capsys):
    # the false final level puts sources above the level that the nMOS can pass with its gate at VDD
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(tmp_path)))
    data = fits_data()
    data["devices"]["nfet_01v8"]["widths"]["0.42"]["line"]["final_level"] = 1.75
    assert bench.main(["threshold", "--fits", str(write_fits(tmp_path, data))]) == 1
    error = capsys.readouterr().err
    assert "nfet_01v8_w0.42" in error and "gate_at_threshold_current" in error and "out of interval" in error
    assert capsys.readouterr().out == ""


# against a second simulation

def hand_sweep(tmp_path, header, entry, vout):
    """A plain deck of the kit's device at W 1 um, the gate node swept up in 0.5 mV steps: gate-source voltages as
    an nMOS sees them, rising, and the drain currents."""
    vdd = 1.8
    if entry.polarity == "n":
        lines = [f"vd d 0 {vdd}", f"vs s 0 {vout}", "vb b 0 0"]
    else:
        lines = ["vd d 0 0", f"vs s 0 {vdd - vout}", f"vb b 0 {vdd}"]
    folder = tmp_path / f"hand_{entry.name}"
    folder.mkdir()
    (folder / "deck.sp").write_text("\n".join([
        "* hand threshold", f'.include "{header}"', *lines, "vg g 0 0",
        f"xm d g s b {entry.model} w=1 l=0.15", ".control", "dc vg 0 1.8 0.0005",
        "wrdata table.txt abs(i(vd))", ".endc", ".end", ""]))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    rows = [list(map(float, line.split())) for line in (folder / "table.txt").read_text().splitlines()]
    if entry.polarity == "n":
        return [gate - vout for gate, _ in rows], [current for _, current in rows]
    rows.reverse()
    return [vdd - vout - gate for gate, _ in rows], [current for _, current in rows]


def crossing(voltages, currents, target):
    for number in range(1, len(voltages)):
        if currents[number - 1] < target <= currents[number]:
            low, high = math.log(currents[number - 1]), math.log(currents[number])
            share = (math.log(target) - low) / (high - low)
            return voltages[number - 1] + share * (voltages[number] - voltages[number - 1])
    raise AssertionError("the hand sweep never reaches the threshold current")


@pytest.mark.ngspice
@pytest.mark.kit
@pytest.mark.parametrize("name, vout", [("nfet_01v8", 0.425), ("pfet_01v8_hvt", 0.325)])
def test_threshold_agrees_with_a_second_simulation(tmp_path, name, vout):
    entry = device(name)
    header = kit_header(tmp_path)
    setting = Setting(header, "tt_025C_1v80", 1.8, 25.0, tmp_path / "bench")
    found = measure_thresholds(entry, 1.0, [vout], setting, Runner(tmp_path, workers=1, cache=False),
                               tmp_path / "bench")[0]
    voltages, currents = hand_sweep(tmp_path, header, entry, vout)
    target = 1e-7 * 1.0 / 0.15
    assert found == pytest.approx(crossing(voltages, currents, target), abs=1e-3)
    # twice the threshold current moves V_TN by tens of millivolts, far past the tolerance above
    assert abs(found - crossing(voltages, currents, 2 * target)) > 1e-2


# waveform bench

VDD = 1.8
SAMPLE_POINT = Point("w01", 1.0, 10e-15, 0.1e-9)


def judged(delay_s=100e-12, spice_delay_s=100e-12, level_v=1.04, spice_level_v=1.04, charge_c=20e-15,
           spice_charge_c=20e-15, out=False, point=SAMPLE_POINT):
    """One point of the waveform bench; the window to half the final level holds half the charge."""
    measured = Measured(spice_delay_s, spice_level_v, 0.2e-9, 1e-9, spice_charge_c / 2, spice_charge_c)
    return WaveJudged(point, measured, delay_s, level_v, charge_c / 2, charge_c, "medium_load_slow", out, VDD)


def domain_data(out=()):
    classes = {"in": {}, "out": {}, "empty": {}}
    for name in CLASSES:
        classes["out" if name in out else "in"][name] = {"points": 1}
    return {"corner": "tt_025C_1v80", "device": "nfet_01v8", "variant": "numerical",
            "bounds": {"delay_share": 0.05, "delay_floor_s": 2e-12, "charge_share": 0.05, "charge_floor_f": 5e-17,
                       "level_pct": 5.0},
            "classes": classes}


@pytest.mark.parametrize("spice_delay_s, allowance_s", [(100e-12, 5e-12), (20e-12, 2e-12)])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past, above", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_delay_by_the_bar_prints_on_its_side(spice_delay_s, allowance_s, side, past, above):
    entry = judged(delay_s=spice_delay_s + side * allowance_s * past, spice_delay_s=spice_delay_s)
    figures = printed(figure_lines(waveform_figures([entry])))
    assert (figures["delay_share"] > 1) is above
    assert figures["delay_share"] == pytest.approx(1, abs=1e-5)


@pytest.mark.parametrize("spice_charge_c, allowance_c", [(20e-15, 1e-15), (0.5e-15, 0.05e-15 * VDD)])
@pytest.mark.parametrize("past, above", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_charge_by_the_bar_prints_on_its_side(spice_charge_c, allowance_c, past, above):
    entry = judged(charge_c=spice_charge_c - allowance_c * past, spice_charge_c=spice_charge_c)
    figures = printed(figure_lines(waveform_figures([entry])))
    assert (figures["charge_share"] > 1) is above


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_waveform_point_is_picked_in_either_order(order):
    # the first point has the larger delay and final level errors, the second the larger charge error
    first = judged(delay_s=104e-12, level_v=1.04 * 0.97, charge_c=20.2e-15)
    second = judged(delay_s=98e-12, level_v=1.04 * 1.01, charge_c=19.4e-15)
    figures = waveform_figures([first, second][::order])
    assert figures == {"delay_share": pytest.approx(0.8), "charge_share": pytest.approx(0.6),
                       "final_level_pct": pytest.approx(3.0)}


@pytest.mark.parametrize("delay_s, spice_delay_s, said", [
    (None, 100e-12, "only ngspice crosses 50% of VDD"),
    (100e-12, None, "only the model crosses 50% of VDD"),
])
def test_a_crossing_on_one_side_only_prints_a_share_above_one(delay_s, spice_delay_s, said):
    entry = judged(delay_s=delay_s, spice_delay_s=spice_delay_s)
    figures = printed(figure_lines(waveform_figures([judged(), entry])))
    assert figures["delay_share"] > 1
    assert said in waveform_table([entry], "domain.json")


def test_neither_crossing_leaves_the_delay_out():
    figures = waveform_figures([judged(delay_s=None, spice_delay_s=None), judged(delay_s=101e-12)])
    assert figures["delay_share"] == pytest.approx(0.2)
    with pytest.raises(BenchError, match="no point of the draw is judged on its delay"):
        waveform_figures([judged(delay_s=None, spice_delay_s=None)])


def test_a_final_level_near_half_of_vdd_is_judged_on_level_and_charge_only():
    entry = judged(delay_s=None, spice_level_v=0.9 * 1.04, level_v=0.9 * 1.04 * 1.02, charge_c=22e-15)
    figures = waveform_figures([judged(), entry])
    assert figures == {"delay_share": 0.0, "charge_share": pytest.approx(2.0), "final_level_pct": pytest.approx(2.0)}


def test_an_out_of_domain_point_leaves_delay_and_charge_but_not_the_final_level():
    inside = judged(delay_s=101e-12, charge_c=20.1e-15, level_v=1.04 * 1.01)
    outside = judged(delay_s=300e-12, charge_c=40e-15, level_v=1.04 * 1.07, out=True,
                     point=Point("w02", 1.0, 5e-15, 1e-9))
    figures = waveform_figures([inside, outside])
    assert figures == {"delay_share": pytest.approx(0.2), "charge_share": pytest.approx(0.1),
                       "final_level_pct": pytest.approx(7.0)}
    table = waveform_table([inside, outside], "domain.json")
    assert "left out: class medium_load_slow is out of the model's domain" in table
    assert "Left out of delay_share and charge_share: w02." in table
    with pytest.raises(BenchError, match="every point of the draw lies out of the model's domain"):
        waveform_figures([judged(out=True)])


# the model of the placing test

def model_fits():
    widths = {}
    for width in (0.42, 1.0, 3.0):
        regions = [{"name": name, "k_s": 4e-4 * width, "alpha": alpha}
                   for name, alpha in (("low_vds_1.80", 1.8), ("low_vds_1.20", 1.9))]
        law = dict(GENERAL, c0=-8.1 + math.log(width), kappa=1.0, m=0.5, sigma=0.0)
        widths[f"{width:g}"] = {"line": {"v_to": 0.6, "d1": 0.145, "d2": 0.614, "vout0": 0.6, "final_level": 1.037},
                                "regions": regions, "pass": law}
    grid = [[1e-16] * 19 for _ in range(13)]
    charges = {"widths_um": [0.42, 3.0], "vs": [round(0.1 * step, 1) for step in range(13)],
               "vgate": [round(0.1 * step, 1) for step in range(19)],
               **{name: [grid, [[3 * value for value in row] for row in grid]]
                  for name in ("css", "csg", "capbs", "cgso")}}
    return {"corner": "tt_025C_1v80", "vdd": VDD, "temp": 25.0,
            "devices": {"nfet_01v8": {"widths": widths, "charges": charges, "diffusion_um": 0.26}}}


class Wave:
    """A model wave whose charge is half its whole before 1 ns, so at the test's half-level time of 0.5 ns, and
    whole from then on, so at its final-level time of 2 ns."""

    def __init__(self, delay_s, level_v, charge_c):
        self.delay_s, self.level_v, self.charge_c = delay_s, level_v, charge_c

    def delay(self):
        return self.delay_s

    def final_level(self):
        return self.level_v

    def charge(self, first, last):
        return self.charge_c * (0.5 if last < 1e-9 else 1.0)


class Model(SwitchModel):
    def __init__(self, waves):
        super().__init__(model_fits(), "nfet_01v8")
        self.waves = waves

    def evaluate(self, variant, widths, loads, taus):
        assert variant == "numerical" and len(widths) == len(self.waves)
        return self.waves


def test_points_of_a_class_out_of_the_domain_are_placed_out(tmp_path, environment):
    # C_L / W puts the first point in a light load class and the second in a heavy one
    points = [Point("w01", 1.1, 5e-15, 0.2e-9), Point("w02", 0.5, 100e-15, 0.02e-9)]
    found = [Measured(100e-12, 1.04, 0.5e-9, 2e-9, 10e-15, 20e-15)] * 2
    path = tmp_path / "domain.json"
    path.write_text(json.dumps(domain_data(out=[name for name in CLASSES if name.startswith("heavy_load")])))
    setting = bench.setting_from_environment()
    waves = [Wave(101e-12, 1.05, 20.1e-15), Wave(300e-12, 1.12, 40e-15)]
    results = judge_waves(Model(waves), points, found, read_domain(path, setting), VDD)
    assert [entry.name.split("_")[0] for entry in results] == ["light", "heavy"]
    assert [entry.out for entry in results] == [False, True]
    assert waveform_figures(results) == {"delay_share": pytest.approx(0.2), "charge_share": pytest.approx(0.1),
                                         "final_level_pct": pytest.approx(7.6923, abs=1e-4)}


@pytest.mark.parametrize("damage, said", [
    (None, "domain.json is missing; salix passgate validate writes it"),
    ("{\"corner\": ", "domain.json: Expecting value"),
    (lambda data: data.update(corner="ss_100C_1v60"), "is for corner 'ss_100C_1v60'"),
    (lambda data: data["classes"]["in"].pop("light_load_fast"), "lists the classes"),
    (lambda data: data["bounds"].update(delay_share=0.1), "judged its classes by delay_share 0.1"),
    (lambda data: data["classes"].pop("out"), "classes must hold in, out and empty"),
])
def test_a_missing_or_garbled_domain_file_fails_the_bench(tmp_path, environment, capsys, damage, said):
    fits = write_fits(tmp_path, fits_data())
    if isinstance(damage, str):
        (tmp_path / "domain.json").write_text(damage)
    elif damage is not None:
        data = domain_data()
        damage(data)
        (tmp_path / "domain.json").write_text(json.dumps(data))
    assert bench.main(["waveform", "--fits", str(fits)]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("bench: ") and said in captured.err and captured.out == ""
    assert not (tmp_path / "out").exists()


# ngspice's runs, read

def trace_text(rows, instance="m.xm.msky130_fd_pr__nfet_01v8"):
    lines = [f" time v(g) v(c) @{instance}[id]"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


# a hand-made run: the gate ramps over 100 ps after 20 ps, V(C) rises at 1 V/ns on 10 uA to 1 V and stays, the
# current falls to 0.1 uA 100 ps later
HAND_ROWS = [(0.0, 0.0, 0.0, 0.0), (20e-12, 0.0, 0.0, 10e-6), (120e-12, 1.8, 0.1, 10e-6),
             (1020e-12, 1.8, 1.0, 10e-6), (1120e-12, 1.8, 1.0, 0.1e-6), (2000e-12, 1.8, 1.0, 0.05e-6)]
HAND_THRESHOLD_A = 0.1e-6 / 0.15


def hand_trace(rows=HAND_ROWS):
    return Trace(*(np.array(column) for column in zip(*rows)))


def test_a_hand_made_run_is_read_as_by_hand():
    found = measure_wave(hand_trace(), SAMPLE_POINT, VDD, HAND_THRESHOLD_A, "hand")
    share = math.log(15) / math.log(100)
    assert found.delay_s == pytest.approx(920e-12 - 70e-12)
    assert found.final_time_s == pytest.approx(1000e-12 + share * 100e-12)
    assert found.final_level_v == pytest.approx(1.0)
    assert found.half_level_time_s == pytest.approx(500e-12)
    assert found.half_level_charge_c == pytest.approx(5e-15)
    falling = 10e-6 - 9.9e-6 * share
    assert found.final_charge_c == pytest.approx(10e-15 + (10e-6 + falling) / 2 * share * 100e-12)


def test_a_run_that_never_reaches_the_threshold_current_fails():
    rows = [row[:3] + (max(row[3], 1e-6),) for row in HAND_ROWS]
    with pytest.raises(BenchError, match="never falls to I_0 W/L = 6.667e-07 A after the ramp"):
        measure_wave(hand_trace(rows), SAMPLE_POINT, VDD, HAND_THRESHOLD_A, "hand")


def test_a_level_below_half_of_vdd_is_no_crossing():
    rows = [(time, gate, output * 0.8, current) for time, gate, output, current in HAND_ROWS]
    found = measure_wave(hand_trace(rows), SAMPLE_POINT, VDD, HAND_THRESHOLD_A, "hand")
    assert found.delay_s is None and found.final_level_v == pytest.approx(0.8)


class Written:
    """A runner that writes the given files where ngspice would and returns the given results."""

    def __init__(self, results, files):
        self.results, self.files = results, files

    def run(self, deck):
        deck.folder.mkdir(parents=True, exist_ok=True)
        for name, text in self.files.items():
            (deck.folder / name).write_text(text)
        return self.results


@pytest.mark.parametrize("results, files, said", [
    ([{"points": 6}], {}, "ngspice wrote no"),
    ([{}], {"wave_w01.txt": trace_text(HAND_ROWS)}, "a run of None time points"),
    ([{"points": 7}], {"wave_w01.txt": trace_text(HAND_ROWS)}, "holds 6 time points, ngspice took 7"),
    ([{"points": 6}], {"wave_w01.txt": trace_text(HAND_ROWS).replace("1.000000000e+00", "nan", 1)}, "line 5 is"),
    ([{"points": 6}], {"wave_w01.txt": trace_text(HAND_ROWS).replace("2.000000000e-09", "2.0e-09 x", 1)}, "line 7"),
    ([{"points": 6}], {"wave_w01.txt": trace_text(HAND_ROWS, "m.xm.other")}, "does not start with the columns"),
    ([], {"wave_w01.txt": trace_text(HAND_ROWS)}, "0 ngspice results for 1 runs"),
])
def test_a_missing_or_garbled_ngspice_result_fails(tmp_path, environment, results, files, said):
    setting = bench.setting_from_environment()
    # a file of an earlier run is never read again
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "wave_w01.txt").write_text(trace_text(HAND_ROWS))
    with pytest.raises(BenchError, match=re.escape(said)):
        simulate_waves([SAMPLE_POINT], 0.26, setting, Written(results, files), tmp_path / "runs")


def test_the_draw_is_the_bench_s_own():
    points = waveform_points()
    assert bench.WAVEFORM_SEED != unseen.SEED and len(points) == bench.WAVEFORM_COUNT == 20
    committed = {(point.width_um, point.load_f, point.tau_s) for point in unseen.read()}
    assert not committed & {(point.width_um, point.load_f, point.tau_s) for point in points}


# against a second deck

def second_deck(tmp_path, header, point):
    """The Fig. 1 structure in a plain deck of its own, with a gate wait of 50 ps, a step ten times finer than the
    bench's and ngspice's meas: delay, final level, half-level time and the two charges, times from the start of
    the ramp."""
    wait, instance = 50e-12, "m.xm.msky130_fd_pr__nfet_01v8"
    threshold = 0.1e-6 * point.width_um / 0.15
    folder = tmp_path / "second"
    folder.mkdir()
    width, diffusion = point.width_um, 0.26
    (folder / "deck.sp").write_text("\n".join([
        "* second deck", f'.include "{header}"', "vtop top 0 1.8",
        f"vin in 0 pwl(0 0 {wait:g} 0 {wait + point.tau_s:g} 1.8)",
        f"xm top in out 0 sky130_fd_pr__nfet_01v8 w={width:g} l=0.15 as={width * diffusion:g} "
        f"ad={width * diffusion:g} ps={2 * width + 2 * diffusion:g} pd={2 * width + 2 * diffusion:g}",
        f"cload out 0 {point.load_f:g}", ".ic v(out)=0", f".save v(in) v(out) @{instance}[id]", ".control",
        "tran 0.1p 3n 0 0.1p", f"let id = @{instance}[id]",
        "meas tran t_in when v(in)=0.9 rise=1", "meas tran t_out when v(out)=0.9 rise=1",
        f"meas tran t_final when id={threshold:.9g} td={wait + point.tau_s:g} fall=1",
        "meas tran v_final find v(out) at=$&t_final", "let level = v_final / 2",
        "meas tran t_half when v(out)=$&level rise=1",
        f"meas tran q_half integ id from={wait:g} to=$&t_half",
        f"meas tran q_final integ id from={wait:g} to=$&t_final",
        'echo "@@ delay=$&t_out $&t_in final=$&v_final half=$&t_half final_time=$&t_final '
        'q_half=$&q_half q_final=$&q_final"', ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True, text=True,
                          timeout=120)
    line = re.search(r"(?m)^@@ delay=(\S+) (\S+) final=(\S+) half=(\S+) final_time=(\S+) q_half=(\S+) "
                     r"q_final=(\S+)$", done.stdout)
    assert line, done.stdout[-2000:]
    t_out, t_in, final, half, final_time, q_half, q_final = map(float, line.groups())
    return {"delay": t_out - t_in, "final": final, "half": half - wait, "final_time": final_time - wait,
            "q_half": q_half, "q_final": q_final}


@pytest.mark.ngspice
@pytest.mark.kit
def test_a_waveform_run_agrees_with_a_second_deck(tmp_path):
    header = kit_header(tmp_path)
    setting = Setting(header, "tt_025C_1v80", 1.8, 25.0, tmp_path / "bench")
    found = simulate_waves([SAMPLE_POINT], 0.26, setting, Runner(tmp_path / "runner", workers=1, cache=False),
                           tmp_path / "bench")[0]
    deck = (tmp_path / "bench" / "deck.sp").read_text()
    assert deck.startswith("* salix passgate waveform bench") and deck.count(".include") == 1 and ".lib" not in deck
    second = second_deck(tmp_path, header, SAMPLE_POINT)
    # a factor of 2 in charge, or a delay from the wrong edge, misses these by far
    assert found.delay_s == pytest.approx(second["delay"], rel=2e-3)
    assert found.final_level_v == pytest.approx(second["final"], abs=1e-3)
    assert found.half_level_time_s == pytest.approx(second["half"], rel=2e-3)
    assert found.final_time_s == pytest.approx(second["final_time"], rel=2e-3)
    assert found.half_level_charge_c == pytest.approx(second["q_half"], rel=2e-3)
    assert found.final_charge_c == pytest.approx(second["q_final"], rel=2e-3)
    # the final level of the fit's DC criterion at W 1 um, 1.037 V, and the charge that stores it in C_L
    assert found.final_level_v == pytest.approx(1.037, abs=0.02)
    assert 0 < found.final_charge_c - 10e-15 * found.final_level_v < 2e-15
