import copy
import os
import pickle
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from salix.liberty import LibertyError
from salix.liberty.parser import parse_file, parse_text
from salix.liberty.tree import Value
from salix.liberty.writer import write_text

CASES = Path(__file__).parent / "cases" / "liberty"


def line_of(path, needle):
    data = path.read_bytes()
    return data[: data.index(needle)].count(b"\n") + 1


def refused(path, line, message):
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(path))}:{line}(:\d+)?: {message}"):
        parse_file(path)


def kit_lib(corner):
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"


# silent accepts and unplaced errors


def test_nul_in_unquoted_value_fails_at_its_line():
    path = CASES / "nul_in_value.lib"
    line = line_of(path, b"fanout_length( 4, 64.0974")
    assert line_of(path, b"\0") == line
    refused(path, line, "NUL byte")


@pytest.mark.parametrize("name, needle, message", [
    ("nul_in_table.lib", b"\0", "NUL byte"),
    ("table_number_dots.lib", b"1.2.3", r"cell_fall \(del_3_3\) values row 2 '1\.2\.3' is not a number"),
    ("table_number_word.lib", b"abc", r"cell_rise \(del_3_3\) values row 3 'abc' is not a number"),
    ("table_rows.lib", b'values("0.031', r"cell_rise \(del_3_3\) values have 2 rows for 3 index_1 points"),
    ("table_columns.lib", b"0.30, 0.33", r"cell_fall \(del_3_3\) values row 2 has 4 numbers for 3 index_2 points"),
    ("vector_columns.lib", b'values("0.18, 0.54, 0.9")',
     r"vector \(ccsn_ovrf_3\) values row 1 has 3 numbers for 4 index_3 points"),
])
def test_bad_table_fails_when_the_file_is_read(name, needle, message):
    path = CASES / name
    refused(path, line_of(path, needle), message)


def test_tables_of_every_layout_read():
    library = parse_file(CASES / "vector_tables.lib")
    stage = library.group("cell").group("pin", "Y").group("ccsn_first_stage")

    assert len(stage.group("dc_current").complex("values").values) == 3
    rise = stage.group("output_voltage_rise").group("vector")
    assert [entry.name for entry in rise.items] == ["index_1", "index_2", "index_3", "values"]
    noise = stage.group("propagated_noise_high").group("vector")
    assert noise.complex("index_4").values[0].text == "0.45, 0.49, 0.55, 0.63"


def library_with(templates, tables):
    return f'library (x) {{\n{templates}\n cell (c) {{\n pin (Y) {{\n timing () {{\n{tables}\n }}\n }}\n }}\n}}\n'


TEMPLATE_3_3 = 'lu_table_template (t) { variable_1 : a ; variable_2 : b ; index_1 ("1, 2, 3") ; index_2 ("1, 2, 3") ; }'
ROWS_3_3 = 'values ("1, 2, 3", "4, 5, 6", "7, 8, 9") ;'


@pytest.mark.parametrize("templates, tables, message", [
    ("", 'cell_rise (scalar) { values ("0.1, 0.2") ; }', r"values hold 2 numbers, a table without index holds one"),
    ("", 'cell_rise (missing) { values ("0.1") ; }', r"names template missing, which the library does not define"),
    ('lu_table_template (t) { variable_1 : a ; variable_2 : b ; index_1 ("1, 2, 3") ; }', f"cell_rise (t) {{ {ROWS_3_3} }}",
     r"cell_rise \(t\) has no index_2, and template t gives none"),
    ('lu_table_template (t) { variable_1 : a ; index_1 ("1, 2, 3") ; }', 'cell_rise (t) { values ("1, 2, 3", "4, 5, 6") ; }',
     r"values have 2 rows, a table on index_1 alone needs one"),
    ('lu_table_template (t) { variable_1 : a ; index_1 ("1, 2, 3") ; }', 'cell_rise (t) { values ("1, 2") ; }',
     r"values row 1 has 2 numbers for 3 index_1 points"),
    ('lu_table_template (t) { variable_1 : a ; variable_2 : b ; index_1 ("1, x, 3") ; index_2 ("1, 2, 3") ; }',
     f"cell_rise (t) {{ {ROWS_3_3} }}", r"lu_table_template \(t\) index_1 'x' is not a number"),
    (TEMPLATE_3_3, f'cell_rise (t) {{ index_2 ("1, 2,") ; {ROWS_3_3} }}', r"cell_rise \(t\) index_2 '' is not a number"),
    (TEMPLATE_3_3, 'cell_rise (t) { values ("1, 2, 3", "4, 5, 6", "7, 8, 9", "10, 11, 12") ; }',
     r"values have 4 rows for 3 index_1 points"),
    (TEMPLATE_3_3, 'cell_rise (t) { values ("1, 2, 3", "4, 5, 6", "7, 8") ; }', r"values row 3 has 2 numbers"),
    (TEMPLATE_3_3, 'cell_rise (t) { values ("1, 2, 3", "4, 5, 6", "7, 8, 9,") ; }', r"values row 3 '' is not a number"),
    (TEMPLATE_3_3, 'cell_rise (t) { values ("1, 2, 3", "4, 5, 6", "") ; }', r"values row 3 '' is not a number"),
    (TEMPLATE_3_3, 'cell_rise (t) { values ("1, 2, 3", "4, 5, 6", "7, 8, 1e") ; }', r"values row 3 '1e' is not a number"),
    (TEMPLATE_3_3, 'cell_rise (t) { values ("1, 2, 3", "4, 5, 6", "7, 8, nan") ; }', r"values row 3 'nan' is not a number"),
])
def test_bad_table_in_text_fails_with_line(templates, tables, message):
    text = library_with(templates, tables)
    line = text.count("\n", 0, text.index("cell_rise")) + 1
    if "lu_table_template" in message:
        line = 2
    with pytest.raises(LibertyError, match=rf"^edited\.lib:{line}: .*{message}"):
        parse_text(text, "edited.lib")


@pytest.mark.parametrize("templates, tables", [
    ("", 'cell_rise (scalar) { values ("0.1") ; }'),
    ("", 'cell_rise (missing) { index_1 ("1, 2") ; values ("0.1, 0.2") ; }'),
    (TEMPLATE_3_3, f"cell_rise (t) {{ {ROWS_3_3} }}"),
    (TEMPLATE_3_3, 'cell_rise (t) { index_1 ("0.1, 0.2") ; values ("1, 2, 3", "4, 5, 6") ; }'),
    ('lu_table_template (t) { variable_1 : a ; variable_2 : b ; variable_3 : c ; index_1 ("1, 2") ; index_2 ("1, 2") ; '
     'index_3 ("1, 2, 3") ; }', 'cell_rise (t) { values ("1, 2, 3", "4, 5, 6", "7, 8, 9", "10, 11, 12") ; }'),
])
def test_good_table_in_text_reads(templates, tables):
    parse_text(library_with(templates, tables), "edited.lib")


@pytest.mark.parametrize("table, message", [
    ("cell_rise () { values () ; }", "values hold 0 numbers"),
    ('cell_rise () { index_1 () ; values ("1") ; }', "index_1 is empty"),
])
def test_table_without_any_placed_value_names_its_group_line(table, message):
    with pytest.raises(LibertyError, match=rf"^edited\.lib:6: cell_rise \(\) {message}"):
        parse_text(library_with("", table), "edited.lib")


def test_three_index_table_rows_run_over_the_first_two_indices():
    template = ('lu_table_template (t) { variable_1 : a ; variable_2 : b ; variable_3 : c ; index_1 ("1, 2") ; '
                'index_2 ("1, 2") ; index_3 ("1, 2, 3") ; }')
    text = library_with(template, 'cell_rise (t) { values ("1, 2, 3", "4, 5, 6", "7, 8, 9") ; }')
    with pytest.raises(LibertyError, match=r"values have 3 rows for 2 index_1 x 2 index_2 points"):
        parse_text(text)


POWER_1 = 'power_lut_template (t) { variable_1 : a ; index_1 ("1, 2, 3") ; }'
DELAY_2 = 'lu_table_template (t) { variable_1 : a ; variable_2 : b ; index_1 ("1, 2") ; index_2 ("1, 2") ; }'


@pytest.mark.parametrize("templates", [f"{POWER_1}\n{DELAY_2}", f"{DELAY_2}\n{POWER_1}"])
def test_power_table_takes_the_power_template_of_its_name(templates):
    parse_text(library_with(templates, 'rise_power (t) { values ("1, 2, 3") ; }\ncell_rise (t) { values ("1, 2", "3, 4") ; }'))

    with pytest.raises(LibertyError, match=r"rise_power \(t\) values row 1 has 2 numbers for 3 index_1 points"):
        parse_text(library_with(templates, 'rise_power (t) { values ("1, 2") ; }'))
    with pytest.raises(LibertyError, match=r"cell_rise \(t\) values have 1 row for 2 index_1 points"):
        parse_text(library_with(templates, 'cell_rise (t) { values ("1, 2") ; }'))


# quoted strings


def test_backslash_newline_inside_quotes_is_dropped():
    library = parse_file(CASES / "string_continuation.lib")
    cell = library.group("cell")

    assert cell.name == "salix_reader__inv_1"
    assert cell.attribute("drive_note").value == Value("one     finger", True)
    assert cell.attribute("area").value.line == line_of(CASES / "string_continuation.lib", b"area")
    assert parse_text(write_text(library)) == library


@pytest.mark.sta
def test_opensta_reads_the_same_name_through_a_backslash_newline(tmp_path):
    path = CASES / "string_continuation.lib"
    script = tmp_path / "names.tcl"
    script.write_text(f"read_liberty {path}\nforeach cell [get_lib_cells */*] {{ puts \"cell <[get_name $cell]>\" }}\nexit\n")
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert re.findall(r"^cell <(.*)>$", run.stdout, re.M) == [parse_file(path).group("cell").name]


@pytest.mark.parametrize("old, new", [("\\\ninv_1", "\\  \ninv_1"), ("\\\ninv_1", "\ninv_1")])
def test_line_break_inside_quotes_without_backslash_fails(old, new):
    text = (CASES / "string_continuation.lib").read_text()
    assert text.count(old) == 1
    text = text.replace(old, new)
    line = text.count("\n", 0, text.index('cell ("salix_reader__')) + 1
    with pytest.raises(LibertyError, match=rf"^edited\.lib:{line}:\d+: quoted string is not closed on line {line}"):
        parse_text(text, "edited.lib")


@pytest.mark.parametrize("text, quoted, message", [
    ("one\ntwo", True, "line break"),
    ("one\\\ntwo", True, "line break"),
    ("one\0two", True, "NUL byte"),
    ("64.0974\0", False, "NUL byte"),
    ("64\x01", False, "cannot be read back"),
])
def test_writer_refuses_text_the_reader_would_refuse(text, quoted, message):
    library = parse_text('library (x) { note : "one" ; }')
    library.set("note", text, quoted=quoted)
    with pytest.raises(LibertyError, match=message):
        write_text(library)


# layout the reader passes over


def test_comments_and_continuations_between_pieces_are_passed_over():
    plain = parse_text('library (x) {\n cell ("c", y) {\n a : 1 ;\n index_1 ("1, 2", 3) ;\n }\n}\n')
    dressed = parse_text('/* head */ library /* a */ (x) {\n cell /* b */ ( /* c */ "c" /* d */ , \\\n y ) /* e */ {\n'
                         ' a /* f */ : /* g */ 1 /* h */ ;\n index_1 ( "1, 2" , \\  \n 3 ) ;\n }\n}\n/* tail */\n')
    assert dressed == plain
    assert plain == dressed


def test_crlf_line_ends_read_as_lf():
    text = (CASES / "small.lib").read_text()
    assert parse_text(text.replace("\n", "\r\n")) == parse_text(text)


# missing semicolons


def test_missing_semicolons_are_accepted():
    path = CASES / "missing_semicolons.lib"
    text = path.read_text()
    complete, added = re.subn(r"^([ \t]*[A-Za-z_]\w*[ \t]*(?::[ \t]*[^;{}\s]+|\([^;{}]*\)))[ \t]*$", r"\1;", text, flags=re.M)
    assert added == 6

    library = parse_file(path)
    assert library == parse_text(complete)
    assert parse_text(complete) == library
    assert library.attribute("time_unit").value == Value("1ns", True)
    assert library.items[0].values == [Value("drive_note"), Value("cell"), Value("string")]


# define layout


def test_define_written_as_the_kit_writes_it():
    library = parse_text("library (x) {\n    define(def_sim_opt,library,string);\n    define (a, b, c) ;\n}\n")
    written = write_text(library)

    assert written.splitlines()[1:3] == ["    define(def_sim_opt,library,string);", "    define(a,b,c);"]
    assert parse_text(written) == library


@pytest.mark.kit
def test_kit_defines_written_line_for_line():
    path = kit_lib("tt_025C_1v80")
    text = path.read_text()
    defines = [line for line in text.splitlines() if line.lstrip().startswith("define(")]
    assert len(defines) == 10

    written = write_text(parse_file(path)).splitlines()
    assert [line for line in written if line.lstrip().startswith("define")] == defines


@pytest.mark.kit
def test_kit_table_with_a_number_removed_fails_at_its_row():
    path = kit_lib("tt_025C_1v80")
    text = path.read_text()
    start = text.index("values(", text.index("cell_rise", text.index('cell ("sky130_fd_sc_hd__inv_1")')))
    row_end = text.index('"', text.index('"', start) + 1)
    row = text[text.index('"', start) + 1:row_end]
    shorter = row[: row.rindex(",")]
    line = text.count("\n", 0, start) + 1

    with pytest.raises(LibertyError, match=rf"^kit\.lib:{line}: .* values row 1 has {shorter.count(',') + 1} numbers "
                                           rf"for {row.count(',') + 1} index_2 points"):
        parse_text(text[: start] + text[start:row_end].replace(row, shorter) + text[row_end:], "kit.lib")


# garbled, truncated and empty files


def test_empty_file_fails_with_file_and_line():
    refused(CASES / "empty.lib", 1, "file holds no Liberty group")


def test_truncated_file_fails_with_file_and_line():
    refused(CASES / "truncated.lib", 7, r"file ends inside group cell opened at line 3; missing '\}'")


def test_garbled_file_fails_with_file_and_line():
    refused(CASES / "garbled.lib", 5, r"unexpected '\{'")


def test_non_utf8_byte_fails_with_file_and_line(tmp_path):
    path = tmp_path / "latin1.lib"
    path.write_bytes(b'library (x) {\n note : "caf\xe9" ;\n}\n')
    refused(path, 2, "byte 0xe9 is not UTF-8 text")


@pytest.mark.parametrize("text, place, message", [
    ("  /* only a comment */\n\n", "1:23", "file holds no Liberty group"),
    ("library (x) {\n a : 1 ;;\n}\n", "2:9", r"unexpected ';'"),
    ("library (x) {\n a : \x01 ;\n}\n", "2:6", r"unexpected '\\x01', expected a value of a"),
    ("library (x) {\n a 1 ;\n}\n", "2:4", r"unexpected '1', expected ':' or '\(' after a"),
    ("library (x) {\n a : \"one ;\n}\n", "2:6", "quoted string is not closed before the end of the file"),
    ("library (x) {\n /* open\n a : 1 ;\n}\n", "2:2", "comment is not closed before the end of the file"),
    ("library (x) {\n c (1, ) ;\n}\n", "2:8", r"unexpected '\)', expected a value in c"),
    ("library (x) {\n c (1 \"2\") ;\n}\n", "2:7", r"unexpected '\"', expected ',' or '\)' in c"),
    ("library (x) {\n c (1; 2) ;\n}\n", "2:6", r"unexpected ';', expected ',' or '\)' in c"),
    ("library (x) {\n}\n}\n", "3:1", r"unexpected '\}', expected end of file"),
    ("library (x) {\n}\na : 1 ;\n", "3:1", "unexpected attribute a, expected end of file"),
    ("a : 1 ;\nlibrary (x) {\n}\n", "1:1", "unexpected attribute a, expected a group"),
    ("}\n", "1:1", r"unexpected '\}', expected a group"),
    ("library (x) {\n cell (c) {\n values (\"1, 2", "3:10", "quoted string is not closed before the end of the file"),
    ("library (x) {\n cell (c) {\n index_1 (\"1, 2\"", "3:17", r"file ends where ',' or '\)' in index_1 \( \) should follow"),
    ("library (x) {\n cell (c) {\n area :", "3:8", "file ends where a value of area should follow"),
    ("library (x) {\n cell (c) {\n area : 1 ;\n", "3:12", r"file ends inside group cell opened at line 2; missing '\}'"),
])
def test_garbled_and_truncated_text_fails_with_line(text, place, message):
    with pytest.raises(LibertyError, match=rf"^cut\.lib:{place}: {message}"):
        parse_text(text, "cut.lib")


# tree equality


def library_text(body):
    return parse_text(f"library (x) {{ {body} }}")


def test_numbers_equal_by_value_in_both_orders():
    long, short = library_text("a : 1.0000000000 ;"), library_text("a : 1.0 ;")
    assert long == short and short == long
    assert hash(long) == hash(short)
    assert library_text("c (1.0000000000, 2) ;") == library_text("c (1.0, 2.00) ;")


@pytest.mark.parametrize("first, second", [
    ("a : 1.0 ;", "a : 1.0000001 ;"),
    ("a : 1 ; b : 2 ;", "b : 2 ; a : 1 ;"),
    ("a : 1 ; g (y) { }", "g (y) { } a : 1 ;"),
    ('a : "1.0" ;', "a : 1.0 ;"),
    ('c ("x", 1) ;', "c (x, 1) ;"),
    ('cell ("y") { }', "cell (y) { }"),
    ("cell (y) { a : 1 ; }", "cell (z) { a : 1 ; }"),
    ("cell (y) { a : 1 ; }", "pin (y) { a : 1 ; }"),
    ("cell (y) { a : 1 ; }", "cell (y) { a : 1 ; b : 2 ; }"),
    ("c (1, 2) ;", "c (1, 2, 3) ;"),
    ("c (1, 2) ;", "d (1, 2) ;"),
    ("a : 1 ;", "a (1) ;"),
])
def test_changes_are_unequal_in_both_orders(first, second):
    one, other = library_text(first), library_text(second)
    assert one != other
    assert other != one


def test_same_text_is_equal_even_where_it_is_no_number():
    assert Value("nan") == Value("nan")
    assert hash(Value("nan")) == hash(Value("nan"))
    assert Value("nan") != Value("NaN")
    assert Value("abc") != Value("abc", True)


def test_values_stay_fixed_and_copy():
    value = Value("1.0", False, 3, "a.lib")
    with pytest.raises(AttributeError):
        value.text = "2.0"

    for twin in (copy.deepcopy(value), pickle.loads(pickle.dumps(value))):
        assert twin == value
        assert (twin.text, twin.quoted, twin.line, twin.source) == ("1.0", False, 3, "a.lib")
