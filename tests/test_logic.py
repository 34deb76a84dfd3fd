import pytest

from salix.liberty import LibertyError
from salix.liberty.function import Function, FunctionError, check_functions
from salix.liberty.parser import parse_text
from salix.pincap.arcs import arcs
from salix.pincap.cells import Cell, Output


def mux2i():
    return Cell("mux2i_1", ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A0", "A1", "S"],
                [Output("Y", Function("(!A0&!S) | (!A1&S)"))])


def ebufn():
    return Cell("ebufn_4", ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], ["A", "TE_B"],
                [Output("Z", Function("(A)"), Function("(TE_B)"))])


@pytest.mark.parametrize("text, levels, expected", [
    ("(!A0&!S) | (!A1&S)", {"A0": 0, "A1": 1, "S": 0}, True),
    ("(!A0&!S) | (!A1&S)", {"A0": 0, "A1": 1, "S": 1}, False),
    ("A B + C'", {"A": 1, "B": 1, "C": 1}, True),
    ("A B + C'", {"A": 1, "B": 0, "C": 1}, False),
    ("A ^ B ^ C", {"A": 1, "B": 1, "C": 1}, True),
    ("!(A | B) * 1", {"A": 0, "B": 0}, True),
])
def test_function_values(text, levels, expected):
    assert Function(text)(levels) is expected


@pytest.mark.parametrize("text", ["A & ", "(A | B", "A $ B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_sensitising_states_of_mux2i():
    cell = mux2i()
    assert [state for state in cell.side_states("A0") if cell.sensitising("A0", state)] == [
        {"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert [state for state in cell.side_states("S") if cell.sensitising("S", state)] == [
        {"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]


def test_xor_pins_have_no_held_state():
    cell = Cell("xnor3", ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"], ["A", "B", "C"],
                [Output("X", Function("!(A^B^C)"))])
    for pin in cell.inputs:
        assert all(cell.sensitising(pin, state) for state in cell.side_states(pin))


def test_mux2i_arcs_follow_the_kit_form():
    found = {(arc.related, arc.timing_type, arc.sense): arc for arc in arcs(mux2i())}
    assert sorted(found) == [("A0", "combinational", "negative_unate"), ("A1", "combinational", "negative_unate"),
                             ("S", "combinational", "negative_unate"), ("S", "combinational", "positive_unate")]
    assert len(found["A0", "combinational", "negative_unate"].cases) == 4
    positive = found["S", "combinational", "positive_unate"]
    assert [(case.state, case.input_edge, case.output_edge) for case in positive.cases] == [
        ({"A0": 1, "A1": 0}, "rise", "rise"), ({"A0": 1, "A1": 0}, "fall", "fall")]


def test_three_state_arcs():
    found = {(arc.related, arc.timing_type, arc.sense): arc for arc in arcs(ebufn())}
    assert sorted(found) == [("A", "combinational", "positive_unate"),
                             ("TE_B", "three_state_disable", "positive_unate"),
                             ("TE_B", "three_state_enable", "negative_unate")]
    enable = found["TE_B", "three_state_enable", "negative_unate"]
    assert {(case.state["A"], case.output_edge, case.start) for case in enable.cases} == {(1, "rise", 0), (0, "fall", 1)}
    disable = found["TE_B", "three_state_disable", "positive_unate"]
    # the disable rise table is the output leaving low
    assert {(case.state["A"], case.output_edge, case.start) for case in disable.cases} == {(0, "rise", 0), (1, "fall", 1)}


def test_function_error_names_file_and_line():
    text = 'library (x) {\n  cell (c) {\n    pin (Y) {\n      function : "(A $ B)" ;\n    }\n  }\n}'
    library = parse_text(text, "garbled.lib")
    with pytest.raises(LibertyError, match=r"garbled\.lib:4: function '\(A \$ B\)': unexpected '\$'"):
        check_functions(library)


def test_every_function_attribute_is_checked():
    for name in ("three_state", "next_state", "when", "power_down_function"):
        text = f'library (x) {{ cell (c) {{ pin (Y) {{ {name} : "A &" ; }} }} }}'
        library = parse_text(text, "t.lib")
        with pytest.raises(FunctionError, match=r"t\.lib:1: function 'A &'"):
            check_functions(library)
    check_functions(parse_text('library (x) { cell (c) { pin (Y) { clear_preset_var1 : "L" ; } } }'))
