from pathlib import Path

import pytest

from salix.errors import SalixError
from salix.pending import accuracy_rows, read_rows, spec_rows
from salix.pincap import bench
from test_bench import direct, fixed_copy, signoff  # noqa: F401 (fixture)

ROOT = Path(__file__).parent.parent


def test_a_written_capacitance_off_by_more_than_its_allowance_gives_a_share_past_one():
    # written 5.0 fF against a direct 5.4 fF: 0.4 fF over an allowance of 0.27 fF
    rows = bench.compare({"S0": direct(5.0)}, {"S0": direct(5.4)})
    assert max(row[4] for row in rows) == pytest.approx(0.4 / 0.27, rel=1e-9)
    assert max(row[4] for row in bench.compare({"S0": direct(5.26)}, {"S0": direct(5.0)})) > 1


@pytest.mark.parametrize("row", [
    "pincap_lib:spec:mux4_2_capacitance  written 5.0 fF against a direct 5.4 fF",
    "pincap_lib:spec:*  not met",
])
def test_a_capacitance_miss_cannot_wait_on_the_pending_list(tmp_path, row):
    # the six locked rows of the six-cell library are accuracy figures, so CI fails on such a row
    limits = spec_rows([ROOT / "signoff" / "pincap_lib.limits.toml"])
    assert "mux4_2_capacitance" in limits
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    assert len(accuracy_rows(read_rows(pending), limits)) == 1


def test_a_cell_left_out_of_the_library_fails_its_bench(tmp_path, signoff):  # noqa: F811
    # leaving the cell out is no way round a miss: its bench stops on the missing cell
    signoff("plain_cap.spice")
    with pytest.raises(SalixError, match="has no cell sky130_fd_sc_hd__mux4_2"):
        bench.run("sky130_fd_sc_hd__mux4_2", fixed_copy(tmp_path, "0.0017S2778"), tmp_path / "bench")
