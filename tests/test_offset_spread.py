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
