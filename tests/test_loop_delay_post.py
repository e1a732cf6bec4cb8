import numpy as np
import pytest

import loop_delay_post

PERIOD = loop_delay_post.PERIOD
FIRST_FALL = 2e-9
DECIDE = FIRST_FALL + 2.5 * PERIOD
STOP = DECIDE + 2 * PERIOD
VDD = 1.8


def clock(time):
    """The bench clock: high at the start, falling at FIRST_FALL + k T, stopped low after DECIDE + T/2."""
    phase = (time - FIRST_FALL) % PERIOD
    wave = np.where(phase < PERIOD / 2, 0.0, VDD)
    wave[time < FIRST_FALL] = VDD
    wave[time >= DECIDE + PERIOD / 2] = 0.0
    return wave


def run(stepped, latch, step=20e-12):
    """One run on its own time grid; latch(time from the deciding edge) is its latch input."""
    time = np.arange(0, STOP + step / 2, step)
    codes = {name: np.zeros_like(time) for name in ("t4", "u4")}
    if stepped:
        codes[stepped] = np.where(time > DECIDE + 1e-9, VDD, 0.0)
    return {"time": time, "clk": clock(time), **codes, "latch": latch(time - DECIDE)}


def runs(direct, main, drift=0.0):
    """The three runs, each step response added to a common baseline with integrator drift."""
    def baseline(s):
        return -0.085 + drift * s / PERIOD + 0.02 * np.exp(-np.clip(s + DECIDE, 0, None) / 5e-9)
    return {
        "none": run(None, baseline, step=17e-12),
        "direct": run("t4", lambda s: baseline(s) + direct(s)),
        "main": run("u4", lambda s: baseline(s) + main(s), step=23e-12),
    }


def delayed_step(delay, lag=0.0, height=0.06):
    def wave(s):
        late = np.clip(s - delay, 0, None)
        return height * ((s > delay) if lag == 0 else 1 - np.exp(-late / lag))
    return wave


def delayed_ramp(delay, lag=0.0, slope=0.15, curvature=0.0):
    """slope and curvature per period; a lag shifts the ramp's asymptote by the lag."""
    def wave(s):
        late = np.clip(s - delay, 0, None) / PERIOD
        settled = late if lag == 0 else late - lag / PERIOD * (1 - np.exp(-late * PERIOD / lag))
        return slope * settled + curvature * late ** 2
    return wave


def figures(direct, main, drift=0.0):
    return loop_delay_post.analyse(runs(direct, main, drift))


def test_pure_delays():
    result = figures(delayed_step(0.53 * PERIOD), delayed_ramp(0.71 * PERIOD))
    assert result["direct_delay_t"] == pytest.approx(0.53, abs=0.002)
    assert result["main_delay_t"] == pytest.approx(0.71, abs=0.002)


def test_delay_plus_first_order_lag():
    result = figures(delayed_step(0.51 * PERIOD, lag=1.5e-9), delayed_ramp(0.6 * PERIOD, lag=2e-9))
    assert result["direct_delay_t"] == pytest.approx(0.51 + 1.5e-9 / PERIOD, abs=0.002)
    assert result["main_delay_t"] == pytest.approx(0.6 + 2e-9 / PERIOD, abs=0.003)


def test_ramp_with_second_integrator_curvature():
    result = figures(delayed_step(0.55 * PERIOD), delayed_ramp(0.68 * PERIOD, curvature=0.11 * 0.15 / 0.77))
    assert result["main_delay_t"] == pytest.approx(0.68, abs=0.002)


@pytest.mark.parametrize("sign", [1, -1])
def test_either_sign_and_drift_cancel(sign):
    result = figures(delayed_step(0.56 * PERIOD, lag=1e-9, height=sign * 0.05),
                     delayed_ramp(0.74 * PERIOD, slope=sign * 0.1), drift=0.01)
    assert result["direct_delay_t"] == pytest.approx(0.56 + 1e-9 / PERIOD, abs=0.002)
    assert result["main_delay_t"] == pytest.approx(0.74, abs=0.002)


def test_unsettled_direct_response_fails():
    with pytest.raises(ValueError, match="settled"):
        figures(delayed_step(0.5 * PERIOD, lag=20e-9), delayed_ramp(0.7 * PERIOD))


def test_a_step_in_the_run_without_one_fails():
    data = runs(delayed_step(0.55 * PERIOD), delayed_ramp(0.7 * PERIOD))
    data["none"] = data["direct"]
    with pytest.raises(ValueError, match="moves"):
        loop_delay_post.analyse(data)


def test_missing_column_fails():
    data = runs(delayed_step(0.55 * PERIOD), delayed_ramp(0.7 * PERIOD))
    del data["main"]["latch"]
    with pytest.raises(ValueError, match="latch"):
        loop_delay_post.analyse(data)


def write(folder, data):
    for name, columns in data.items():
        header = " ".join(key if key in ("time", "latch") else f"v({key})" for key in columns)
        np.savetxt(folder / f"loop_delay_{name}.dat", np.column_stack(list(columns.values())),
                   header=header, comments="")


def test_files_round_trip(tmp_path, capsys):
    write(tmp_path, runs(delayed_step(0.55 * PERIOD), delayed_ramp(0.7 * PERIOD)))
    assert loop_delay_post.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["direct_delay_t"]) == pytest.approx(0.55, abs=0.002)
    assert float(printed["main_delay_t"]) == pytest.approx(0.7, abs=0.002)


def test_garbled_or_missing_file_fails(tmp_path):
    write(tmp_path, runs(delayed_step(0.55 * PERIOD), delayed_ramp(0.7 * PERIOD)))
    (tmp_path / "loop_delay_main.dat").write_text("time v(clk) v(t4) v(u4) latch\n0 0 0 0 x\n")
    assert loop_delay_post.main([str(tmp_path)]) == 1
    (tmp_path / "loop_delay_main.dat").unlink()
    assert loop_delay_post.main([str(tmp_path)]) == 1
