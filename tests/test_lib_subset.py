import os
import re
from pathlib import Path

import pytest

from salix.cli import main
from salix.liberty import LibertyError
from salix.liberty.parser import parse_file
from salix.liberty.subset import subset

CASES = Path(__file__).parent / "cases" / "liberty"
THREE = CASES / "three_cells.lib"


def kit_lib(corner):
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"


def template_names(library):
    return [group.name for group in library.groups() if group.kind.endswith("_template")]


@pytest.mark.parametrize("cells, templates", [
    (["salix_three__inv_1"], ["power_2", "del_2_2", "driver_waveform_template"]),
    (["salix_three__buf_1"], ["load_first_3_2", "driver_waveform_template"]),
    (["salix_three__nand2_1", "salix_three__buf_1"], ["del_2_2", "load_first_3_2", "driver_waveform_template"]),
])
def test_subset_keeps_exactly_the_templates_used(cells, templates):
    library = parse_file(THREE)
    kept = subset(library, str(THREE), cells)

    assert [cell.name for cell in kept.groups("cell")] == [cell.name for cell in library.groups("cell")
                                                           if cell.name in cells]
    # the driver waveform template is used by the header's normalized_driver_waveform
    assert template_names(kept) == templates


def test_subset_keeps_the_whole_header():
    library = parse_file(THREE)
    kept = subset(library, str(THREE), ["salix_three__buf_1"])

    def header(group):
        return [item.key() for item in group.items
                if not (hasattr(item, "kind") and (item.kind == "cell" or item.kind.endswith("_template")))]

    assert header(kept) == header(library)


def test_subset_of_a_missing_cell_writes_nothing(tmp_path, capsys):
    output = tmp_path / "subset.lib"
    status = main(["lib", "subset", str(THREE), "--cells", "salix_three__inv_1,nokit", "--output", str(output)])

    assert status == 1
    assert re.search(r"salix: .*three_cells\.lib: no cell nokit", capsys.readouterr().err)
    assert list(tmp_path.iterdir()) == []


def test_subset_refuses_a_garbled_function(tmp_path):
    text = THREE.read_text().replace('function : "(A)";', 'function : "(A $ B)";')
    garbled = tmp_path / "garbled_function.lib"
    garbled.write_text(text)
    line = text[: text.index("(A $ B)")].count("\n") + 1
    with pytest.raises(LibertyError, match=rf"garbled_function\.lib:{line}: function '\(A \$ B\)'"):
        subset(parse_file(garbled), str(garbled), ["salix_three__buf_1"])


def test_subset_command_writes_a_library_that_reads_back(tmp_path):
    output = tmp_path / "subset.lib"
    assert main(["lib", "subset", str(THREE), "--cells", "salix_three__buf_1", "--output", str(output)]) == 0
    assert parse_file(output) == subset(parse_file(THREE), str(THREE), ["salix_three__buf_1"])
    assert [path.name for path in tmp_path.iterdir()] == ["subset.lib"]


@pytest.mark.kit
def test_kit_subset_of_three_cells(tmp_path):
    path = kit_lib("tt_025C_1v80")
    cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1"]
    output = tmp_path / "subset.lib"
    assert main(["lib", "subset", str(path), "--cells", ",".join(cells), "--output", str(output)]) == 0

    kept = parse_file(output)
    assert sorted(cell.name for cell in kept.groups("cell")) == sorted(cells)

    # templates named by the tables in the written text, found apart from the subset's own bookkeeping
    text = output.read_text()
    named = set(re.findall(r'^\s+(?:cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power|'
                           r'rise_constraint|fall_constraint|normalized_driver_waveform) \("([^"]+)"\)', text, re.M))
    named.discard("scalar")
    assert sorted(template_names(kept)) == sorted(named)
    assert len(template_names(kept)) < len(template_names(parse_file(path)))
