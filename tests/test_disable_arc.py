import os
import re
import subprocess
from pathlib import Path
from string import Template

import pytest

from conftest import CASES
from salix.kit import kit, model_section
from salix.liberty.header import read_header
from salix.liberty.lookup import Table
from salix.liberty.parser import parse_file

LIBRARY = Path(__file__).parents[1] / "libs" / "salix_pincap_tt_025C_1v80.lib"


def simulated(tmp_path, level_a, slew_ns):
    header = read_header(parse_file(LIBRARY), str(LIBRARY))
    lower, upper = header.slew_lower_threshold_pct_rise / 100, header.slew_upper_threshold_pct_rise / 100
    # the table's slew index times the derate is the time between the slew thresholds
    swing_ns = slew_ns * header.slew_derate_from_library / (upper - lower)
    crossing_ns = 0.1 + header.input_threshold_pct_rise / 100 * swing_ns
    deck = Template((CASES / "spice" / "disable_check.sp").read_text()).substitute(
        models=kit().models(), section=model_section(header.process_corner), netlist=kit().spice(),
        temp=f"{header.temperature:g}", vdd=f"{header.voltage:g}", half=f"{header.voltage / 2:g}",
        level_a=f"{level_a * header.voltage:g}", ramp_end=f"{0.1 + swing_ns:.6g}", crossing=f"{crossing_ns:.6g}")
    (tmp_path / "check.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    found = re.search(r"(?m)^delay\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout[-2000:]
    return float(found[1]) * 1e9


def written(edge, slew_ns):
    cell = parse_file(LIBRARY).group("cell", "sky130_fd_sc_hd__ebufn_4")
    timing = next(group for group in cell.group("pin", "Z").groups("timing")
                  if group.get("timing_type") == "three_state_disable")
    return Table.from_group(timing.group(f"cell_{edge}")).lookup(slew_ns)


@pytest.mark.kit
@pytest.mark.ngspice
@pytest.mark.parametrize("edge, level_a", [("rise", 0), ("fall", 1)])
def test_disable_delay_against_a_second_simulation(tmp_path, edge, level_a):
    # cell_rise is the output leaving low, so it is simulated with A low
    direct = simulated(tmp_path, level_a, 0.7)
    assert written(edge, 0.7) == pytest.approx(direct, abs=max(0.02 * abs(direct), 0.001))


def test_disable_edges_differ_at_the_check_point():
    assert abs(written("rise", 0.7) - written("fall", 0.7)) > 0.02
