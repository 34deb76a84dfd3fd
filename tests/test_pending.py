import pytest

from salix.pending import PendingError, accuracy_rows, main, read_rows

LIMITS = ["mux2i_1_capacitance", "ebufn_4_capacitance"]


def rows(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return read_rows(path)


@pytest.mark.parametrize("row", [
    "pincap:arcs:sky130_fd_sc_hd__mux2i_1  5.2% at one point",
    "pincap:reference  median 26%",
    "pincap:spec:mux2i_1_capacitance  share 1.02",
    "pincap:spec:*  not met",
    "pincap:*  not built yet",
    "pincap_lib:*  not built yet",
    "pincap:arc*  not met",
    "pincap:spec  not met",
])
def test_accuracy_rows_fail(tmp_path, row):
    assert len(accuracy_rows(rows(tmp_path, row + "\n"), LIMITS)) == 1


@pytest.mark.parametrize("row", [
    "pincap:arcs:sky130_fd_sc_hd__mux2i_1  tool: the arcs check reads a table it cannot parse",
    "pincap_lib:liberty:sky130_fd_sc_hd__fa_2/tt_025C_1v80/present  not built yet",
    "salix:merge  not built yet",
    "pincap:spec:leakage_row  not built yet",
])
def test_other_rows_pass(tmp_path, row):
    assert accuracy_rows(rows(tmp_path, row + "\n"), LIMITS) == []


def test_garbled_row_fails(tmp_path):
    with pytest.raises(PendingError, match="KEY then a reason"):
        rows(tmp_path, "just-a-key-without-reason\n")


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none"), str(tmp_path / "limits.toml")]) == 1


def test_command_fails_on_an_accuracy_row(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    limits = tmp_path / "signoff" / "pincap.limits.toml"
    limits.write_text('[[spec]]\nname = "mux2i_1_capacitance"\nfigure = "mux2i_1.cap_error_share"\nmax = 1.0\n')
    (tmp_path / "signoff" / "pincap.toml").write_text('include = "signoff/pincap.limits.toml"\n')
    pending = tmp_path / "pending"
    pending.write_text("# comment\nsalix:merge  not built yet\npincap:spec:mux2i_1_capacitance  1.3 of the allowance\n")
    assert main([str(pending), "signoff/pincap.limits.toml"]) == 1
    pending.write_text("salix:merge  not built yet\n")
    assert main([str(pending), "signoff/pincap.limits.toml"]) == 0


def limits_and_config(tmp_path, monkeypatch, config_text):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("salix:merge  not built yet\n")
    (tmp_path / "signoff" / "lib.limits.toml").write_text('kind = "models"\n')
    if config_text is not None:
        (tmp_path / "signoff" / "lib.toml").write_text(config_text)
    return main(["signoff/pending", "signoff/lib.limits.toml"])


def test_limits_file_with_no_configuration_fails(tmp_path, monkeypatch, capsys):
    assert limits_and_config(tmp_path, monkeypatch, None) == 1
    assert "signoff/lib.limits.toml has no configuration signoff/lib.toml" in capsys.readouterr().err


@pytest.mark.parametrize("text", ['name = "lib"\n', 'include = "signoff/other.limits.toml"\n',
                                  'include = ["signoff/other.limits.toml"]\n'])
def test_configuration_that_does_not_include_its_limits_fails(tmp_path, monkeypatch, capsys, text):
    assert limits_and_config(tmp_path, monkeypatch, text) == 1
    assert "signoff/lib.toml does not include signoff/lib.limits.toml" in capsys.readouterr().err


@pytest.mark.parametrize("text", ['include = "signoff/lib.limits.toml"\n',
                                  'include = ["signoff/base.limits.toml", "signoff/lib.limits.toml"]\n'])
def test_configuration_that_includes_its_limits_passes(tmp_path, monkeypatch, text):
    assert limits_and_config(tmp_path, monkeypatch, text) == 0


def test_garbled_configuration_fails(tmp_path, monkeypatch):
    assert limits_and_config(tmp_path, monkeypatch, 'include = "signoff/lib.limits.toml\n') == 1
