import json
import math
import re
import subprocess

import pytest

from salix.kit import kit
from salix.passgate import bench
from salix.passgate.bench import (BenchError, FitResult, Setting, ThresholdPoint, figure_lines, fit_figures,
                                  measure_thresholds, region_errors, region_key, sources, threshold_figures)
from salix.passgate.devices import DEVICES, device
from salix.passgate.fits import RegionFit, Residuals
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
@pytest.mark.parametrize("which", ["threshold", "fit"])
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
