import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("offset_spread", ROOT / "doc" / "offset_spread.py")
offset_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_spread)


def test_offsets_in_comparator_order(tmp_path):
    log = tmp_path / "run.log"
    lines = [f"offset_mv_{k} = {value}" for k, value in zip((6, 0, 3, 1, 5, 2, 4), (6.5, -2, 0, 1, 5, 2.25, -4))]
    log.write_text("threshold_mv_0 = -219.2\n" + "\n".join(lines) + "\noffset_mv = 0\n")
    assert np.allclose(offset_spread.read_offsets(log), np.array([-2, 1, 2.25, 0, -4, 5, 6.5]) * 1e-3)


@pytest.mark.parametrize("text", ["", "offset_mv_0 = 1\noffset_mv_1 = 2\n", "offset_mv_0 = x\n"])
def test_missing_or_garbled_offsets_fail(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        offset_spread.read_offsets(log)


def offsets_log(path, values_mv):
    path.write_text("".join(f"offset_mv_{k} = {value}\n" for k, value in enumerate(values_mv)))
    return path


def test_each_sample_takes_the_place_of_the_model_runs_own_offsets(tmp_path, monkeypatch, capsys):
    from model.blocks import ideal, write_flat

    blocks = ideal()
    run = tmp_path / "model"
    run.mkdir()
    (run / "blocks.txt").write_text(write_flat(blocks))
    (run / "command.log").write_text("sndr_db = 70\nnode_scale_v = 0.25\n")
    own = [4, -3, 0, 2.5, -1, 6, -8]
    offsets_log(run / "comparator_offset.log", own)
    samples = [[-6, 1, 3, -2, 0, 2, 7], [0, 0, 0, 0, 0, 0, 0]]
    logs = [offsets_log(tmp_path / f"sample_{n}.log", values) for n, values in enumerate(samples)]

    seen = []

    def tones(sample, samples):
        seen.append(np.array(sample.thresholds))
        return [(45e3, 66.0 - len(seen)), (50e3, 60.0 + len(seen))]

    monkeypatch.setattr(offset_spread.figures, "tone_sndrs", tones)
    assert offset_spread.main([str(run), *map(str, logs), "--length", "1024"]) == 0
    for thresholds, values in zip(seen, samples):
        expected = np.array(blocks.thresholds) + (np.array(values) - np.array(own)) * 1e-3 / 0.25
        assert np.allclose(thresholds, expected)
    printed = capsys.readouterr().out
    assert "sndr_db_min = 61.000" in printed and "sndr_limit_db = 64" in printed and "below_limit = 2" in printed


def test_a_run_without_its_node_scale_fails(tmp_path):
    from model.blocks import ideal, write_flat

    run = tmp_path / "model"
    run.mkdir()
    (run / "blocks.txt").write_text(write_flat(ideal()))
    (run / "command.log").write_text("sndr_db = 70\n")
    offsets_log(run / "comparator_offset.log", [0] * 7)
    with pytest.raises(SystemExit):
        offset_spread.main([str(run), str(run / "comparator_offset.log")])
