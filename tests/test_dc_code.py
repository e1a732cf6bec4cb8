import pytest

import dc_code


def test_parameters_take_signoff_values_over_defaults():
    values = dc_code.parameters({"SIGNOFF_VIN_DC": "-0.6", "SIGNOFF_DWA_DELAY": "3e-10"})
    assert values["vin_dc"] == -0.6
    assert values["dwa_delay"] == 3e-10
    assert values["cm_in"] == dc_code.DEFAULTS["cm_in"]


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        dc_code.parameters({"SIGNOFF_VIN_DC": "0.4V"})


def test_figures_read_only_name_equals_number_lines():
    text = "trim_code = 3.0000e+00\nugf_error_pct = -4.05\nugf = 5e6 Hz\nDoing analysis at TEMP = 27\n"
    assert dc_code.figures(text) == {"trim_code": 3.0, "ugf_error_pct": -4.05}


def test_missing_figure_fails():
    with pytest.raises(RuntimeError):
        dc_code.need({"trim_code": 3.0}, "ugf_error_pct", "trim")


def test_compose_sets_only_parameters_the_header_lacks(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n.param vin_dc=-0.6\n")
    body = tmp_path / "body.sp"
    body.write_text("title line\nr1 a 0 1k\n.end\n")
    deck = dc_code.compose(body, header, tmp_path / "cells.spice", {"vin_dc": 0.4, "cm_in": 0.7})
    assert deck.startswith("title line\n")
    assert ".param cm_in=0.7\n" in deck
    assert ".param vin_dc" not in deck


def test_inline_reads_nested_includes_and_root(tmp_path):
    (tmp_path / "inner.spice").write_text("r2 b 0 $ROOT\n")
    (tmp_path / "outer.spice").write_text(".include inner.spice\nr1 a 0 1k\n")
    text = dc_code.inline(".include outer.spice\n", tmp_path)
    assert "r1 a 0 1k" in text
    assert f"r2 b 0 {dc_code.ROOT}" in text


def test_inline_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        dc_code.inline(".include nowhere.spice\n", tmp_path)
