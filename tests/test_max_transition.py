import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES
from salix.liberty.writer import write_file
from test_library import written

SCRIPT = CASES / "sta" / "max_slew.tcl"
ROW = re.compile(r"(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)")
RULES = re.compile(r"Pin\s+Limit\s+Slew\s+Slack|-+")


def slew_sections(text):
    found, rows = {}, None
    for line in map(str.strip, text.splitlines()):
        if not line or RULES.fullmatch(line):
            continue
        if line.startswith("== "):
            rows = None
            name = line[3:]
            found[name] = None
            continue
        if line == "max slew" and rows is None and found:
            rows = found[name] = {}
            continue
        row = ROW.fullmatch(line)
        if row is None or rows is None:
            raise AssertionError(f"unparsed sta line: {line!r}")
        rows[row[1]] = (float(row[2]), float(row[3]), row[5])
    return found


def run_sta(tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    library = written()
    write_file(library, tmp_path / "small.lib")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, SALIX_STA_LIBERTY=str(tmp_path / "small.lib"),
                                   SALIX_STA_LIMIT=library.get("default_max_transition")))
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"(?im)^\s*(error|warning)\b", output), output
    return slew_sections(done.stdout)


@pytest.mark.sta
def test_slew_past_the_limit_is_reported_and_inside_is_not(tmp_path):
    sections = run_sta(tmp_path)
    assert sections.get("violators"), "no max slew section among the violators"
    assert sections.get("all"), "no max slew section over all pins"

    assert set(sections["violators"]) == {"driver/A"}
    limit, slew, status = sections["violators"]["driver/A"]
    assert (limit, slew, status) == (pytest.approx(0.1), pytest.approx(0.101), "VIOLATED")

    limit, slew, status = sections["all"]["driver/EN_B"]
    assert (limit, slew, status) == (pytest.approx(0.1), pytest.approx(0.099), "MET")


def test_report_reader_takes_rows_by_section():
    text = ("== all\nmax slew\n\nPin  Limit  Slew  Slack\n------\n"
            "u1/A   0.1000    0.0990    0.0010 (MET)\n== violators\n")
    assert slew_sections(text) == {"all": {"u1/A": (0.1, 0.099, "MET")}, "violators": None}


@pytest.mark.parametrize("text", ["== all\nmax slew\nu1/A 0.1000 garbled (MET)\n",
                                  "max slew\nu1/A   0.1000    0.0990    0.0010 (MET)\n",
                                  "== all\nu1/A   0.1000    0.0990    0.0010 (MET)\n"])
def test_report_reader_fails_on_a_stray_line(text):
    with pytest.raises(AssertionError, match="unparsed sta line"):
        slew_sections(text)
