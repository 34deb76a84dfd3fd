import errno
import os
import signal
import subprocess
import sys
import tempfile
import textwrap
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from salix import cli
from salix.errors import SalixError, SimulationError
from salix.pincap.build import Build
from salix.spice.runner import Runner

PROJECT = Path(__file__).resolve().parent.parent
LIBRARY = """library (test) {
  cell ("sky130_fd_sc_hd__mux2i_1") { area : 1 ; }
  cell ("sky130_fd_sc_hd__ebufn_4") { area : 1 ; }
}
"""


@pytest.mark.parametrize("count", ["0", "-1", "two"])
def test_jobs_below_one_are_a_usage_error(count, capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["pincap", "--jobs", count])
    assert stopped.value.code == 2
    assert "--jobs" in capsys.readouterr().err


def test_runner_refuses_no_workers(tmp_path):
    with pytest.raises(SimulationError, match="0 workers"):
        Runner(tmp_path, workers=0)


def test_cells_other_than_the_six_need_a_library(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["pincap", "--cells", "mux2i_1"])
    assert stopped.value.code == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert error[-1].endswith("--cells other than the six cells of the library needs --library, "
                              "so that the six-cell library is not written over")


def target_build(tmp_path, cells):
    build = Build.__new__(Build)
    build.kit = SimpleNamespace(cell=lambda short: f"sky130_fd_sc_hd__{short}")
    build.library, build.corner_name, build.cells, build.build = "salix_pincap", "tt_025C_1v80", cells, tmp_path
    (tmp_path / "lib").mkdir(exist_ok=True)
    (tmp_path / "lib" / "salix_pincap_tt_025C_1v80.lib").write_text(LIBRARY)
    return build


@pytest.mark.parametrize("cells", [["mux2i_1"], ["mux2i_1", "ebufn_4", "mux4_2"]])
def test_a_library_with_other_cells_is_not_written_over(tmp_path, cells):
    build = target_build(tmp_path, cells)
    with pytest.raises(SalixError, match="holds 2 cells .*--replace"):
        build.check_target()
    build.check_target(replace=True)


def test_a_library_with_the_same_cells_is_written_over(tmp_path):
    target_build(tmp_path, ["ebufn_4", "mux2i_1"]).check_target()


@pytest.mark.kit
@pytest.mark.parametrize("cell, message", [("nand9_1", "no subcircuit sky130_fd_sc_hd__nand9_1"),
                                           ("nand2_1", "no grid for nand2_1 at tt_025C_1v80")])
def test_unknown_cell_and_missing_grid_are_refused_before_any_deck(tmp_path, capsys, cell, message):
    started = time.monotonic()
    status = cli.main(["pincap", "--cells", cell, "--library", "scratch", "--build", str(tmp_path / "build")])
    lines = capsys.readouterr().err.strip().splitlines()
    assert status == 1 and len(lines) == 1 and message in lines[0]
    assert not (tmp_path / "build").exists()
    # refused before the kit Liberty is parsed, which takes about 12 s
    assert time.monotonic() - started < 5


@pytest.mark.kit
def test_read_only_build_folder_gives_one_line(tmp_path, capsys, monkeypatch):
    def read_only(*arguments, **options):
        raise OSError(errno.EROFS, os.strerror(errno.EROFS), options.get("dir"))
    monkeypatch.setattr(tempfile, "mkstemp", read_only)
    status = cli.main(["pincap", "--cells", "ebufn_4", "--library", "scratch", "--build", str(tmp_path),
                       "--netlist", "plain"])
    lines = capsys.readouterr().err.strip().splitlines()
    assert status == 1 and len(lines) == 1
    assert lines[0].startswith(f"salix: {tmp_path}") and lines[0].endswith(": Read-only file system")
    assert not list(tmp_path.rglob("*.json"))


def test_salix_command_runs():
    command = PROJECT / "build" / "venv" / "bin" / "salix"
    done = subprocess.run([command, "--help"], capture_output=True, text=True, cwd=tempfile.gettempdir())
    assert done.returncode == 0, done.stderr
    assert "pincap" in done.stdout


DRIVER = """
import sys, threading, time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from salix.cli import guarded
from salix.spice.runner import PROCESSES, Deck, Run, Runner

folder = Path(sys.argv[1])
runner = Runner(folder, workers=2, cache=False)
circuit = "* long run\\nv1 a 0 pwl(0 0 1n 1)\\nr1 a 0 1k\\n"

def deck(number):
    run = Run(params={}, step=1e-15, stop=1e-3, measures=[], results=[])
    return Deck(f"long{number}", folder / f"run{number}", circuit, [run])

def measure():
    with ThreadPoolExecutor(max_workers=3) as pool:
        list(pool.map(runner.run, [deck(number) for number in range(3)]))

def report():
    while len(PROCESSES.pids()) < 2:
        time.sleep(0.05)
    print(" ".join(map(str, PROCESSES.pids())), flush=True)

threading.Thread(target=report, daemon=True).start()
sys.exit(guarded(measure))
"""


def alive(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().split(")")[-1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


@pytest.mark.ngspice
@pytest.mark.parametrize("number, status, word", [(signal.SIGTERM, 143, "SIGTERM"), (signal.SIGINT, 130, "SIGINT")])
def test_a_stopped_run_leaves_no_ngspice(tmp_path, number, status, word):
    driver = subprocess.Popen([sys.executable, "-c", textwrap.dedent(DRIVER), str(tmp_path)], cwd=PROJECT,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    pids = [int(pid) for pid in driver.stdout.readline().split()]
    assert len(pids) == 2 and all(alive(pid) for pid in pids)
    driver.send_signal(number)
    _, error = driver.communicate(timeout=60)
    assert driver.returncode == status
    assert error.strip().splitlines() == [f"salix: stopped by {word}; finished runs stay in the cache"]
    assert not any(alive(pid) for pid in pids)
