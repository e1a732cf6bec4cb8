import numpy as np
import pytest

import dc_code_post

PERIOD = dc_code_post.PERIOD


def synthetic(counts, vin, delay=16.2e-9, vdd=1.8, step=0.1e-9):
    """A clock starting at 5 ns and a thermometer dout that takes counts[k] from delay after rise k."""
    time = np.arange(0, 5e-9 + len(counts) * PERIOD, step)
    phase = ((time - 5e-9) % PERIOD) / PERIOD
    clk = np.where((time >= 5e-9) & (phase < 0.5), vdd, 0.0)
    cycle = np.clip(np.floor((time - 5e-9 - delay) / PERIOD).astype(int), 0, len(counts) - 1)
    data = {"time": time, "clk": clk, "vin": np.full_like(time, vin)}
    for bit in range(7):
        data[f"dout{bit}"] = (np.array(counts)[cycle] > bit) * vdd
    return data


def pattern(mean, cycles=220):
    """Counts of two neighbouring codes whose average is mean."""
    low = int(np.floor(mean))
    share = mean - low
    return [low + (int((k + 1) * share) - int(k * share)) for k in range(cycles)]


def test_exact_code_gives_zero_error():
    counts = pattern(5.75)
    figures = dc_code_post.analyse(synthetic(counts, vin=dc_code_post.code_volts(5.75)), cycles=200)
    assert figures["mean_code"] == pytest.approx(5.75, abs=0.01)
    assert figures["error_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("offset", [0.030, -0.030])
def test_error_is_a_magnitude_for_either_sign(offset):
    true = dc_code_post.code_volts(5.75)
    figures = dc_code_post.analyse(synthetic(pattern(5.75), vin=true + offset), cycles=200)
    assert figures["error_pct"] == pytest.approx(abs(offset) / 1.6 * 100, abs=0.05)
    assert figures["error_pct"] > 1.0


def test_full_scale_is_0p8_volt_differential():
    assert dc_code_post.code_volts(7) == pytest.approx(0.8)
    assert dc_code_post.code_volts(0) == pytest.approx(-0.8)
    assert dc_code_post.code_volts(3.5) == pytest.approx(0.0)


def test_loop_delay_is_rise_to_dout_edge():
    figures = dc_code_post.analyse(synthetic(pattern(5.5), vin=0.4, delay=17.0e-9), cycles=200)
    assert figures["loop_delay_ns"] == pytest.approx(17.0, abs=0.15)


def test_uses_the_last_cycles_only():
    counts = [0] * 20 + pattern(5.5, 201)  # each rise samples the code decided one period before
    figures = dc_code_post.analyse(synthetic(counts, vin=0.4), cycles=200)
    assert figures["mean_code"] == pytest.approx(5.5, abs=0.02)


def test_constant_code_has_no_loop_delay():
    with pytest.raises(ValueError):
        dc_code_post.analyse(synthetic([5] * 220, vin=0.4), cycles=200)


def test_too_short_a_run_fails():
    with pytest.raises(ValueError):
        dc_code_post.analyse(synthetic(pattern(5.5, 150), vin=0.4), cycles=200)


def test_missing_column_fails():
    data = synthetic(pattern(5.5), vin=0.4)
    del data["dout3"]
    with pytest.raises(ValueError):
        dc_code_post.analyse(data, cycles=200)


def test_file_round_trip_and_garbled_file(tmp_path):
    data = synthetic(pattern(5.5), vin=0.4)
    path = tmp_path / "dc_code.dat"
    names = list(data)
    header = " ".join(name if name in ("time", "vin") else f"v({name})" for name in names)
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=header, comments="")
    assert dc_code_post.main([str(path)]) == 0
    path.write_text("time clk\n0 0\n1 x\n")
    assert dc_code_post.main([str(path)]) == 1
    assert dc_code_post.main([str(tmp_path / "absent.dat")]) == 1
