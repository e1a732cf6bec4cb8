import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "doc" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    return path


def row_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name}:"))


def test_min_typ_max_over_corners_in_either_order(tmp_path):
    specs, benches = datasheet_table.rows_and_benches(ROOT / "signoff" / "ctdsm.toml")
    for body in ("sndr,tt,65.5,dB,schematic\nsndr,ss_hot,63.25,dB,schematic\nsndr,ff_cold,66.75,dB,schematic\n",
                 "sndr,ff_cold,66.75,dB,schematic\nsndr,ss_hot,63.25,dB,schematic\nsndr,tt,65.5,dB,schematic\n"):
        text = datasheet_table.table(datasheet_table.read_values(write(tmp_path, body)), specs, benches, "CI")
        cells = [cell.strip() for cell in row_of(text, "sndr").split("|")]
        assert cells[2:8] == ["at least 64", "63.25", "65.5", "66.75", "dB", "model"]


def test_a_row_held_by_every_sample_gives_the_lowest_and_the_sample_count(tmp_path):
    specs, benches = datasheet_table.rows_and_benches(ROOT / "signoff" / "ctdsm.toml")
    body = ("sndr_mismatch,tt sample 2,65.25,dB,schematic\nsndr_mismatch,ss_hot sample 1,64.5,dB,schematic\n"
            "sndr_mismatch,tt sample 1,66.75,dB,schematic\nsndr_mismatch,ss_hot sample 2,67.0,dB,schematic\n")
    text = datasheet_table.table(datasheet_table.read_values(write(tmp_path, body)), specs, benches, "CI")
    cells = [cell.strip() for cell in row_of(text, "sndr_mismatch").split("|")]
    assert cells[3:6] == ["64.5", "65.25 to 66.75 (each of 2 samples)", "67"]


def test_sources_follow_the_bench(tmp_path):
    specs, benches = datasheet_table.rows_and_benches(ROOT / "signoff" / "ctdsm.toml")
    assert datasheet_table.source(benches["dc_code"]) == "extracted"
    assert datasheet_table.source(benches["opamp1_loop"]) == "extracted"
    assert datasheet_table.source(benches["thresholds"]) == "schematic"
    assert datasheet_table.source(benches["dwa_tb"]) == "logic"
    assert datasheet_table.source(benches["agreement"]) == "model and extracted"


def test_a_row_without_values_says_so(tmp_path):
    specs, benches = datasheet_table.rows_and_benches(ROOT / "signoff" / "ctdsm.toml")
    text = datasheet_table.table(datasheet_table.read_values(write(tmp_path, "sndr,tt,65,dB,schematic\n")),
                                 specs, benches, "CI")
    assert "not measured in this run" in row_of(text, "power")


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError):
        datasheet_table.read_values(write(tmp_path, "sndr,tt,sixty,dB,schematic\n"))
    path = tmp_path / "bad.csv"
    path.write_text("row,value\nsndr,65\n")
    with pytest.raises(ValueError):
        datasheet_table.read_values(path)
    with pytest.raises(ValueError):
        datasheet_table.read_values(write(tmp_path, ""))


def test_markers_are_needed_once():
    with pytest.raises(ValueError):
        datasheet_table.rewrite("no markers", "table")
    document = f"intro\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\nrest"
    assert datasheet_table.rewrite(document, "new") == f"intro\n{datasheet_table.BEGIN}\nnew\n{datasheet_table.END}\nrest"


def test_the_startup_row_names_the_load_of_its_bench(tmp_path):
    specs, benches = datasheet_table.rows_and_benches(ROOT / "signoff" / "ctdsm.toml")
    text = datasheet_table.table(datasheet_table.read_values(write(tmp_path, "startup,tt,0.94,us,schematic\n")),
                                 specs, benches, "CI")
    assert "bias lines loaded by the DAC units and the op-amp bias only" in row_of(text, "startup")
    assert "bias lines loaded" not in row_of(text, "startup_final")
