import os
import re
from pathlib import Path

import pytest

from salix.cli import main
from salix.liberty import LibertyError
from salix.liberty.parser import parse_file, parse_text
from salix.liberty.scale import scale
from salix.liberty.writer import write_text

# every kind of statement that scale rewrites, with values that differ from each other
LIBRARY = """library ("salix_scale_tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    default_inout_pin_cap : 0.0011;
    default_input_pin_cap : 0.0012;
    default_output_pin_cap : 0.0013;
    default_max_capacitance : 0.25;
    default_max_transition : 1.5000000000;
    default_cell_leakage_power : 0.5;
    wire_load("Small") {
      capacitance : 1.42e-05;
      resistance : 0.0745;
      slope : 8.3631;
      fanout_length( 1, 23.2746);
    }
    lu_table_template ("slew_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("3, 4");
    }
    lu_table_template ("load_slew") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("5, 6");
        index_2("7, 8");
    }
    lu_table_template ("vio") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("9, 10");
        index_2("11, 12");
    }
    lu_table_template ("waveform") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("13, 14");
        index_2("0.5, 1");
    }
    power_lut_template ("energy") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("15, 16");
        index_2("17, 18");
    }
    normalized_driver_waveform ("waveform") {
        index_1("0.01, 1.5");
        index_2("0, 1");
        driver_waveform_name : "ramp";
        values("0.002, 0.0166", "0.3, 2.5");
    }
    cell ("salix_scale__dfxtp_1") {
        area : 20.0;
        cell_leakage_power : 0.75;
        leakage_power () {
            value : 0.0104575;
            when : "D";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0016;
            rise_capacitance_range(0.0015, 0.0019);
            salix_miller_rise_capacitance : 0.0004;
            max_transition : 1.49;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio") {
                    index_1("0.01, 0.5");
                    index_2("0.02, 1.4");
                    values("0.111, 0.122", "0.133, 0.144");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0019;
            min_pulse_width_high : 0.31;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.13;
            max_transition : 1.48;
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.2");
                    values("0.0071, 0.0082", "0.0093, 0.0114");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("slew_load") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.2");
                    values("0.291, 0.398", "0.244, 0.701");
                }
                rise_transition ("load_slew") {
                    index_1("0.0006, 0.21");
                    index_2("0.02, 1.6");
                    values("0.031, 0.042", "0.053, 0.064");
                }
            }
        }
    }
}
"""

TIME, CAPACITANCE, ENERGY = 100.0, 1000.0, 1000.0


def numbers(text):
    return [float(piece) for piece in text.split(",")]


def library_numbers(library):
    """(where, numbers) for every value that scale may change, in file order."""
    found = []

    def walk(group, trail):
        for item in group.items:
            if hasattr(item, "items"):
                walk(item, f"{trail}/{item.kind}({item.name or ''})")
            elif hasattr(item, "value"):
                found.append((f"{trail}/{item.name}", item.value.text))
            else:
                found.append((f"{trail}/{item.name}", [value.text for value in item.values]))

    walk(library, "")
    return dict(found)


# the factor of every value, worked out from the units of each statement
EXPECTED = {
    "/default_inout_pin_cap": CAPACITANCE,
    "/default_input_pin_cap": CAPACITANCE,
    "/default_output_pin_cap": CAPACITANCE,
    "/default_max_capacitance": CAPACITANCE,
    "/default_max_transition": TIME,
    "/wire_load(Small)/capacitance": CAPACITANCE,
    "/lu_table_template(slew_load)/index_1": TIME,
    "/lu_table_template(slew_load)/index_2": CAPACITANCE,
    "/lu_table_template(load_slew)/index_1": CAPACITANCE,
    "/lu_table_template(load_slew)/index_2": TIME,
    "/lu_table_template(vio)/index_1": TIME,
    "/lu_table_template(vio)/index_2": TIME,
    "/lu_table_template(waveform)/index_1": TIME,
    "/power_lut_template(energy)/index_1": TIME,
    "/power_lut_template(energy)/index_2": CAPACITANCE,
    "/normalized_driver_waveform(waveform)/index_1": TIME,
    "/normalized_driver_waveform(waveform)/values": TIME,
    "/cell(salix_scale__dfxtp_1)/pin(D)/capacitance": CAPACITANCE,
    "/cell(salix_scale__dfxtp_1)/pin(D)/rise_capacitance": CAPACITANCE,
    "/cell(salix_scale__dfxtp_1)/pin(D)/fall_capacitance": CAPACITANCE,
    "/cell(salix_scale__dfxtp_1)/pin(D)/rise_capacitance_range": CAPACITANCE,
    "/cell(salix_scale__dfxtp_1)/pin(D)/salix_miller_rise_capacitance": CAPACITANCE,
    "/cell(salix_scale__dfxtp_1)/pin(D)/max_transition": TIME,
    "/cell(salix_scale__dfxtp_1)/pin(D)/timing()/rise_constraint(vio)/index_1": TIME,
    "/cell(salix_scale__dfxtp_1)/pin(D)/timing()/rise_constraint(vio)/index_2": TIME,
    "/cell(salix_scale__dfxtp_1)/pin(D)/timing()/rise_constraint(vio)/values": TIME,
    "/cell(salix_scale__dfxtp_1)/pin(CLK)/capacitance": CAPACITANCE,
    "/cell(salix_scale__dfxtp_1)/pin(CLK)/min_pulse_width_high": TIME,
    "/cell(salix_scale__dfxtp_1)/pin(Q)/max_capacitance": CAPACITANCE,
    "/cell(salix_scale__dfxtp_1)/pin(Q)/max_transition": TIME,
    "/cell(salix_scale__dfxtp_1)/pin(Q)/internal_power()/rise_power(energy)/index_1": TIME,
    "/cell(salix_scale__dfxtp_1)/pin(Q)/internal_power()/rise_power(energy)/index_2": CAPACITANCE,
    "/cell(salix_scale__dfxtp_1)/pin(Q)/internal_power()/rise_power(energy)/values": ENERGY,
    "/cell(salix_scale__dfxtp_1)/pin(Q)/timing()/cell_rise(slew_load)/index_1": TIME,
    "/cell(salix_scale__dfxtp_1)/pin(Q)/timing()/cell_rise(slew_load)/index_2": CAPACITANCE,
    "/cell(salix_scale__dfxtp_1)/pin(Q)/timing()/cell_rise(slew_load)/values": TIME,
    "/cell(salix_scale__dfxtp_1)/pin(Q)/timing()/rise_transition(load_slew)/index_1": CAPACITANCE,
    "/cell(salix_scale__dfxtp_1)/pin(Q)/timing()/rise_transition(load_slew)/index_2": TIME,
    "/cell(salix_scale__dfxtp_1)/pin(Q)/timing()/rise_transition(load_slew)/values": TIME,
}

UNITS = {"/time_unit": "10ps", "/capacitive_load_unit": ["1", "ff"]}


def flat(text):
    return [number for piece in ([text] if isinstance(text, str) else text) for number in numbers(piece)]


def test_scale_rewrites_every_value_that_carries_time_or_capacitance():
    before = library_numbers(parse_text(LIBRARY, "scale.lib"))
    after = library_numbers(scale(parse_text(LIBRARY, "scale.lib"), "scale.lib", "10ps", "1fF"))
    assert before.keys() == after.keys()

    for where, old in before.items():
        new = after[where]
        if where in UNITS:
            assert new == UNITS[where], where
        elif where in EXPECTED:
            assert flat(new) == pytest.approx([number * EXPECTED[where] for number in flat(old)], rel=1e-12), where
        else:
            assert new == old, where


def test_scale_leaves_the_rest_alone():
    scaled = scale(parse_text(LIBRARY, "scale.lib"), "scale.lib", "10ps", "1fF")
    cell = scaled.group("cell")
    assert cell.get("area") == "20.0"
    assert cell.get("cell_leakage_power") == "0.75"
    assert cell.group("leakage_power").get("value") == "0.0104575"
    assert scaled.get("default_cell_leakage_power") == "0.5"
    assert scaled.group("lu_table_template", "waveform").complex("index_2").values[0].text == "0.5, 1"
    assert scaled.group("normalized_driver_waveform").complex("index_2").values[0].text == "0, 1"
    assert scaled.group("wire_load").get("resistance") == "0.0745"


def test_scaled_text_is_exact_decimal():
    scaled = scale(parse_text(LIBRARY, "scale.lib"), "scale.lib", "10ps", "1fF")
    cell_rise = scaled.group("cell").group("pin", "Q").group("timing").group("cell_rise")
    assert [value.text for value in cell_rise.complex("values").values] == ["29.1, 39.8", "24.4, 70.1"]
    assert cell_rise.complex("index_2").values[0].text == "0.5, 200"


def test_scale_there_and_back_gives_the_old_numbers():
    library = parse_text(LIBRARY, "scale.lib")
    there = scale(parse_text(LIBRARY, "scale.lib"), "scale.lib", "10ps", "1fF")
    back = library_numbers(scale(parse_text(write_text(there), "there.lib"), "there.lib", "1ns", "1pF"))

    for where, old in library_numbers(library).items():
        if where in EXPECTED:
            assert flat(back[where]) == pytest.approx(flat(old), rel=1e-12), where
    assert back["/time_unit"] == "1ns"


@pytest.mark.parametrize("added, name", [
    ('    clk_width : "0.0000000400";\n', "clk_width"),
    ('    default_setup_coefficient : 1.0;\n', "default_setup_coefficient"),
])
def test_unknown_attribute_stops_the_scale(tmp_path, capsys, added, name):
    text = LIBRARY.replace('    nom_voltage : 1.8000000000;\n', '    nom_voltage : 1.8000000000;\n' + added)
    source = tmp_path / "unknown.lib"
    source.write_text(text)
    line = text[: text.index(added)].count("\n") + 1
    output = tmp_path / "scaled.lib"

    assert main(["lib", "scale", str(source), "--time", "1ps", "--capacitance", "1fF", "--output", str(output)]) == 1
    error = capsys.readouterr().err
    assert re.search(rf"unknown\.lib:{line}: scale does not know the unit of {name} in library", error)
    assert [path.name for path in tmp_path.iterdir()] == ["unknown.lib"]


@pytest.mark.parametrize("old, new, message", [
    ("            timing () {\n                related_pin : \"CLK\";\n                timing_type : rising_edge;",
     "            timing () {\n                ccsn_first_stage () {\n                    is_needed : true;\n"
     "                }\n                related_pin : \"CLK\";\n                timing_type : rising_edge;",
     r"unit of group ccsn_first_stage in .*pin\(Q\)/timing\(\)"),
    ('variable_1 : "related_pin_transition";', 'variable_1 : "output_pin_transition";',
     "unit of variable_1 output_pin_transition in"),
    ('rise_constraint ("vio")', 'rise_constraint ("scalar")', r"unit of index_1 \(its template scalar"),
    ('cell_rise ("slew_load")', 'cell_rise ("nokit")', "names template nokit, which the library does not define"),
    ("capacitance : 0.0017;", "capacitance : 0.00.17;", r"^scale\.lib:66: capacitance '0\.00\.17' is not a number$"),
])
def test_unknown_group_variable_or_template_stops_the_scale(old, new, message):
    assert old in LIBRARY
    with pytest.raises(LibertyError, match=message):
        scale(parse_text(LIBRARY.replace(old, new), "scale.lib"), "scale.lib", "1ps", "1fF")


@pytest.mark.parametrize("time, capacitance, message", [
    ("1xs", "1fF", "unknown time unit '1xs'"),
    ("1000ps", "1fF", "unknown time unit '1000ps'"),
    ("0ps", "1fF", "unknown time unit '0ps'"),
    ("1ps", "1nF", "unknown capacitance unit '1nF'"),
    ("1ps", "fF", None),
])
def test_target_units(time, capacitance, message):
    library = parse_text(LIBRARY, "scale.lib")
    if message is None:
        assert scale(library, "scale.lib", time, capacitance).complex("capacitive_load_unit").values[1].text == "ff"
    else:
        with pytest.raises(LibertyError, match=message):
            scale(library, "scale.lib", time, capacitance)


def kit_lib(corner):
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"


@pytest.mark.kit
def test_kit_tt_file_scales_whole(tmp_path):
    output = tmp_path / "scaled.lib"
    assert main(["lib", "scale", str(kit_lib("tt_025C_1v80")), "--time", "1ps", "--capacitance", "1fF",
                 "--output", str(output)]) == 0
    scaled = parse_file(output)
    assert scaled.get("time_unit") == "1ps"
    inverter = scaled.group("cell", "sky130_fd_sc_hd__inv_1")
    assert float(inverter.group("pin", "A").get("capacitance")) == pytest.approx(2.302)
    assert float(inverter.group("pin", "A").get("max_transition")) == pytest.approx(1500.0)


@pytest.mark.kit
def test_kit_ccsnoise_file_stops_at_its_first_unknown_attribute(tmp_path, capsys):
    # clk_width is a string attribute that the file defines for itself, with no unit that scale could know
    source = kit_lib("ss_n40C_1v60_ccsnoise")
    library = parse_file(source)
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(source))}:33: scale does not know the unit of "
                                           rf"clk_width in library\(sky130_fd_sc_hd__ss_n40C_1v60\)$"):
        scale(library, str(source), "1ps", "1fF")

    # with clk_width kept, the first ccsn group stops it; scale changes the tree up to where it stops, so the
    # second call finds the header already in the new units
    with pytest.raises(LibertyError, match=r"scale does not know the unit of group ccsn_first_stage in "
                                           r"library\(sky130_fd_sc_hd__ss_n40C_1v60\)/cell\("):
        scale(library, str(source), "1ps", "1fF", keep=["clk_width"])


@pytest.mark.kit
@pytest.mark.parametrize("corner", ["ss_100C_1v40", "ss_n40C_1v76"])
def test_kit_ss_files(tmp_path, capsys, corner):
    # seven of the eight ss NLDM files define clk_width, ss_n40C_1v76 does not
    output = tmp_path / "scaled.lib"
    arguments = ["lib", "scale", str(kit_lib(corner)), "--time", "1ps", "--capacitance", "1fF", "--output",
                 str(output)]
    if corner == "ss_100C_1v40":
        assert main(arguments) == 1
        assert "scale does not know the unit of clk_width" in capsys.readouterr().err
        assert list(tmp_path.iterdir()) == []
        arguments += ["--keep", "clk_width"]
    assert main(arguments) == 0
    scaled = parse_file(output)
    assert scaled.get("time_unit") == "1ps"
    assert scaled.get("clk_width") in (None, "0.0000000400")
