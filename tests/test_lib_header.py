from pathlib import Path

import pytest

from salix.liberty import HeaderError
from salix.liberty.header import read_header
from salix.liberty.parser import parse_file, parse_text

CASES = Path(__file__).parent / "cases" / "liberty"


def test_zero_capacitive_load_unit_names_file_and_line():
    path = CASES / "zero_capacitive_load_unit.lib"
    with pytest.raises(HeaderError, match=r"zero_capacitive_load_unit\.lib:12: capacitive_load_unit multiplier '0' "
                                          r"is not positive"):
        read_header(parse_file(path), str(path))


@pytest.mark.parametrize("multiplier, accepted", [("-1", False), ("0.0", False), ("1e-30", True), ("1", True)])
def test_capacitive_load_unit_multiplier_must_be_positive(multiplier, accepted):
    text = (CASES / "zero_capacitive_load_unit.lib").read_text().replace('capacitive_load_unit(0, "pf")',
                                                                          f'capacitive_load_unit({multiplier}, "pf")')
    library = parse_text(text, "edited.lib")
    if accepted:
        assert read_header(library, "edited.lib").capacitance_unit_f == pytest.approx(float(multiplier) * 1e-12)
    else:
        with pytest.raises(HeaderError, match=rf"edited\.lib:12: capacitive_load_unit multiplier '{multiplier}' is "
                                              rf"not positive"):
            read_header(library, "edited.lib")


@pytest.mark.parametrize("unit, accepted", [("0ns", False), ("0.0ns", False), ("0.001ns", True), ("10ps", True)])
def test_time_unit_multiplier_must_be_positive(unit, accepted):
    text = (CASES / "small.lib").read_text().replace('time_unit : "1ns";', f'time_unit : "{unit}";')
    library = parse_text(text, "edited.lib")
    if accepted:
        assert read_header(library, "edited.lib").time_unit_s > 0
    else:
        with pytest.raises(HeaderError, match=rf"edited\.lib:7: time_unit '{unit}' has a multiplier that is not "
                                              rf"positive"):
            read_header(library, "edited.lib")
