import io
import re
import shutil
import time
from pathlib import Path

import pytest

from conftest import CASES
from salix.errors import SimulationError
from salix.spice import runner as runner_module
from salix.spice.runner import Deck, Run, Runner

pytestmark = pytest.mark.ngspice
PS = 1e-12

CIRCUIT = """* runner test
.param ramp=100p ramp2=100p
v1 a 0 pwl(0 0 10p 0 {10p+RAMP} 1)
r1 a 0 1k
"""


def ramp_run(ramp, measures=None, echo=True):
    measures = measures if measures is not None else [
        "meas tran t_mid when v(a)=0.5 rise=1",
        "meas tran echo_slew trig v(a) val=0.2 rise=1 targ v(a) val=0.8 rise=1"]
    return Run(params={"ramp": ramp}, step=1e-12, stop=ramp + 50e-12, measures=measures, results=["t_mid"],
               echo={"echo_slew": (0.6 * ramp, 1e-15)} if echo else {})


def deck(tmp_path, runs, circuit=CIRCUIT.replace("RAMP", "ramp")):
    return Deck("test", tmp_path / "run", circuit, runs)


def test_runs_take_their_parameters(tmp_path):
    results = Runner(tmp_path, cache=False).run(deck(tmp_path, [ramp_run(100e-12), ramp_run(300e-12)]))
    assert results[0]["t_mid"] / PS == pytest.approx(60, rel=1e-3)
    assert results[1]["t_mid"] / PS == pytest.approx(160, rel=1e-3)


def test_echo_that_differs_from_the_request_fails(tmp_path):
    # the source reads ramp2, which no run alters, so every run repeats one waveform
    stale = deck(tmp_path, [ramp_run(100e-12), ramp_run(300e-12)], CIRCUIT.replace("RAMP", "ramp2"))
    with pytest.raises(SimulationError, match="run 1: echo_slew .*did not take its parameters"):
        Runner(tmp_path, cache=False).run(stale)


def test_failed_measure_fails(tmp_path):
    failing = ramp_run(100e-12, ["meas tran t_mid when v(a)=5 rise=1"], echo=False)
    with pytest.raises(SimulationError, match=r"deck .*deck.sp, run 0 .*(failed|out of interval)"):
        Runner(tmp_path, cache=False).run(deck(tmp_path, [failing]))


def test_non_zero_exit_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited with 5"):
        Runner(tmp_path, cache=False).run(deck(tmp_path, [ramp_run(100e-12, ["quit 5"], echo=False)]))


def test_a_failed_process_names_its_first_error_line_not_its_last_line(tmp_path):
    circuit = CIRCUIT.replace("RAMP", "ramp") + "x1 a 0 nosuchcell\n"
    with pytest.raises(SimulationError, match=r"exited with \d+: .*nosuchcell"):
        Runner(tmp_path, cache=False).run(deck(tmp_path, [ramp_run(100e-12)], circuit))


def test_missing_result_line_fails(tmp_path):
    runs = [ramp_run(100e-12), ramp_run(100e-12, ["quit 0"], echo=False)]
    with pytest.raises(SimulationError, match="run 1: no result line|printed nothing"):
        Runner(tmp_path, cache=False).run(deck(tmp_path, runs))


def test_cache_misses_after_a_model_file_changes(tmp_path):
    models = tmp_path / "models.lib"
    shutil.copy(CASES / "spice" / "models.lib", models)
    circuit = f'* cache test\n.lib "{models}" typical\n' + CIRCUIT.replace("RAMP", "ramp").replace("1k", "{rload}")
    runner = Runner(tmp_path / "build")
    first = runner.run(deck(tmp_path, [ramp_run(100e-12)], circuit))
    runner.run(deck(tmp_path, [ramp_run(100e-12)], circuit))
    assert runner.stats["processes"] == 1 and runner.stats["cached_runs"] == 1

    models.write_text(models.read_text().replace("rload=1k", "rload=1.5k"))
    again = runner.run(deck(tmp_path, [ramp_run(100e-12)], circuit))
    assert runner.stats["processes"] == 2
    assert again == first


def test_damaged_cache_entry_is_run_again(tmp_path):
    runner = Runner(tmp_path / "build")
    runner.run(deck(tmp_path, [ramp_run(100e-12)]))
    entry = next((tmp_path / "build" / "cache").glob("*.json"))
    entry.write_text(entry.read_text().replace("t_mid\": 6", "t_mid\": 7"))
    runner.run(deck(tmp_path, [ramp_run(100e-12)]))
    assert runner.stats["processes"] == 2


def test_missing_included_file_fails(tmp_path):
    circuit = '* missing\n.include "nowhere.spice"\n' + CIRCUIT.replace("RAMP", "ramp")
    with pytest.raises(SimulationError, match="nowhere.spice is missing"):
        Runner(tmp_path).run(deck(tmp_path, [ramp_run(100e-12)], circuit))


def test_progress_counts_runs_per_kind(tmp_path):
    runs = []
    for number in range(120):
        run = ramp_run((100 + number) * 1e-12)
        run.kind = "capacitance" if number < 20 else "tables"
        runs.append(run)
    stream = io.StringIO()
    runner = Runner(tmp_path / "build", progress=stream)
    runner.run(Deck("test", tmp_path / "run", CIRCUIT.replace("RAMP", "ramp"), runs, label="cell"))
    assert stream.getvalue().splitlines() == [
        "cell capacitance: 20 of 20 runs", "cell tables: 50 of 100 runs", "cell tables: 100 of 100 runs"]

    stream.truncate(0)
    stream.seek(0)
    runner.run(Deck("test", tmp_path / "run", CIRCUIT.replace("RAMP", "ramp"), runs, label="cell"))
    assert stream.getvalue().splitlines() == [
        "cell capacitance: 20 of 20 runs from the cache", "cell tables: 100 of 100 runs from the cache"]


def test_counts_per_label(tmp_path):
    runner = Runner(tmp_path / "build")
    circuit = CIRCUIT.replace("RAMP", "ramp")
    runner.run(Deck("test", tmp_path / "one", circuit, [ramp_run(100e-12), ramp_run(120e-12)], label="one"))
    runner.run(Deck("test", tmp_path / "two", circuit, [ramp_run(140e-12)], label="two"))
    runner.run(Deck("test", tmp_path / "again", circuit, [ramp_run(100e-12), ramp_run(120e-12)], label="one"))
    assert runner.by_label == {"one": {"processes": 1, "transients": 2, "cached_runs": 2},
                               "two": {"processes": 1, "transients": 1, "cached_runs": 0}}
    assert runner.stats == {"processes": 2, "transients": 3, "cached_runs": 2}


def test_every_run_sets_every_parameter(tmp_path):
    # the second run leaves ramp unset, so it must get the default and not the first run's value
    first = ramp_run(300e-12)
    second = Run(params={}, step=1e-12, stop=150e-12, measures=["meas tran t_mid when v(a)=0.5 rise=1"],
                 results=["t_mid"])
    stale = Deck("test", tmp_path / "run", CIRCUIT.replace("RAMP", "ramp"), [first, second],
                 defaults={"ramp": 100e-12})
    results = Runner(tmp_path, cache=False).run(stale)
    assert results[1]["t_mid"] / PS == pytest.approx(60, rel=1e-3)


def test_largest_step_is_written_only_when_given():
    plain, limited = ramp_run(100e-12), ramp_run(100e-12)
    limited.max_step = 2e-12
    text = Deck("test", Path("run"), CIRCUIT.replace("RAMP", "ramp"), [plain, limited]).control()
    assert "tran 1e-12 1.5e-10\n" in text
    assert "tran 1e-12 1.5e-10 0 2e-12\n" in text


def test_runs_are_shared_among_processes_in_order(tmp_path):
    runner = Runner(tmp_path / "build", workers=2)
    runs = [ramp_run((100 + 10 * number) * 1e-12) for number in range(5)]
    made = []

    def make(part, chunk):
        made.append((part, len(chunk)))
        return Deck("test", tmp_path / f"run_{part}", CIRCUIT.replace("RAMP", "ramp"), chunk)

    results = runner.run_parts(make, runs, limit=2)
    assert sorted(made) == [(1, 2), (2, 2), (3, 1)]
    # the mid point of each ramp comes 10 ps plus half the ramp after zero
    assert [result["t_mid"] / PS for result in results] == pytest.approx([10 + 50 + 5 * number for number in range(5)], abs=0.1)
    made.clear()
    runner.run_parts(make, runs[:2], limit=2)
    assert made == [(None, 2)]


def test_a_process_whose_runs_keep_finishing_is_not_hung(tmp_path, monkeypatch):
    monkeypatch.setattr(runner_module, "HUNG_RUN_SECONDS", 2.0)
    runs = []
    for number in range(30):
        run = ramp_run((100 + number) * 1e-12)
        run.step = 4e-15
        runs.append(run)
    started = time.monotonic()
    assert len(Runner(tmp_path / "build", cache=False).run(deck(tmp_path, runs))) == 30
    # the whole process outlasted the limit, while each of its runs kept within it
    assert time.monotonic() - started > 2.0


def test_a_run_that_never_finishes_stops_its_process(tmp_path, monkeypatch):
    monkeypatch.setattr(runner_module, "HUNG_RUN_SECONDS", 2.0)
    slow = Run(params={"ramp": 100e-12}, step=1e-16, stop=2e-8, measures=[], results=[])
    with pytest.raises(SimulationError, match="no run finished in 2.0 s"):
        Runner(tmp_path / "build", cache=False).run(deck(tmp_path, [slow]))


def test_atomic_write_takes_text_and_bytes_and_leaves_no_temporary(tmp_path):
    text_path, byte_path = tmp_path / "a" / "text.txt", tmp_path / "b" / "image.png"
    runner_module.atomic_write(text_path, "line\n")
    runner_module.atomic_write(byte_path, b"\x89PNG\x00\xff")
    assert text_path.read_text() == "line\n"
    assert byte_path.read_bytes() == b"\x89PNG\x00\xff"
    assert (byte_path.stat().st_mode & 0o777) == 0o666 & ~runner_module.UMASK
    assert sorted(path.name for path in tmp_path.rglob("*") if path.is_file()) == ["image.png", "text.txt"]


def test_atomic_write_of_neither_text_nor_bytes_fails_and_keeps_the_old_file(tmp_path):
    path = tmp_path / "kept.txt"
    path.write_text("old\n")
    with pytest.raises(TypeError):
        runner_module.atomic_write(path, 12)
    assert path.read_text() == "old\n"
    assert [found.name for found in tmp_path.iterdir()] == ["kept.txt"]


def test_each_run_starts_with_no_plot_of_the_runs_before(tmp_path):
    # a process that keeps every run's plot slows with each run; a 1,024-run bench deck fell from 8 to 2 runs a second
    runs = [ramp_run(100e-12, ["meas tran t_mid when v(a)=0.5 rise=1", 'echo "@@plot $curplot"'], echo=False)
            for _ in range(3)]
    built = deck(tmp_path, runs)
    Runner(tmp_path / "build", cache=False).run(built)
    log = (built.folder / "ngspice.log").read_text()
    assert re.findall(r"(?m)^@@plot (\S+)", log) == ["tran1", "tran1", "tran1"]
