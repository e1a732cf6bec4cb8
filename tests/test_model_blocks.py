import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np
import pytest
import scipy.optimize
import scipy.signal

import agreement
import model_blocks
from model.blocks import from_flat, ideal

TWO_PI = 2 * np.pi
PERIOD = model_blocks.PERIOD
FIT_BAND = model_blocks.FIT_BAND

# ngspice sweeps of the block decks
INPUT_GRID = 1e4 * 10 ** (np.arange(45) / 10)  # ac dec 10 10k 300meg
NOISE_GRID = 1e4 * 10 ** (np.arange(11) / 5)  # noise dec 5 10k 1meg
SUMMER_GRID = 1e4 * 10 ** (np.arange(55) / 10)  # ac dec 10 10k 3g

# model_timing clock
VDD = 1.8
RAMP = 0.2e-9
FIRST_FALL = 2e-9
RISE = FIRST_FALL + 3e-9
FALL = RISE + PERIOD / 2
STOP = 22.7e-9
FINE_STEP = 0.25e-12
SAMPLE = 0.12e-9

# synthetic corner
R1, C1 = 20e3, 1.56e-12
INT1 = {"unity_hz": 1 / (TWO_PI * R1 * C1), "leak_hz": 5e3, "pair_hz": 150e6, "q": 0.7, "zero_hz": 600e6}
INT2 = {"unity_hz": 4.2e6, "leak_hz": 8e3, "pair_hz": 120e6, "q": 0.6}
NODE_GAINS = (0.42526, 0.2423, 0.07005, -2248.5)  # u, x1, x2 in V/V, direct in V/A
NODE_POLE_HZ = 400e6
PREAMP_POLE_HZ = 900e6
PREAMP_GAIN = 3.0
LADDER_MV = (-217.05, -145.1, -72.0, 0.3, 72.6, 144.2, 217.05)  # mean spacing 72.35 mV
OFFSET_MV = (1.2, -0.8, 2.1, -1.5, 0.4, 0.9, -2.0)
UNIT_ERRORS = (0.010, -0.020, 0.005, 0.0, 0.015, -0.012, 0.002)  # mean zero
MAIN_UNIT_UA = 5.7
DIRECT_UNIT_UA = 5.62
MAIN_STEP = (0.30e-9, 0.0)  # delay after the falling edge, settling time constant
DIRECT_STEP = (0.18e-9, 0.09e-9)
NOISE_WHITE = (9e-9) ** 2
NOISE_CORNER_HZ = 20e3


# WAVEFORMS

def integrator(frequency, unity_hz, leak_hz, pair_hz=None, q=0.7, zero_hz=None):
    """2 pi unity_hz / (s + leak) with an optional complex pair and a zero; a negative zero_hz lies in the RHP."""
    s = 1j * TWO_PI * frequency
    response = TWO_PI * unity_hz / (s + TWO_PI * leak_hz)
    if pair_hz:
        response = response / (1 + s / (TWO_PI * pair_hz * q) + (s / (TWO_PI * pair_hz)) ** 2)
    if zero_hz:
        response = response * (1 + s / (TWO_PI * zero_hz))
    return response


def lag(frequency, gain, pole_hz):
    return gain / (1 + 1j * frequency / pole_hz)


def zpk_response(zeros, poles, gain, frequency):
    return scipy.signal.freqs_zpk(zeros, poles, gain, TWO_PI * frequency)[1]


def unity_gain_hz(response):
    return scipy.optimize.brentq(lambda f: np.log(abs(response(np.array([f]))[0])), 1e5, 1e8, xtol=1)


def logic(time, edges):
    """0 to VDD, high at the start and toggling at each edge through a linear ramp centred on it."""
    wave = np.full_like(time, VDD)
    for index, edge in enumerate(edges):
        wave += (-VDD if index % 2 == 0 else VDD) * np.clip((time - edge) / RAMP + 0.5, 0, 1)
    return wave


def settling(time, start, tau, low, high):
    """low until start, then high at once (tau zero) or through an exponential."""
    if tau == 0:
        return np.where(time >= start, high, low)
    return low + (high - low) * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def timing_rows(main=MAIN_STEP, direct=DIRECT_STEP, sample=SAMPLE, time=None):
    """Columns of model_timing.dat: t, clk, ckb, main current, direct current."""
    if time is None:
        time = np.arange(0, STOP, FINE_STEP)
    clock = logic(time, (FIRST_FALL, RISE, FALL))
    comparator_clock = VDD - logic(time, (FIRST_FALL + sample, RISE + sample, FALL + sample))
    main_current = settling(time, FALL + main[0], main[1], 41e-6, 46.7e-6)
    direct_current = settling(time, FALL + direct[0], direct[1], -12e-6, -17.62e-6)
    return np.column_stack([time, clock, comparator_clock, main_current, direct_current])


def expected_delay(step, sample=SAMPLE):
    """From the comparators' sampling edge to the centroid of the DAC step."""
    return FALL + step[0] + step[1] - RISE - sample


def complex_columns(*values):
    return [part for value in values for part in (value.real, value.imag)]


def synthetic_raw(int1_zero_hz=INT1["zero_hz"]):
    """What model_blocks.simulate returns for the synthetic corner."""
    h1 = integrator(INPUT_GRID, **{**INT1, "zero_hz": int1_zero_hz})
    h2 = integrator(INPUT_GRID, **INT2)
    u = np.ones_like(INPUT_GRID) + 0j
    dac_x1 = -R1 * h1
    gain = abs(integrator(NOISE_GRID, **{**INT1, "zero_hz": int1_zero_hz}))
    node_lag = lag(SUMMER_GRID, 1.0, NODE_POLE_HZ)
    preamp = lag(SUMMER_GRID, PREAMP_GAIN, PREAMP_POLE_HZ)
    summer = []
    for node_gain in NODE_GAINS:
        node = node_gain * node_lag
        summer.append(np.column_stack([SUMMER_GRID, *complex_columns(node, -node * preamp)]))
    return {
        "trim_code": 3.0,
        "ugf_error_pct": 0.4,
        "input": np.column_stack([INPUT_GRID, *complex_columns(h1 * u, h2 * h1 * u, u)]),
        "dac": np.column_stack([INPUT_GRID, *complex_columns(dac_x1, dac_x1 * h2)]),
        "noise": np.column_stack([NOISE_GRID, np.sqrt(NOISE_WHITE * (1 + NOISE_CORNER_HZ / NOISE_GRID)) * gain]),
        "direct_unit_ua": DIRECT_UNIT_UA,
        "ladder_mv": list(LADDER_MV),
        "summer": summer,
        "timing": timing_rows(),
        "main_unit_ua": [MAIN_UNIT_UA * (1 + error) for error in UNIT_ERRORS],
        "comparator_mv": [threshold + offset for threshold, offset in zip(LADDER_MV, OFFSET_MV)],
        "opamp1_noise_share": 0.2,
        "main_transition_error": 5e-5,
    }


def reduce(raw, mismatch=False):
    """Block figures as the model and agreement benches take them: reduced, then read by from_flat."""
    flat, side = model_blocks.figures(raw, mismatch)
    return from_flat(flat), flat, side


# INTEGRATOR FIT

@pytest.mark.parametrize("shape", [
    INT1,
    INT2,
    {"unity_hz": 5e6, "leak_hz": 5e3, "pair_hz": 150e6, "q": 0.7, "zero_hz": -600e6},
], ids=["lhp_zero", "no_zero", "rhp_zero"])
def test_integrator_fit_reproduces_the_response(shape):
    measured = integrator(INPUT_GRID, **shape)
    zeros, poles, gain, _ = model_blocks.fit_integrator(INPUT_GRID, measured)

    band = (INPUT_GRID >= FIT_BAND[0]) & (INPUT_GRID <= FIT_BAND[1])
    fitted = zpk_response(zeros, poles, gain, INPUT_GRID[band])
    assert np.max(np.abs(fitted / measured[band] - 1)) < 0.01

    assert unity_gain_hz(lambda f: zpk_response(zeros, poles, gain, f)) == pytest.approx(
        unity_gain_hz(lambda f: integrator(f, **shape)), rel=0.01)
    assert min(poles, key=abs) == pytest.approx(-TWO_PI * shape["leak_hz"], rel=0.01)
    assert all(np.real(pole) < 0 for pole in poles)


def test_integrator_fit_finds_the_zero_in_its_half_plane():
    for zero_hz in (600e6, -600e6):
        shape = {**INT1, "zero_hz": zero_hz}
        zeros, _, _, _ = model_blocks.fit_integrator(INPUT_GRID, integrator(INPUT_GRID, **shape))
        assert len(zeros) == 1
        assert zeros[0] == pytest.approx(-TWO_PI * zero_hz, rel=0.01)


def test_integrator_fit_rejects_a_flat_response():
    with pytest.raises(ValueError):
        model_blocks.fit_integrator(INPUT_GRID, np.full(INPUT_GRID.size, 0.8 + 0j))


def test_integrator_fit_takes_a_single_pole_integrator():
    measured = integrator(INPUT_GRID, INT1["unity_hz"], 5e3)
    zeros, poles, gain, _ = model_blocks.fit_integrator(INPUT_GRID, measured)
    band = (INPUT_GRID >= FIT_BAND[0]) & (INPUT_GRID <= FIT_BAND[1])
    assert np.max(np.abs(zpk_response(zeros, poles, gain, INPUT_GRID[band]) / measured[band] - 1)) < 0.01


def test_integrator_fit_recovers_known_roots():
    # shaped as integrator2 reads at tt: a leak, a pair above the band and a right-half-plane zero
    leak = -TWO_PI * 8e3
    pair = TWO_PI * 300e6 * np.exp(1j * np.radians(145))
    zero = TWO_PI * 250e6
    gain = -TWO_PI * 5.6e6 * abs(pair) ** 2 / zero
    measured = zpk_response([zero], [leak, pair, pair.conjugate()], gain, INPUT_GRID)

    zeros, poles, fitted_gain, error = model_blocks.fit_integrator(INPUT_GRID, measured)
    assert zeros == pytest.approx([zero], rel=0.01)
    assert sorted(poles, key=lambda pole: (abs(pole), pole.imag)) == pytest.approx(
        [leak, pair.conjugate(), pair], rel=0.01)
    assert fitted_gain == pytest.approx(gain, rel=0.01)
    assert error < 1e-3


@pytest.mark.parametrize("leak_share, integrates", [(0.67, True), (0.93, True), (1.33, False), (2.0, False)])
def test_integrator_fit_needs_the_leak_below_the_band(leak_share, integrates):
    leak_hz = leak_share * FIT_BAND[0]
    measured = integrator(INPUT_GRID, 5e6, leak_hz)
    if integrates:
        _, poles, _, _ = model_blocks.fit_integrator(INPUT_GRID, measured)
        assert min(poles, key=abs) == pytest.approx(-TWO_PI * leak_hz, rel=0.01)
    else:
        with pytest.raises(ValueError, match="no integration"):
            model_blocks.fit_integrator(INPUT_GRID, measured)


@pytest.mark.parametrize("response", [
    lag(INPUT_GRID, 0.44, 20e6),
    -integrator(INPUT_GRID, **INT2),
    integrator(INPUT_GRID, **INT2) * integrator(INPUT_GRID, 1e6, 5e3),
], ids=["railed_op_amp", "inverted", "two_integrators"])
def test_integrator_fit_rejects_a_response_that_does_not_integrate(response):
    with pytest.raises(ValueError, match="no integration"):
        model_blocks.fit_integrator(INPUT_GRID, response)


# LAG FIT

def test_lag_fit_returns_gain_and_pole():
    gain, pole = model_blocks.fit_lag(SUMMER_GRID, lag(SUMMER_GRID, 0.425, 200e6))
    assert gain == pytest.approx(0.425, rel=0.01)
    assert pole == pytest.approx(TWO_PI * 200e6, rel=0.01)


def test_lag_fit_reads_a_doubled_pole_as_double():
    _, low = model_blocks.fit_lag(SUMMER_GRID, lag(SUMMER_GRID, 2.5, 200e6))
    _, high = model_blocks.fit_lag(SUMMER_GRID, lag(SUMMER_GRID, 2.5, 400e6))
    assert high / low == pytest.approx(2.0, rel=0.01)


def test_lag_fit_rejects_an_inverted_response():
    with pytest.raises(ValueError):
        model_blocks.fit_lag(SUMMER_GRID, lag(SUMMER_GRID, -0.425, 200e6))


# STEP CENTROID

@pytest.mark.parametrize("low, high", [(41e-6, 46.7e-6), (-12e-6, -17.7e-6)])
def test_centroid_of_an_ideal_step(low, high):
    time = np.arange(0, 24e-9, FINE_STEP)
    current = settling(time, 20e-9 + 0.35e-9, 0.0, low, high)
    assert model_blocks.step_centroid(time, current, 20e-9) == pytest.approx(20.35e-9, abs=1e-12)


@pytest.mark.parametrize("low, high", [(41e-6, 46.7e-6), (-12e-6, -17.7e-6)])
def test_centroid_of_exponential_settling_is_delay_plus_tau(low, high):
    time = np.arange(0, 24e-9, FINE_STEP)
    current = settling(time, 20e-9 + 0.2e-9, 0.15e-9, low, high)
    assert model_blocks.step_centroid(time, current, 20e-9) == pytest.approx(20.35e-9, abs=1e-12)


@pytest.mark.parametrize("height", [0.0, 0.5e-6])
def test_centroid_needs_a_step(height):
    time = np.arange(0, 24e-9, FINE_STEP)
    with pytest.raises(ValueError):
        model_blocks.step_centroid(time, settling(time, 20.3e-9, 0.0, 41e-6, 41e-6 + height), 20e-9)


def test_centroid_needs_the_record_before_the_edge():
    time = np.arange(19.6e-9, 24e-9, FINE_STEP)
    with pytest.raises(ValueError):
        model_blocks.step_centroid(time, settling(time, 20.3e-9, 0.0, 41e-6, 46.7e-6), 20e-9)


# TIMING

@pytest.mark.parametrize("main, direct", [
    ((0.30e-9, 0.0), (0.18e-9, 0.09e-9)),
    ((0.18e-9, 0.09e-9), (0.30e-9, 0.0)),
], ids=["main_later", "direct_later"])
def test_timing_reads_each_dac_from_its_own_column(main, direct):
    delays = model_blocks.timing(timing_rows(main, direct))
    assert delays["sample_s"] == pytest.approx(SAMPLE, abs=1e-12)
    assert delays["main_delay_s"] == pytest.approx(expected_delay(main), abs=1e-12)
    assert delays["direct_delay_s"] == pytest.approx(expected_delay(direct), abs=1e-12)


def test_timing_counts_from_the_comparator_edge():
    early = model_blocks.timing(timing_rows(sample=0.12e-9))
    late = model_blocks.timing(timing_rows(sample=0.40e-9))
    assert late["sample_s"] - early["sample_s"] == pytest.approx(0.28e-9, abs=1e-12)
    assert early["main_delay_s"] - late["main_delay_s"] == pytest.approx(0.28e-9, abs=1e-12)


@pytest.mark.parametrize("column", [3, 4], ids=["main", "direct"])
def test_timing_needs_a_stepping_current(column):
    rows = timing_rows()
    rows[:, column] = rows[0, column]
    with pytest.raises(ValueError):
        model_blocks.timing(rows)


@pytest.mark.parametrize("column", [1, 2], ids=["clk", "ckb"])
def test_timing_needs_clock_edges(column):
    rows = timing_rows()
    rows[:, column] = VDD
    with pytest.raises(ValueError):
        model_blocks.timing(rows)


def test_timing_rejects_a_run_that_stops_before_the_falling_edge():
    rows = timing_rows()
    with pytest.raises(ValueError):
        model_blocks.timing(rows[rows[:, 0] < FALL - 1e-9])


def test_centroid_on_the_timestep_of_the_bench():
    # the first timepoint after edge - 1 ns lies 15 ps beyond it
    step = 20e-12
    time = np.arange((FALL - 1e-9 + 15e-12) % step, STOP, step)
    main = (0.25e-9, 0.1e-9)
    delays = model_blocks.timing(timing_rows(main=main, time=time))
    assert delays["main_delay_s"] == pytest.approx(expected_delay(main), abs=1e-12)
    assert delays["direct_delay_s"] == pytest.approx(expected_delay(DIRECT_STEP), abs=1e-12)


# NOISE FIT

def test_noise_fit_returns_white_level_and_corner():
    white, corner = model_blocks.noise_fit(NOISE_GRID, NOISE_WHITE * (1 + NOISE_CORNER_HZ / NOISE_GRID))
    assert white == pytest.approx(NOISE_WHITE, rel=0.01)
    assert corner == pytest.approx(NOISE_CORNER_HZ, rel=0.01)


def test_noise_fit_doubles_the_white_level_of_a_doubled_density():
    density = NOISE_WHITE * (1 + NOISE_CORNER_HZ / NOISE_GRID)
    single, corner = model_blocks.noise_fit(NOISE_GRID, density)
    double, same_corner = model_blocks.noise_fit(NOISE_GRID, 2 * density)
    assert double / single == pytest.approx(2.0, rel=0.01)
    assert same_corner == pytest.approx(corner, rel=0.01)


def test_noise_fit_needs_a_white_level():
    with pytest.raises(ValueError):
        model_blocks.noise_fit(NOISE_GRID, NOISE_WHITE * (1e4 / NOISE_GRID - 0.5))


# SIGN AND FLATNESS

@pytest.mark.parametrize("degrees, expect_inverted, passes", [
    (180, True, True),
    (-179, True, True),
    (175, True, True),
    (180, False, False),
    (0, False, True),
    (-6, False, True),
    (0, True, False),
    (20, False, False),
    (160, True, False),
])
def test_inverted_checks_the_sign(degrees, expect_inverted, passes):
    value = 0.3 * np.exp(1j * np.radians(degrees))
    if passes:
        assert model_blocks.inverted("gain", value, expect_inverted) == pytest.approx(0.3)
    else:
        with pytest.raises(ValueError):
            model_blocks.inverted("gain", value, expect_inverted)


def test_low_frequency_returns_the_mean_of_a_flat_response():
    response = np.full(INPUT_GRID.size, -0.35 + 0.01j)
    response[INPUT_GRID > 1e6] *= 0.5
    assert model_blocks.low_frequency(INPUT_GRID, response) == pytest.approx(-0.35 + 0.01j)


def test_low_frequency_rejects_a_response_that_varies():
    response = 0.35 * (1 + 0.05 * (INPUT_GRID <= 50e3))
    with pytest.raises(ValueError):
        model_blocks.low_frequency(INPUT_GRID, response + 0j)


# MISMATCH HEADER

HEADER = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n"


def test_mismatch_header_switches_mismatch_on_with_the_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    folder = tmp_path / "run"
    folder.mkdir()
    written = Path(model_blocks.mismatch_header(header, folder, 7))
    assert written.parent == folder
    lines = written.read_text().splitlines()
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".param MC_PR_SWITCH=0" in lines
    assert ".option seed=7 reltol=1e-4" in lines
    assert not any("seed=1 " in line or "MC_MM_SWITCH=0" in line for line in lines)
    assert header.read_text() == HEADER


def test_mismatch_header_needs_the_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n")
    with pytest.raises(ValueError):
        model_blocks.mismatch_header(header, tmp_path, 7)


def test_mismatch_header_adds_a_seed_line_of_its_own(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param MC_MM_SWITCH=0")
    lines = Path(model_blocks.mismatch_header(header, tmp_path, 7)).read_text().splitlines()
    assert lines == [".temp 27", ".param MC_MM_SWITCH=1", ".option seed=7"]


def test_mismatch_header_takes_a_sample_header_with_the_sample_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1", "seed=3"))
    lines = Path(model_blocks.mismatch_header(header, tmp_path, 3)).read_text().splitlines()
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".option seed=3 reltol=1e-4" in lines


def test_nominal_header_switches_mismatch_off(tmp_path):
    header = tmp_path / "header.spice"
    sampled = HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1", "seed=4")
    header.write_text(sampled)
    folder = tmp_path / "run"
    folder.mkdir()
    written = Path(model_blocks.nominal_header(header, folder))
    assert written.parent == folder
    assert written.read_text() == sampled.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    assert header.read_text() == sampled


def test_nominal_header_needs_the_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_PR_SWITCH=0\n.option seed=4\n")
    with pytest.raises(ValueError):
        model_blocks.nominal_header(header, tmp_path)


# COLUMN FILES

def write_columns(path, rows):
    path.write_text("frequency a b\n" + "".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))
    return path


def test_read_columns_returns_the_rows(tmp_path):
    rows = np.arange(18.0).reshape(6, 3) - 4.5
    assert np.array_equal(model_blocks.read_columns(write_columns(tmp_path / "good.dat", rows), 3), rows)


def test_read_columns_needs_the_file(tmp_path):
    with pytest.raises(OSError):
        model_blocks.read_columns(tmp_path / "missing.dat", 3)


@pytest.mark.parametrize("rows, count", [
    (np.ones((6, 4)), 3),
    (np.ones((6, 2)), 3),
    (np.ones((4, 3)), 3),
    (np.zeros((0, 3)), 3),
], ids=["extra_column", "missing_column", "four_rows", "no_rows"])
def test_read_columns_rejects_the_wrong_shape(tmp_path, rows, count):
    with pytest.raises(ValueError):
        model_blocks.read_columns(write_columns(tmp_path / "bad.dat", rows), count)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_read_columns_rejects_values_that_are_not_finite(tmp_path, value):
    rows = np.ones((6, 3))
    rows[3, 1] = value
    with pytest.raises(ValueError):
        model_blocks.read_columns(write_columns(tmp_path / "bad.dat", rows), 3)


# BLOCK FIGURES

SCALE_V = 3.5 * 0.07235


def test_block_figures_give_the_integrators_back():
    blocks, flat, side = reduce(synthetic_raw())
    band = (INPUT_GRID >= FIT_BAND[0]) & (INPUT_GRID <= FIT_BAND[1])
    for name, shape in (("int1", INT1), ("int2", INT2)):
        zpk = getattr(blocks, name)
        fitted = zpk_response(zpk.zeros, zpk.poles, zpk.gain, INPUT_GRID[band])
        assert np.max(np.abs(fitted / integrator(INPUT_GRID[band], **shape) - 1)) < 0.01, name
    assert (flat["int1_zero_count"], flat["int1_pole_count"]) == (1, 3)
    assert (flat["int2_zero_count"], flat["int2_pole_count"]) == (0, 3)
    assert flat["int1_pole0"] == pytest.approx(-TWO_PI * 5e3, rel=0.01)
    assert flat["int2_pole0"] == pytest.approx(-TWO_PI * 8e3, rel=0.01)
    assert side["int1_fit_error"] < 0.01 and side["int2_fit_error"] < 0.01


def test_block_figures_give_the_main_dac():
    _, flat, side = reduce(synthetic_raw())
    assert flat["int1_dac_gain"] == pytest.approx(20e3 * 7 * 5.7e-6 / 0.8, rel=1e-3)
    for k, error in enumerate(UNIT_ERRORS):
        assert flat[f"main_unit{k}"] == pytest.approx(error, abs=1e-9)
    assert side["main_unit_ua"] == pytest.approx(5.7, rel=1e-9)


def test_block_figures_give_the_summing_node():
    _, flat, side = reduce(synthetic_raw())
    assert side["node_scale_v"] == pytest.approx(SCALE_V, rel=1e-9)
    assert flat["summer_b"] == pytest.approx(0.42526 * 0.8 / (3.5 * 0.07235), rel=1e-3)
    assert flat["summer_a1"] == pytest.approx(0.2423 * 0.8 / (3.5 * 0.07235), rel=1e-3)
    assert flat["summer_a2"] == pytest.approx(0.07005 * 0.8 / (3.5 * 0.07235), rel=1e-3)
    assert flat["summer_k0"] == pytest.approx(2248.5 * 7 * 5.62e-6 / (3.5 * 0.07235), rel=1e-3)
    assert flat["summer_pole0"] == pytest.approx(TWO_PI * NODE_POLE_HZ, rel=0.01)
    assert flat["preamp_pole0"] == pytest.approx(TWO_PI * PREAMP_POLE_HZ, rel=0.01)


@pytest.mark.parametrize("mismatch", [False, True])
def test_block_figures_give_the_thresholds(mismatch):
    blocks, _, _ = reduce(synthetic_raw(), mismatch)
    at_latch = np.add(LADDER_MV, OFFSET_MV) if mismatch else np.array(LADDER_MV)
    assert blocks.thresholds == pytest.approx(at_latch * 1e-3 / SCALE_V, rel=1e-9)
    assert blocks.thresholds[0] == pytest.approx((-217.05 + 1.2) / (3.5 * 72.35) if mismatch else -6 / 7, rel=1e-9)
    assert blocks.direct_units == (0.0,) * 7


def test_block_figures_give_the_delays():
    blocks, _, side = reduce(synthetic_raw())
    assert blocks.main_delay_s == pytest.approx(PERIOD / 2 + 0.30e-9 - SAMPLE, abs=1e-12)
    assert blocks.direct_delay_s == pytest.approx(PERIOD / 2 + 0.18e-9 + 0.09e-9 - SAMPLE, abs=1e-12)
    assert side["sample_t"] == pytest.approx(SAMPLE / PERIOD, abs=1e-12 / PERIOD)


def test_block_figures_give_the_input_noise():
    blocks, _, side = reduce(synthetic_raw())
    assert blocks.input_noise_psd == pytest.approx(NOISE_WHITE, rel=0.01)
    assert blocks.input_noise_corner_hz == pytest.approx(NOISE_CORNER_HZ, rel=0.01)
    assert side["input_noise_nv"] == pytest.approx(9.0, rel=0.01)


def test_block_figures_take_a_right_half_plane_zero():
    blocks, flat, _ = reduce(synthetic_raw(int1_zero_hz=-600e6))
    assert flat["int1_gain"] < 0
    assert blocks.int1.zeros[0] == pytest.approx(TWO_PI * 600e6, rel=0.01)
    band = (INPUT_GRID >= FIT_BAND[0]) & (INPUT_GRID <= FIT_BAND[1])
    fitted = zpk_response(blocks.int1.zeros, blocks.int1.poles, blocks.int1.gain, INPUT_GRID[band])
    measured = integrator(INPUT_GRID[band], **{**INT1, "zero_hz": -600e6})
    assert np.max(np.abs(fitted / measured - 1)) < 0.01


def railed(raw, name):
    """The replica with one op-amp railed: its output follows its input through the passive network."""
    passive = lag(INPUT_GRID, 0.44, 20e6)
    if name == "int1":
        output = model_blocks.complex_column(raw["input"], 5) * passive
        raw["input"][:, 1], raw["input"][:, 2] = output.real, output.imag
    else:
        output = model_blocks.complex_column(raw["dac"], 1) * passive
        raw["dac"][:, 3], raw["dac"][:, 4] = output.real, output.imag


@pytest.mark.parametrize("name", ["int1", "int2"])
def test_block_figures_name_an_integrator_that_does_not_integrate(name):
    raw = synthetic_raw()
    railed(raw, name)
    with pytest.raises(ValueError, match=f"^{name}: no integration"):
        reduce(raw)


# GARBLED BLOCK RESULTS

def put_nan(array, column):
    array[:, column] = np.nan


def negate(array, columns):
    array[:, columns] = -array[:, columns]


GARBLED = {
    "input_nan": lambda raw: put_nan(raw["input"], 1),
    "dac_nan": lambda raw: put_nan(raw["dac"], 2),
    "noise_nan": lambda raw: put_nan(raw["noise"], 1),
    "summer_x1_nan": lambda raw: put_nan(raw["summer"][1], 1),
    "timing_main_nan": lambda raw: put_nan(raw["timing"], 3),
    "ladder_falls": lambda raw: raw.update(ladder_mv=list(LADDER_MV[::-1])),
    "ladder_out_of_order": lambda raw: raw.update(ladder_mv=[-217.05, -145.1, 0.3, -72.0, 72.6, 144.2, 217.05]),
    "unit_without_current": lambda raw: raw.update(main_unit_ua=[5.7, 5.7, 5.7, 5.7, 0.0, 5.7, 5.7]),
    "u_inverted": lambda raw: negate(raw["summer"][0], slice(1, 5)),
    "direct_not_inverted": lambda raw: negate(raw["summer"][3], slice(1, 3)),
    "latch_not_inverted": lambda raw: negate(raw["summer"][0], slice(3, 5)),
    "noise_share_above_one": lambda raw: raw.update(opamp1_noise_share=1.2),
    "noise_share_nan": lambda raw: raw.update(opamp1_noise_share=float("nan")),
    "transition_error_nan": lambda raw: raw.update(main_transition_error=float("nan")),
    "transition_error_not_small": lambda raw: raw.update(main_transition_error=0.3),
}


@pytest.mark.parametrize("name", GARBLED)
def test_block_figures_reject_garbled_results(name):
    raw = synthetic_raw()
    GARBLED[name](raw)
    with pytest.raises(ValueError):
        reduce(raw)


def test_block_figures_reject_comparators_out_of_order():
    raw = synthetic_raw()
    raw["comparator_mv"][3], raw["comparator_mv"][4] = raw["comparator_mv"][4], raw["comparator_mv"][3]
    reduce(raw, mismatch=False)
    with pytest.raises(ValueError):
        reduce(raw, mismatch=True)


@pytest.mark.parametrize("key", [
    "trim_code", "ugf_error_pct", "input", "dac", "noise", "direct_unit_ua", "ladder_mv", "summer", "timing",
    "main_unit_ua", "comparator_mv", "opamp1_noise_share", "main_transition_error",
])
def test_block_figures_need_every_result(key):
    raw = synthetic_raw()
    del raw[key]
    with pytest.raises(KeyError):
        reduce(raw, mismatch=True)


# OPAMP1'S NOISE SHARE

# ngspice's integrated noise listing: the total, each device and each of its sources
NOISE_LISTING = """inoise_total = 5.000000000e-06
onoise_total = 1.0e-03
onoise_total.m.xcore.x7.msky130_fd_pr__pfet_01v8_lvt = 6.000000000e-04
inoise_total.m.xcore.x7.msky130_fd_pr__pfet_01v8_lvt = 3.000000000e-06
inoise_total.m.xcore.x7.msky130_fd_pr__pfet_01v8_lvt.id = 2.900000000e-06
inoise_total.m.xcore.x7.msky130_fd_pr__pfet_01v8_lvt.1overf = 7.000000000e-07
inoise_total.m.xdacp1.msky130_fd_pr__nfet_01v8 = 2.000000000e-06
inoise_total.m.xdacp1.msky130_fd_pr__nfet_01v8.id = 2.000000000e-06
inoise_total_r.xcore.x9.x0.rbody = 2.000000000e-06
inoise_total_r.xcore.x9.x0.rbody_thermal = 2.000000000e-06
inoise_total_r.xcore.x9.x0.rbody_1overf = 0.000000000e+00
inoise_total_r.xcore.x9.x0.rhead = 1.000000000e-06
inoise_total_r.xcore.x9.x0.rhead_thermal = 1.000000000e-06
inoise_total_r.xcore.x11.x0.rbody = 1.000000000e-06
inoise_total_r.xcore.x11.x0.rbody_thermal = 1.000000000e-06
inoise_total_rsum_inp = 2.449489743e-06
inoise_total_rsum_inp_thermal = 2.449489743e-06
inoise_total_rsum_inp_1overf = 0.000000000e+00
"""

# a flat core as extraction leaves it: opamp1's pins, one internal opamp1 net and a resistor chain
# whose middle net has no name; the input resistor touches only the core's pins and an unnamed net
FLAT_CORE = """.subckt integrator1_dac inp inn aop aon outp outn vgp vgn vcmo ib avdd avss
X7 xamp_x1p vgp xamp_tail avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5
X8 aop ib avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
X9 net_1_2 aop avss sky130_fd_pr__res_high_po_1p41 l=20.5
X10 net_1_2 net_2_3 avss sky130_fd_pr__res_high_po_1p41 l=20.5
X14 net_2_3 xamp_cms avss sky130_fd_pr__res_high_po_1p41 l=20.5
X11 net_3_4 inp avss sky130_fd_pr__res_high_po_1p41 l=20.5
X12 net_3_4 vgp avss sky130_fd_pr__res_high_po_1p41 l=20.5
X13 outp vgp
+ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C1 xamp_x1p avss 1f
.ends
"""

HIERARCHICAL_CORE = """.subckt integrator1_dac inp inn aop aon outp outn vgp vgn vcmo ib avdd avss
xamp vgp vgn aop aon vcmo ib avdd avss opamp1
xnet inp inn vgp vgn outp outn avdd avss integrator1_network
.ends integrator1_dac
"""


def test_noise_parts_keep_each_device_once(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(NOISE_LISTING)
    total, parts = model_blocks.read_noise_parts(path)
    assert total == pytest.approx(5e-6)
    expected = sorted([("xcore.x7", 3e-6), ("xdacp1", 2e-6), ("xcore.x9.x0", 2e-6), ("xcore.x9.x0", 1e-6),
                       ("xcore.x11.x0", 1e-6), ("rsum_inp", 6 ** 0.5 * 1e-6)])
    assert [name for name, _ in sorted(parts)] == [name for name, _ in expected]
    assert [rms for _, rms in sorted(parts)] == pytest.approx([rms for _, rms in expected], rel=1e-9)


@pytest.mark.parametrize("change", [
    ("inoise_total_r.xcore.x11.x0.rbody = 1.0", "inoise_total_r.xcore.x11.x0.rbody = 3.0"),
    ("inoise_total_r.xcore.x11.x0.rbody = 1.000000000e-06\n", ""),
    ("inoise_total_rsum_inp = 2.449489743e-06\n", ""),
], ids=["part_too_large", "part_missing", "top_level_part_missing"])
def test_noise_parts_must_add_up_to_the_total(tmp_path, change):
    path = tmp_path / "parts.txt"
    path.write_text(NOISE_LISTING.replace(*change))
    with pytest.raises(ValueError, match="add up"):
        model_blocks.read_noise_parts(path)


@pytest.mark.parametrize("listing", ["", "inoise_total = 5e-6\n", NOISE_LISTING.replace("inoise_total = ", "total = ")])
def test_noise_parts_need_a_total_and_devices(tmp_path, listing):
    path = tmp_path / "parts.txt"
    path.write_text(listing)
    with pytest.raises(ValueError):
        model_blocks.read_noise_parts(path)


def test_noise_parts_need_the_file(tmp_path):
    with pytest.raises(OSError):
        model_blocks.read_noise_parts(tmp_path / "missing.txt")


def test_opamp1_devices_of_a_flat_core_follow_unnamed_nets():
    assert model_blocks.opamp1_devices(FLAT_CORE) == {"x7", "x8", "x9", "x10", "x14"}


def test_opamp1_devices_of_a_hierarchical_core_are_its_instance():
    assert model_blocks.opamp1_devices(HIERARCHICAL_CORE) == {"xamp"}


@pytest.mark.parametrize("netlist", [
    FLAT_CORE.replace("integrator1_dac", "integrator2"),
    FLAT_CORE.replace("xamp_", "xnet_").replace("aop", "outp").replace(" ib ", " vbp "),
])
def test_opamp1_devices_need_the_core_and_opamp1(netlist):
    with pytest.raises(ValueError):
        model_blocks.opamp1_devices(netlist)


def test_opamp1_noise_share_is_a_power_fraction(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(NOISE_LISTING)
    noise = model_blocks.read_noise_parts(path)
    owners = model_blocks.opamp1_devices(FLAT_CORE)
    # x7 at 3 uV and both elements of x9 (2 and 1 uV) out of 25 uV^2; x11, the DAC and the bench are not opamp1's
    assert model_blocks.opamp1_noise_share(noise, owners) == pytest.approx((9 + 4 + 1) / 25)
    assert model_blocks.opamp1_noise_share(noise, {"x11"}) == pytest.approx(1 / 25)


def test_opamp1_noise_share_of_a_hierarchical_core():
    noise = (2e-3, [("xcore.xamp.xm1", 1e-3), ("xcore.xnet.xr1p1.x0", 1e-3), ("xamp2.xm1", 1e-3)])
    assert model_blocks.opamp1_noise_share(noise, {"xamp"}) == pytest.approx(0.25)


def test_opamp1_noise_share_needs_a_part_of_opamp1():
    with pytest.raises(ValueError):
        model_blocks.opamp1_noise_share((2e-3, [("xcore.x11.x0", 1e-3)]), {"x7"})


def test_block_figures_give_the_noise_share():
    _, _, side = reduce(synthetic_raw())
    assert side["opamp1_noise_share"] == pytest.approx(0.2)


# MODEL AT DC

@pytest.mark.parametrize("full_scale_v, vin", [(0.8, 0.4), (0.8, -0.25), (1.0, 0.4)])
def test_model_mean_follows_a_dc_input(full_scale_v, vin):
    volts = agreement.model_mean_volts(ideal(full_scale_v=full_scale_v), vin)
    assert volts == pytest.approx(vin, abs=0.002 * 2 * full_scale_v)


def test_transition_error_reaches_the_model():
    blocks, flat, side = reduce(synthetic_raw())
    assert blocks.main_transition_error == pytest.approx(5e-5)
    assert side["main_transition_error"] == pytest.approx(5e-5)


# NOMINAL RUNS SHARED BY A CORNER'S SAMPLES

def test_nominal_key_ignores_the_sample_seed_and_comments_but_not_the_switch(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt a x\n.ends\n")
    keys = []
    for text in ("* tt\n" + HEADER, "* tt sample 4\n" + HEADER.replace("seed=1", "seed=4"),
                 HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), HEADER.replace(".temp 27", ".temp 125")):
        header = tmp_path / f"header{len(keys)}.spice"
        header.write_text(text)
        keys.append(model_blocks.nominal_key(header, netlist, {"vdd": 1.8}))
    assert keys[0] == keys[1]
    assert len({keys[0], keys[2], keys[3]}) == 3
    assert model_blocks.nominal_key(tmp_path / "header0.spice", netlist, {"vdd": 1.62}) != keys[0]


def test_nominal_runs_are_simulated_once_a_key_and_their_files_copied(tmp_path):
    calls = []

    def fake_run(folder):
        def run(deck, name):
            calls.append(name)
            for file in model_blocks.NOMINAL_FILES:
                (folder / file).write_text(f"{file} of the first run\n")
            return {"trim_code": 3.0, "ugf_error_pct": 0.5, "main_transition_error": 2e-5, "other": 1.0}
        return run

    store = tmp_path / "store"
    first, second = tmp_path / "one", tmp_path / "two"
    first.mkdir()
    second.mkdir()
    found, reused = model_blocks._nominal_runs(first, fake_run(first), store, "k")
    assert not reused and calls == list(model_blocks.NOMINAL_DECKS)
    found, reused = model_blocks._nominal_runs(second, fake_run(second), store, "k")
    assert reused and len(calls) == 3
    assert found["model_filter"] == {"trim_code": 3.0, "ugf_error_pct": 0.5}
    assert found["model_transitions"] == {"main_transition_error": 2e-5}
    for file in model_blocks.NOMINAL_FILES:
        assert (second / file).read_text() == f"{file} of the first run\n"
    model_blocks._nominal_runs(second, fake_run(second), None, "k")
    assert len(calls) == 6
