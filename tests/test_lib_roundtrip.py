import os
import re
import time
from pathlib import Path

import pytest

from salix.cli import main
from salix.liberty import roundtrip, writer
from salix.liberty.parser import parse_file, parse_text
from salix.liberty.roundtrip import differing_lines, first_difference

CASES = Path(__file__).parent / "cases" / "liberty"
THREE = CASES / "three_cells.lib"


def library(body):
    return parse_text(f"library (x) {{\n{body}\n}}")


@pytest.mark.parametrize("one, other", [
    ("a : 1.0000000000 ;", "a : 1.0 ;"),
    ('a : "text" ; b (1, 2) ;', 'a : "text" ;\nb (1, 2) ;'),
])
def test_equal_trees_have_no_difference(one, other):
    assert first_difference(library(one), library(other)) is None
    assert first_difference(library(other), library(one)) is None


@pytest.mark.parametrize("one, other, forward, backward", [
    ("a : 1.0 ;", "a : 1.0000001 ;", "library(x)/a: a differs", "library(x)/a: a differs"),
    ("a : 1 ;\nb : 2 ;", "b : 2 ;\na : 1 ;", "library(x)/a: a differs", "library(x)/b: b differs"),
    ('a : "1.0" ;', "a : 1.0 ;", "library(x)/a: a differs", "library(x)/a: a differs"),
    ('pin ("A") { }', 'pin ("B") { }', "library(x)/pin(A): group pin(A) against pin(B)",
     "library(x)/pin(B): group pin(B) against pin(A)"),
    ("pin (A) { c : 1 ; }", "pin (A) { c : 1 ; d : 2 ; }", "library(x)/pin(A): 1 statements against 2",
     "library(x)/pin(A): 2 statements against 1"),
    ("a (1, 2) ;", "a : 1 ;", "library(x)/a: Complex against Attribute", "library(x)/a: Attribute against Complex"),
])
def test_unequal_trees_in_both_orders(one, other, forward, backward):
    for first, second, where in ((one, other, forward), (other, one, backward)):
        assert first_difference(library(first), library(second)).startswith(where)
        assert library(first) != library(second)


def test_difference_names_the_line():
    found = first_difference(parse_file(THREE), parse_text(THREE.read_text().replace("0.0017000000", "0.0018"),
                                                                   "edited.lib"))
    line = THREE.read_text()[: THREE.read_text().index("0.0017000000")].count("\n") + 1
    assert found == (f"library(salix_three_tt_025C_1v80)/cell(salix_three__buf_1)/pin(A)/capacitance: "
                     f"capacitance differs (first at {THREE}:{line})")


def test_differing_lines_are_counted_as_multisets(tmp_path):
    source, written = tmp_path / "a.lib", tmp_path / "b.lib"
    source.write_text("a ;\nb ;\n  c ;\na ;\n\n")
    written.write_text("b ;\na ;\nc ;\nd ;\n")
    # lines a, b, c, a, and the blank line; the second a, '  c' and the blank line have no twin
    assert differing_lines(source, written) == (5, 4, 3, 2)


def roundtrip_command(tmp_path, *files, jobs=1):
    report = tmp_path / "report.md"
    status = main(["lib", "roundtrip", *map(str, files), "--output-dir", str(tmp_path / "out"), "--jobs", str(jobs),
                   "--report", str(report)])
    return status, report


def test_round_trip_of_a_small_file(tmp_path):
    status, report = roundtrip_command(tmp_path, THREE, CASES / "small.lib", jobs=2)
    assert status == 0
    text = report.read_text()
    assert re.search(r"\| three_cells\.lib \| 0\.0 \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9]+ \| equal \| 184 \|", text)
    assert "salix lib roundtrip" in text and "2 workers" in text
    assert parse_file(tmp_path / "out" / "three_cells.lib") == parse_file(THREE)


def test_writer_that_drops_an_attribute_is_caught(tmp_path, monkeypatch, capsys):
    original = writer.write_text

    def dropping(group):
        # the planted fault: the first area statement goes missing from the written text
        lines = original(group).split("\n")
        first = next(number for number, line in enumerate(lines) if line.strip().startswith("area :"))
        return "\n".join(lines[:first] + lines[first + 1:])

    # the workers are forked, so they write with the patched writer
    monkeypatch.setattr(writer, "write_text", dropping)
    status, report = roundtrip_command(tmp_path, THREE)

    assert status == 1
    assert "did not round-trip" in capsys.readouterr().err
    text = report.read_text()
    assert "| differs: library(salix_three_tt_025C_1v80)/cell(salix_three__inv_1): 8 statements against 7" in text
    assert "0 of 1 files gave equal trees" in text


def test_garbled_file_fails_with_its_line(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(THREE.read_text().replace('area : 3.7536000000;', 'area : 3.75 {;', 1))
    status, report = roundtrip_command(tmp_path, garbled, THREE)
    assert status == 1
    text = report.read_text()
    assert re.search(r"\| garbled\.lib \| n/a \| n/a \| n/a \| n/a \| [0-9]+ \| failed: .*garbled\.lib:67:", text)
    assert "| three_cells.lib |" in text and "1 of 2 files gave equal trees" in text
    assert not (tmp_path / "out" / "garbled.lib").exists()


@pytest.mark.parametrize("files, message", [
    (["nokit.lib"], "nokit.lib: no such file"),
    ([str(THREE), str(THREE)], "three_cells.lib given twice"),
])
def test_refused_round_trip_writes_nothing(tmp_path, capsys, files, message):
    status = main(["lib", "roundtrip", *files, "--output-dir", str(tmp_path / "out"),
                   "--report", str(tmp_path / "report.md")])
    assert status == 1
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def fake_files(tmp_path, names):
    paths = []
    for name in names:
        path = tmp_path / name
        path.write_text("library (x) { }\n")
        paths.append(str(path))
    return paths


def test_heavy_files_are_never_in_flight_together(tmp_path, monkeypatch):
    def timed(source, output):
        started = time.monotonic()
        time.sleep(0.4 if "ccsnoise" in source else 0.1)
        return {"name": Path(source).name, "result": "equal", "start": started, "end": time.monotonic()}

    monkeypatch.setattr(roundtrip, "prove", timed)
    names = ["a_ccsnoise.lib", "b.lib", "c_ccsnoise.lib", "d.lib", "e.lib", "f.lib"]
    paths = fake_files(tmp_path, names)
    for path in paths:
        if "ccsnoise" in path:
            Path(path).write_text("library (x) { }\n" + " " * 100)
    monkeypatch.setattr(roundtrip, "HEAVY_BYTES", 50)
    results = roundtrip.run(paths, tmp_path / "out", 3)

    assert [result["name"] for result in results] == names
    spans = {result["name"]: (result["start"], result["end"]) for result in results}
    first, second = spans["a_ccsnoise.lib"], spans["c_ccsnoise.lib"]
    assert first[1] <= second[0] or second[1] <= first[0]

    # at most three at once
    for name, (start, _) in spans.items():
        assert sum(other[0] <= start < other[1] for other in spans.values()) <= 3


def test_workers_are_limited_by_count(tmp_path, monkeypatch):
    def timed(source, output):
        started = time.monotonic()
        time.sleep(0.2)
        return {"name": Path(source).name, "result": "equal", "start": started, "end": time.monotonic(),
                "pid": os.getpid()}

    monkeypatch.setattr(roundtrip, "prove", timed)
    results = roundtrip.run(fake_files(tmp_path, [f"{letter}.lib" for letter in "abcde"]), tmp_path / "out", 2)
    spans = [(result["start"], result["end"]) for result in results]
    assert max(sum(other[0] <= start < other[1] for other in spans) for start, _ in spans) == 2
    # one process for each file, so each peak memory is its own
    assert len({result["pid"] for result in results}) == 5


def test_worker_that_dies_is_a_failure(tmp_path, monkeypatch):
    def dying(source, output):
        os._exit(3)

    monkeypatch.setattr(roundtrip, "prove", dying)
    [result] = roundtrip.run(fake_files(tmp_path, ["a.lib"]), tmp_path / "out", 1)
    assert result["result"] == "failed: worker ended with exit code 3 and no result"
    assert not roundtrip.passed([result])
