import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import numpy as np
import pytest
from PIL import Image

import plots

CASE = ROOT / "tests" / "cases" / "dc_transfer_values.csv"
BLOCKS = ROOT / "doc" / "runs" / "blocks_before_solve"
HEADER = "row,where,value,unit,netlist\n"
FIRST_CUT = ["0.35667", "0.76896", "0.22248"]


def write(folder, text, name="values.csv"):
    path = folder / name
    path.write_text(text)
    return path


# VALUES TABLE

def test_case_reads_the_error_rows_only():
    transfer = plots.read_transfer(CASE)
    assert transfer.inputs_v == (-0.6, 0.0, 0.4, 0.6)
    assert transfer.errors_pct == (0.41, 0.12, 0.33, 0.87)
    assert transfer.netlist == "schematic"


def test_other_corners_are_left_out(tmp_path):
    path = write(tmp_path, HEADER + "".join([
        "dc_code,ss_hot vin_dc=0.4,0.95,%,layout\n",
        "transfer,tt vin_dc=0.6,0.7,%,layout\n",
        "dc_code,tt vin_dc=0.4,0.2,%,layout\n",
        "dc_code,ss_hot vin_dc=-0.4,0.5,%,layout\n",
    ]))
    assert plots.read_transfer(path).errors_pct == (0.2, 0.7)
    slow = plots.read_transfer(path, corner="ss_hot")
    assert slow.inputs_v == (-0.4, 0.4)
    assert slow.errors_pct == (0.5, 0.95)


@pytest.mark.parametrize("first, second", [("dc_code", "transfer"), ("transfer", "dc_code")])
def test_rows_of_one_run_must_agree(tmp_path, first, second):
    path = write(tmp_path, HEADER + "".join([
        f"{first},tt vin_dc=0.4,0.30,%,layout\n",
        f"{second},tt vin_dc=0.4,0.35,%,layout\n",
        "transfer,tt vin_dc=0.6,0.5,%,layout\n",
    ]))
    with pytest.raises(ValueError, match="another row"):
        plots.read_transfer(path)


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("row,where,value,unit\n", "no header"),
    (HEADER + "dc_code,tt vin_dc=0.4,0.3,%\n", "fields"),
    (HEADER + "dc_code,tt vin_dc=0.4,low,%,layout\ndc_code,tt vin_dc=0.6,0.3,%,layout\n", "not a number"),
    (HEADER + "dc_code,tt vin_dc=0.4,nan,%,layout\ndc_code,tt vin_dc=0.6,0.3,%,layout\n", "not finite"),
    (HEADER + "dc_code,tt vin_dc=0.4,3,mV,layout\ndc_code,tt vin_dc=0.6,0.3,%,layout\n", "unit"),
    (HEADER + "dc_code,tt vin_dc=0.4 sample 3,0.3,%,layout\ndc_code,tt vin_dc=0.6,0.3,%,layout\n", "vin_dc point"),
    (HEADER + "dc_code,tt vdd=1.7 vin_dc=0.4,0.3,%,layout\ndc_code,tt vin_dc=0.6,0.3,%,layout\n", "vin_dc point"),
    (HEADER + "dc_code,tt,0.3,%,layout\n", "vin_dc point"),
    (HEADER + "dc_code,,0.3,%,layout\n", "no corner"),
    (HEADER + "dc_code,tt vin_dc=0.4,0.3,%,layout\n", "1 DC points"),
    (HEADER + "trim_residue,tt vin_dc=0.4,2.3,%,layout\npower,tt vin_dc=0.6,9.6,mW,layout\n", "0 DC points"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        plots.read_transfer(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_transfer(tmp_path / "values.csv")


# BLOCK FILES AND LIMITS

def test_corners_come_tt_first(tmp_path):
    for name in ("ss_hot", "tt", "ff_cold"):
        shutil.copy(BLOCKS / f"{name}.txt", tmp_path / f"{name}.txt")
    corners = plots.read_corners(tmp_path)
    assert list(corners) == ["tt", "ff_cold", "ss_hot"]
    assert corners["tt"][0] == tmp_path / "tt.txt"
    assert corners["ss_hot"][1].fs == 32e6


def test_corners_without_tt_fail(tmp_path):
    shutil.copy(BLOCKS / "ss_hot.txt", tmp_path / "ss_hot.txt")
    with pytest.raises(ValueError, match="no tt.txt"):
        plots.read_corners(tmp_path)


def test_garbled_corner_names_its_file(tmp_path):
    shutil.copy(BLOCKS / "tt.txt", tmp_path / "tt.txt")
    text = (BLOCKS / "ss_hot.txt").read_text()
    write(tmp_path, "\n".join(line for line in text.splitlines() if not line.startswith("summer_a1")), "ss_hot.txt")
    with pytest.raises(ValueError, match="ss_hot.txt: summer_a1: missing"):
        plots.read_corners(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no such folder"):
        plots.read_corners(tmp_path / "nowhere")


def test_limits_are_read_by_row(tmp_path):
    path = write(tmp_path, '[[spec]]\nname = "sndr"\nmin = 64\n\n[[spec]]\nname = "ntf_peak"\nmax = 3.5\n', "limits.toml")
    assert plots.read_limit(path, "sndr", "min") == 64.0
    assert plots.read_limit(path, "ntf_peak", "max") == 3.5
    with pytest.raises(ValueError, match="no max"):
        plots.read_limit(path, "sndr", "max")
    with pytest.raises(ValueError, match="0 rows"):
        plots.read_limit(path, "transfer", "max")


def test_project_limits_hold_the_rows_drawn():
    for name, key in (("sndr", "min"), ("ntf_peak", "max"), ("transfer", "max")):
        assert plots.read_limit(plots.LIMITS, name, key) > 0


# SPECTRUM SCALE

def test_sine_reads_its_level_in_dbfs():
    samples, tone = 4096, 101
    time = np.arange(samples)
    wave = 0.1 + 0.5 * np.sin(2 * np.pi * tone * time / samples + 0.3)
    dbfs = plots.spectrum_dbfs(wave)
    assert dbfs[tone] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert dbfs[tone + 1] == pytest.approx(20 * np.log10(0.25), abs=0.01)
    assert dbfs[tone + 5] < -200
    assert plots.spectrum_dbfs(2 * wave)[tone] == pytest.approx(0.0, abs=0.01)


# COMMAND

def run(tmp_path, capsys, *extra, values=CASE, blocks=BLOCKS, coefficients=FIRST_CUT):
    out = tmp_path / "plots"
    argv = ["--blocks-dir", str(blocks), "--values", str(values), "--out", str(out), *extra]
    if coefficients:
        argv += ["--coefficients", *coefficients]
    try:
        code = plots.main(argv)
    except SystemExit as stop:
        code, message = stop.code, str(stop.code)
    else:
        message = capsys.readouterr().err
    return code, message, out


@pytest.mark.parametrize("case", ["values", "blocks", "garbled", "negative", "short"])
def test_bad_input_draws_nothing(tmp_path, capsys, case):
    kwargs = {
        "values": {"values": tmp_path / "missing.csv"},
        "blocks": {"blocks": tmp_path},
        "garbled": {"coefficients": ["0.35667", "x", "0.22248"]},
        "negative": {"coefficients": ["0.35667", "-0.76896", "0.22248"]},
        "short": {"coefficients": ["0.35667", "0.76896"]},
    }[case]
    code, message, out = run(tmp_path, capsys, **kwargs)
    assert code != 0 and code is not None
    assert message.startswith("plots: ") and len(message.strip().splitlines()) == 1
    assert not out.exists()


def test_transfer_figure_names_its_inputs(tmp_path):
    path = tmp_path / "dc_transfer.png"
    plots.draw_transfer(plots.read_transfer(CASE), path, plots.source(CASE, plots.LIMITS), 1.0)
    with Image.open(path) as image:
        assert image.size == (640, 400)
        assert str(CASE) in image.text["Source"]
        assert str(plots.LIMITS) in image.text["Source"]
