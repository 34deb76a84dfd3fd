import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "read_libs.tcl"
GOOD = CASES / "sta" / "inverter_ns.lib"
WARNING = CASES / "sta" / "unknown_time_unit.lib"

pytestmark = pytest.mark.sta


def read_libs(*paths):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, SALIX_STA_LIBERTY=" ".join(str(path) for path in paths)))
    output = done.stdout + done.stderr
    totals = dict(re.findall(r"^(files|warnings|errors|not read|unparsed lines): (\d+)$", output, re.MULTILINE))
    return done.returncode, {name: int(count) for name, count in totals.items()}, output


def test_a_good_file_passes():
    status, totals, output = read_libs(GOOD)
    assert status == 0, output
    assert totals == {"files": 1, "warnings": 0, "errors": 0, "not read": 0, "unparsed lines": 0}
    assert f"{GOOD}: salix_case_ns, 1 cells, 0 warnings, 0 errors" in output
    assert output.rstrip().endswith("read_libs: PASS")


def test_the_committed_libraries_pass():
    status, totals, output = read_libs(*sorted((ROOT / "libs").glob("*.lib")))
    assert status == 0, output
    assert totals["files"] == 2 and totals["warnings"] == 0


def test_a_warning_fails_and_is_counted():
    status, totals, output = read_libs(WARNING)
    assert status == 1
    assert totals["warnings"] == 1 and totals["not read"] == 0
    assert "unknown unit scale" in output
    assert "read_libs: FAIL" in output


def test_a_missing_file_fails(tmp_path):
    status, totals, output = read_libs(GOOD, tmp_path / "missing.lib")
    assert status == 1
    assert totals["not read"] == 1 and totals["errors"] == 1
    assert f"{tmp_path / 'missing.lib'}: not read" in output


def test_a_truncated_file_fails():
    status, totals, output = read_libs(CASES / "liberty" / "truncated.lib")
    assert status == 1
    assert totals["not read"] == 1


def test_no_file_fails():
    status, _, output = read_libs()
    assert status == 1
    assert "no Liberty files" in output


def test_each_file_is_read_on_its_own():
    # the warning is charged to its own file, whichever order the files come in
    for paths in ((GOOD, WARNING), (WARNING, GOOD)):
        status, totals, output = read_libs(*paths)
        assert status == 1
        assert totals["warnings"] == 1
        assert f"{GOOD}: salix_case_ns, 1 cells, 0 warnings, 0 errors" in output
        assert f"{WARNING}: salix_case_warning, 1 cells, 1 warnings, 0 errors" in output
