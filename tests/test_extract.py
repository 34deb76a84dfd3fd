import os
import re
from collections import Counter
from pathlib import Path

import pytest

from conftest import CASES
from salix import cli, extract
from salix.errors import SimulationError
from salix.extract import ExtractError, finish, spice_value
from salix.kit import kit
from salix.netlist import read_subcircuit
from salix.pincap.build import extracted_path
from salix.spice.runner import content_key, render

DEMO = read_subcircuit(CASES / "extract" / "kit.spice", "demo_nand2")
MAGIC = (CASES / "extract" / "magic.spice").read_text()
SAMPLE = ["mux2i_1", "ebufn_4"]


def magic_case(tmp_path, text=MAGIC):
    path = tmp_path / "demo_nand2.spice"
    path.write_text(text)
    return path


def rest(line):
    """A line without its instance name."""
    return line.split(None, 1)[1]


def elements(text):
    return [line for line in text.splitlines() if line[:1] in ("X", "C")]


def rotated(text, by):
    """Magic's file with its capacitor lines started elsewhere and numbered again, as two Magic runs differ."""
    lines = text.splitlines()
    capacitors = [index for index, line in enumerate(lines) if line.startswith("C")]
    moved = [rest(lines[index]) for index in capacitors]
    moved = moved[by:] + moved[:by]
    for number, (index, line) in enumerate(zip(capacitors, moved)):
        lines[index] = f"C{number} {line}"
    return "\n".join(lines) + "\n"


# made-up cell

def test_ports_take_the_kit_order(tmp_path):
    text, counts = finish("demo", magic_case(tmp_path), DEMO, ["* header"])
    assert text.splitlines()[:4] == ["* header", "* NGSPICE file created from demo_nand2.ext - technology: sky130A", "",
                                     ".subckt demo_nand2 A B VGND VNB VPB VPWR Y"]
    assert text.splitlines()[-1] == ".ends"
    assert counts[:2] == (4, 10)
    assert counts[2] == pytest.approx(1.05652)


def test_lines_are_kept_and_sorted(tmp_path):
    text, _ = finish("demo", magic_case(tmp_path), DEMO, [])
    written = elements(text)
    assert [line for line in written if line.startswith("X")] == sorted(
        (line for line in MAGIC.splitlines() if line.startswith("X")), key=lambda line: (rest(line), line))
    assert [rest(line) for line in written if line.startswith("C")] == sorted(
        rest(line) for line in MAGIC.splitlines() if line.startswith("C"))
    assert [line.split()[0] for line in written if line.startswith("C")] == [f"C{number}" for number in range(10)]


@pytest.mark.parametrize("by", [1, 4, 9])
def test_another_capacitor_order_gives_the_same_text(tmp_path, by):
    first, _ = finish("demo", magic_case(tmp_path), DEMO, [])
    second, _ = finish("demo", magic_case(tmp_path, rotated(MAGIC, by)), DEMO, [])
    assert rotated(MAGIC, by) != MAGIC
    assert second == first


def test_source_and_drain_are_a_pair(tmp_path):
    # X0 and X2 of the case already have source and drain the other way round from the kit's
    finish("demo", magic_case(tmp_path), DEMO, [])


@pytest.mark.parametrize("before, after, found", [
    ("w=0.65 l=0.15\nC0", "w=0.7 l=0.15\nC0", r"demo: extraction refused, transistors differ \(4 transistors in the kit "
                                               r"SPICE, 4 extracted; only in the kit SPICE: .*w=0.65 l=0.15; "
                                               r"only extracted: .*w=0.7 l=0.15\)"),
    ("w=1 l=0.15\nX2", "w=1 l=0.18\nX2", r"demo: .*only extracted: .* l=0.18"),
    ("X3 VGND B", "X3 VGND A", r"demo: .*transistors differ"),
    ("X3 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8", "X3 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8_lvt",
     r"demo: .*only extracted: sky130_fd_pr__nfet_01v8_lvt"),
    ("C0 B Y", "X4 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 B Y",
     r"demo: .*\(4 transistors in the kit SPICE, 5 extracted; only extracted: .*\)"),
    ("X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15\n", "",
     r"demo: .*\(4 transistors in the kit SPICE, 3 extracted; only in the kit SPICE: .*\)"),
    (" w=1 l=0.15\nX1", " w=1 l=0.15 m=2\nX1", r"demo: .*m=2"),
])
def test_other_transistors_are_refused(tmp_path, before, after, found):
    assert MAGIC.count(before) == 1
    with pytest.raises(ExtractError, match=found):
        finish("demo", magic_case(tmp_path, MAGIC.replace(before, after)), DEMO, [])


@pytest.mark.parametrize("ports, found", [
    ("Y VPWR VGND B VPB VNB", "demo: extraction refused, ports A of the kit SPICE are missing$"),
    ("Y VPWR VGND B A VPB VNB C", "demo: extraction refused, ports C are not in the kit SPICE$"),
    ("Y VPWR VGND B A A VPB VNB", "demo: extraction refused, a port is repeated$"),
])
def test_other_ports_are_refused(tmp_path, ports, found):
    text = MAGIC.replace("demo_nand2 Y VPWR VGND B A VPB VNB", f"demo_nand2 {ports}")
    with pytest.raises(ExtractError, match=found):
        finish("demo", magic_case(tmp_path, text), DEMO, [])


def test_no_capacitor_is_refused(tmp_path):
    text = "\n".join(line for line in MAGIC.splitlines() if not line.startswith("C")) + "\n"
    with pytest.raises(ExtractError, match="^demo: extraction refused, no capacitor$"):
        finish("demo", magic_case(tmp_path, text), DEMO, [])


def test_capacitors_of_zero_are_no_capacitor(tmp_path):
    text = re.sub(r"(?m)^(C\d+ \S+ \S+) \S+$", r"\1 0", MAGIC)
    with pytest.raises(ExtractError, match=r"^demo: extraction refused, no capacitor \(10 of value 0\)$"):
        finish("demo", magic_case(tmp_path, text), DEMO, [])


def test_one_capacitor_is_enough(tmp_path):
    text = "\n".join(line for line in MAGIC.splitlines() if not line.startswith("C") or line.startswith("C0 ")) + "\n"
    assert finish("demo", magic_case(tmp_path, text), DEMO, [])[1][1] == 1


@pytest.mark.parametrize("before, after, found", [
    ("C9 VPB VNB 0.5542f", "R0 VPB VNB 12", "demo: extraction refused, R0 neither transistor nor capacitor"),
    ("0.5542f", "0.5542fF?", "demo: '0.5542fF\\?' is not a SPICE number"),
    (".subckt demo_nand2", ".subckt demo_nor2", "demo: .* holds demo_nor2, not demo_nand2 alone"),
    (".ends\n", "", "demo: .* subcircuit demo_nand2 has no .ends"),
    ("C9 VPB VNB 0.5542f\n", "C9 VPB VNB 0.5542f\n.param x=1\n", "demo: .*'.param x=1'"),
])
def test_garbled_netlist_fails(tmp_path, before, after, found):
    assert MAGIC.count(before) == 1
    with pytest.raises(ExtractError, match=found):
        finish("demo", magic_case(tmp_path, MAGIC.replace(before, after)), DEMO, [])


def test_continuation_lines_stay_with_their_element(tmp_path):
    text = MAGIC.replace(" ad=0.169 pd=1.82 as=0.06825 ps=0.86 w=0.65 l=0.15",
                         "\n+ ad=0.169 pd=1.82 as=0.06825 ps=0.86 w=0.65 l=0.15")
    written = finish("demo", magic_case(tmp_path, text), DEMO, [])[0].splitlines()
    where = written.index("X3 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8")
    assert written[where + 1] == "+ ad=0.169 pd=1.82 as=0.06825 ps=0.86 w=0.65 l=0.15"


@pytest.mark.parametrize("text, value", [("0.05053f", 5.053e-17), ("0", 0.0), ("1e+06u", 1.0), ("150000u", 0.15),
                                         ("2.5MEG", 2.5e6), ("3pF", 3e-12), ("-1.5e-3", -1.5e-3)])
def test_spice_values(text, value):
    assert spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1.2.3", "e1", "0.1 f"])
def test_garbled_spice_values_fail(text):
    with pytest.raises(ExtractError, match="is not a SPICE number"):
        spice_value(text)


def test_fields_are_quoted_for_tcl(tmp_path):
    template = tmp_path / "t.tcl"
    template.write_text("load {{cell}}\nextract path {{work}}\n")
    fields = {"cell": "c", "work": 'a b/$x[1]"'}
    assert render(template, fields, extract.tcl_word) == 'load "c"\nextract path "a b/\\$x\\[1\\]\\""\n'
    with pytest.raises(SimulationError, match="needs work"):
        render(template, {"cell": "c"}, extract.tcl_word)


# kit cells through Magic

def swapped_template(tmp_path):
    """The product's template with ext2spice lvs given after ext2spice cthresh 0."""
    text = extract.TEMPLATE.read_text()
    assert text.count("ext2spice lvs\next2spice cthresh 0\n") == 1
    path = tmp_path / "swapped.tcl"
    path.write_text(text.replace("ext2spice lvs\next2spice cthresh 0\n", "ext2spice cthresh 0\next2spice lvs\n"))
    return path


def magic_output(build, short):
    return Path(build) / "magic" / "work" / short / f"sky130_fd_sc_hd__{short}.spice"


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    build = tmp_path_factory.mktemp("extract")
    written = []
    extract.extract(SAMPLE, build, jobs=2, done=written.append)
    assert sorted(result.cell for result in written) == sorted(SAMPLE)
    return build


@pytest.mark.kit
@pytest.mark.parametrize("short", SAMPLE)
def test_kit_cells_take_the_kit_port_order(sample, short, tmp_path):
    kit_cell = read_subcircuit(kit().spice(), f"sky130_fd_sc_hd__{short}")
    written = extracted_path(sample, kit_cell.name).read_text().splitlines()
    assert f".subckt {kit_cell.name} {' '.join(kit_cell.ports)}" in written

    # Magic writes these cells in the kit's order, so the test gives it another one
    text = magic_output(sample, short).read_text()
    magic_line = f".subckt {kit_cell.name} {' '.join(kit_cell.ports)}"
    assert text.count(magic_line) == 1
    other = list(reversed(kit_cell.ports))
    path = tmp_path / "other.spice"
    path.write_text(text.replace(magic_line, f".subckt {kit_cell.name} {' '.join(other)}"))
    again, _ = finish(short, path, kit_cell, [])
    assert magic_line in again.splitlines()
    assert elements(again) == [line for line in written if line[:1] in ("X", "C")]


@pytest.mark.kit
@pytest.mark.parametrize("short", SAMPLE)
def test_written_lines_are_magic_lines(sample, short):
    written = extracted_path(sample, f"sky130_fd_sc_hd__{short}").read_text().splitlines()
    magic = magic_output(sample, short).read_text().splitlines()

    # apart from the capacitors' names, only the two header comments and the .subckt line are Salix's
    assert written[0].startswith("* extracted by Magic ") and written[1].startswith("* salix extract ")
    assert all(line in magic for line in written[2:] if not line.startswith((".subckt ", "C")))

    # transistor lines as Magic wrote them, capacitor lines apart from the instance name
    assert Counter(line for line in written if line.startswith("X")) == Counter(
        line for line in magic if line.startswith("X"))
    assert Counter(rest(line) for line in written if line.startswith("C")) == Counter(
        rest(line) for line in magic if line.startswith("C"))
    assert set(line[:1] for line in magic if line and line[0] not in "*.") == {"X", "C"}


@pytest.mark.kit
def test_header_records_magic_and_the_command(sample):
    written = extracted_path(sample, "sky130_fd_sc_hd__ebufn_4").read_text().splitlines()
    log = (Path(sample) / "magic" / "work" / "ebufn_4" / "magic.log").read_text()
    version = re.search(r"^Version (\S+) revision (\d+)", log, re.M)
    assert written[0] == f"* extracted by Magic {version[1]} revision {version[2]} with extract.tcl"
    assert written[1] == f"* salix extract --cells ebufn_4 --build {sample}"


@pytest.mark.kit
def test_two_extractions_give_the_same_cache_key(tmp_path):
    keys, texts = [], []
    for run in range(2):
        extract.extract(["mux2i_1"], tmp_path)
        path = extracted_path(tmp_path, "sky130_fd_sc_hd__mux2i_1")
        texts.append(path.read_bytes())
        deck = f"* cache key\n.include {path}\n.end\n"
        keys.append(content_key(deck, tmp_path))
    assert texts[0] == texts[1]
    assert keys[0] == keys[1]


@pytest.mark.kit
def test_extraction_leaves_the_kit_unchanged(tmp_path):
    pdk = kit().pdk
    folders = [pdk / "libs.ref" / "sky130_fd_sc_hd" / "mag", pdk / "libs.tech" / "magic"]

    def listing():
        return {folder: sorted((entry.name, entry.stat().st_size, entry.stat().st_mtime_ns)
                               for entry in os.scandir(folder)) for folder in folders}

    before = listing()
    extract.extract(["mux2i_1"], tmp_path)
    assert extracted_path(tmp_path, "sky130_fd_sc_hd__mux2i_1").is_file()
    assert (tmp_path / "magic" / "work" / "mux2i_1" / "sky130_fd_sc_hd__mux2i_1.ext").is_file()
    assert listing() == before


def edited_magic(monkeypatch, before, after, cell="mux2i_1"):
    """Magic runs as it is, and its netlist of cell is then edited as a faulty extraction would have written it."""
    run = extract.run_magic

    def edited(short, arguments, work):
        log = run(short, arguments, work)
        if short != cell:
            return log
        path = work / f"sky130_fd_sc_hd__{short}.spice"
        text = path.read_text()
        assert re.search(before, text)
        path.write_text(re.sub(before, after, text, count=1))
        return log
    monkeypatch.setattr(extract, "run_magic", edited)


@pytest.mark.kit
@pytest.mark.parametrize("before, after, found", [
    (r"(?m)^(X\d+ .*sky130_fd_pr__nfet_01v8 .*)w=0\.65 ", r"\1w=0.7 ",
     r"^mux2i_1: extraction refused, transistors differ \(10 transistors in the kit SPICE, 10 extracted; "
     r"only in the kit SPICE: .* w=0.65 l=0.15; only extracted: .* w=0.7 l=0.15\)$"),
    (r"(?m)^(\.subckt \S+ A0 A1) S ", r"\1 ", r"^mux2i_1: extraction refused, ports S of the kit SPICE are missing$"),
])
def test_extraction_that_differs_is_refused(tmp_path, monkeypatch, before, after, found):
    extract.extract(["mux2i_1"], tmp_path)
    edited_magic(monkeypatch, before, after)
    with pytest.raises(ExtractError, match=found):
        extract.extract(["mux2i_1"], tmp_path)
    assert not extracted_path(tmp_path, "sky130_fd_sc_hd__mux2i_1").exists()


@pytest.mark.kit
def test_other_cells_are_written_when_one_is_refused(tmp_path, monkeypatch):
    edited_magic(monkeypatch, r"(?m)^(\.subckt \S+ A) TE_B ", r"\1 ", cell="ebufn_4")
    with pytest.raises(ExtractError, match="^ebufn_4: extraction refused, ports TE_B of the kit SPICE are missing$"):
        extract.extract(["ebufn_4", "mux2i_1"], tmp_path, jobs=2)
    assert extracted_path(tmp_path, "sky130_fd_sc_hd__mux2i_1").is_file()
    assert not extracted_path(tmp_path, "sky130_fd_sc_hd__ebufn_4").exists()


@pytest.mark.kit
def test_lvs_after_cthresh_is_refused(tmp_path):
    with pytest.raises(ExtractError, match="^mux2i_1: extraction refused, no capacitor$"):
        extract.extract(["mux2i_1"], tmp_path, template=swapped_template(tmp_path))
    magic = magic_output(tmp_path, "mux2i_1").read_text().splitlines()
    assert sum(line.startswith("X") for line in magic) == 10
    assert not any(line.startswith("C") for line in magic)
    assert not extracted_path(tmp_path, "sky130_fd_sc_hd__mux2i_1").exists()


@pytest.mark.kit
@pytest.mark.parametrize("before, after, found", [
    ("extract all\n", "extract all\nnosuchcommand\n",
     r"^mux2i_1: Magic printed 'Error parsing \"extract.tcl\": invalid command name \"nosuchcommand\"'; see .*magic.log$"),
    ("ext2spice -p", "# ext2spice -p", r"^mux2i_1: Magic wrote no netlist .*sky130_fd_sc_hd__mux2i_1.spice; see .*"),
    ("quit -noprompt", "exit 3", r"^mux2i_1: Magic exited with status 3; see .*magic.log$"),
    ("version\n", "", r"^mux2i_1: Magic printed no version; see .*magic.log$"),
])
def test_magic_run_that_fails(tmp_path, before, after, found):
    text = extract.TEMPLATE.read_text()
    assert text.count(before) == 1
    template = tmp_path / "extract.tcl"
    template.write_text(text.replace(before, after))
    with pytest.raises(ExtractError, match=found):
        extract.extract(["mux2i_1"], tmp_path / "build", template=template)


@pytest.mark.kit
def test_missing_layout_fails_with_one_line(tmp_path, capsys):
    assert cli.main(["extract", "--cells", "mux2i_1,nocell_1", "--build", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    layout = kit().pdk / "libs.ref" / "sky130_fd_sc_hd" / "mag" / "sky130_fd_sc_hd__nocell_1.mag"
    assert captured.err == f"salix: nocell_1: layout {layout} is missing\n"
    assert captured.out == ""
    assert not (tmp_path / "magic").exists()


@pytest.mark.kit
def test_missing_magic_fails_with_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["extract", "--cells", "mux2i_1", "--build", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.err == "salix: magic is not on PATH\n"
    assert not (tmp_path / "magic").exists()


@pytest.mark.kit
def test_command_writes_each_cell_once(tmp_path, capsys):
    assert cli.main(["extract", "--cells", "ebufn_4,ebufn_4", "--build", str(tmp_path), "--jobs", "2"]) == 0
    out = capsys.readouterr().out
    assert re.fullmatch(rf"wrote {tmp_path}/magic/sky130_fd_sc_hd__ebufn_4.spice: 20 transistors, \d+ capacitors "
                        r"\(\d+\.\d\d fF\), \d+\.\d s\n", out)


@pytest.mark.parametrize("count", ["0", "two"])
def test_jobs_below_one_are_a_usage_error(count, capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["extract", "--cells", "mux2i_1", "--jobs", count])
    assert stopped.value.code == 2
    assert "--jobs" in capsys.readouterr().err
