import dataclasses
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np
import pytest
import scipy.integrate

import model.blocks as blocks_module
from model import figures, loop, ntf, solve, spectrum
from model.blocks import UNITS, Summer, Zpk, from_flat, ideal, read_flat, to_flat

CASE = ROOT / "tests" / "cases" / "as_built.txt"
FS = 32e6
PERIOD = 1 / FS
SAMPLES = 2 ** 16
SETTLE = 512
TARGET_DEN = np.array([1.0, -1.23104, 0.45352])


def with_opamp_pole(blocks, hz=60e6):
    """Integrator 1 with one more pole at hz, its DC gain kept."""
    pole = 2 * np.pi * hz
    int1 = blocks.int1
    return dataclasses.replace(blocks, int1=Zpk(int1.zeros, int1.poles + (-pole,), int1.gain * pole))


# IDEAL LOOP

def test_ideal_pulse_response_is_that_of_the_target_ntf():
    model = ntf.pulse_response(ideal(), 50)
    target = ntf.target_pulse_response(TARGET_DEN, 50)
    assert target[1] == pytest.approx(0.76896, abs=1e-12)
    assert np.max(np.abs(model - target)) < 1e-9


def test_ideal_ntf_peak_and_the_rise_with_an_opamp_pole():
    assert ntf.ntf_peak_db(ideal()) == pytest.approx(3.46, abs=0.01)
    assert ntf.ntf_peak_db(with_opamp_pole(ideal())) > ntf.ntf_peak_db(ideal()) + 0.2


def test_quantizer_gain_scales_the_loop():
    blocks = ideal()
    wide = dataclasses.replace(blocks, thresholds=tuple(2 * t for t in blocks.thresholds))
    assert ntf.quantizer_gain(wide) == pytest.approx(0.5)
    assert ntf.pulse_response(wide, 20) == pytest.approx(ntf.pulse_response(blocks, 20) / 2, abs=1e-12)


def test_target_ntf_family_holds_the_coefficient_set():
    assert ntf.target_ntf(1.49) == pytest.approx(TARGET_DEN, abs=1e-5)


def test_ideal_sqnr_agrees_with_pydsm():
    from pydsm.delsig import simulateDSM

    blocks = ideal()
    zeros, poles = [1.0, 1.0], np.roots(TARGET_DEN)
    time = np.arange(SETTLE + SAMPLES)
    for frequency, model_db in figures.tone_sndrs(blocks):
        levels = simulateDSM(3.5 * np.sin(2 * np.pi * frequency / FS * time), (zeros, poles, 1.0), nlev=8)[0]
        assert set(np.unique(levels)) <= set(range(-7, 8, 2))
        codes = ((levels[SETTLE:] + 7) / 2).astype(int)
        reference_db = spectrum.sndr_db(codes, FS, spectrum.BAND_HZ, frequency)
        assert reference_db > 65
        assert model_db == pytest.approx(reference_db, abs=1.0), f"{frequency:.0f} Hz"


def test_dc_input_gives_its_mean_level_and_the_dac_gain_divides_it():
    for gain in (1.0, 1.02):
        blocks = dataclasses.replace(ideal(), int1_dac_gain=gain)
        run = loop.simulate(blocks, 4096 + SETTLE, dc=0.3)
        assert np.mean(loop.levels(run.codes[SETTLE:])) == pytest.approx(0.3 / gain, abs=2e-3)


# LOOP AGAINST AN INDEPENDENT INTEGRATION

def as_built(main_t, direct_t):
    blocks = ideal()
    return dataclasses.replace(
        blocks,
        int1=Zpk((), (-2e5, -2 * np.pi * 70e6), 0.97 * FS * 2 * np.pi * 70e6),
        int1_dac_gain=1.01,
        int2=Zpk((), (-3e5,), 1.04 * FS),
        summer=Summer(b=1.4, a1=0.74, a2=0.23, k0=0.4, poles=(1 / 0.7e-9,)),
        preamp_poles=(1 / 1.8e-9,),
        thresholds=tuple(np.array(blocks.thresholds) + [0.01, -0.02, 0.0, 0.015, -0.01, 0.02, 0.005]),
        main_units=(0.02, -0.01, 0.03, 0.0, -0.02, 0.01, -0.03),
        direct_units=(0.05, 0.0, -0.04, 0.02, 0.0, -0.03, 0.01),
        main_delay_s=main_t * PERIOD,
        direct_delay_s=direct_t * PERIOD,
        main_dac_poles=(1 / 0.3e-9,),
        direct_dac_poles=(1 / 0.5e-9,),
    )


def integrate(blocks, codes, pointers, amplitude, frequency, periods):
    """Latch input at each rising edge, from the block equations written out by hand."""
    leak1, opamp = -np.real(blocks.int1.poles) * PERIOD
    leak2 = -blocks.int2.poles[0].real * PERIOD
    gain1 = blocks.int1.gain * PERIOD ** 2 / opamp
    gain2 = blocks.int2.gain * PERIOD
    summer, preamp = blocks.summer.poles[0] * PERIOD, blocks.preamp_poles[0] * PERIOD
    main_lag, direct_lag = blocks.main_dac_poles[0] * PERIOD, blocks.direct_dac_poles[0] * PERIOD
    weights = blocks.summer
    omega = 2 * np.pi * frequency * PERIOD
    main = [0.0] + [loop.dac_level(loop.dwa_select(c, p)[0], blocks.main_units) for c, p in zip(codes, pointers)]
    direct = [0.0] + [loop.dac_level(np.arange(UNITS) < c, blocks.direct_units) for c in codes]
    edges = {"main": blocks.main_delay_s / PERIOD, "direct": blocks.direct_delay_s / PERIOD}

    def rates(time, state, main_level, direct_level):
        first, x1, x2, main_out, direct_out, node, latch = state
        u = amplitude * np.sin(omega * time)
        return [
            -leak1 * first + gain1 * (u - blocks.int1_dac_gain * main_out),
            opamp * (first - x1),
            -leak2 * x2 + gain2 * x1,
            main_lag * (main_level - main_out),
            direct_lag * (direct_level - direct_out),
            summer * (weights.b * u + weights.a1 * x1 + weights.a2 * x2 - weights.k0 * direct_out - node),
            preamp * (node - latch),
        ]

    state = np.zeros(7)
    latch = [0.0]
    for n in range(periods - 1):
        times = sorted({n, n + edges["main"], n + edges["direct"], n + 1})
        for start, stop in zip(times[:-1], times[1:]):
            levels = [table[n + 1] if start >= n + edges[name] else table[n]
                      for name, table in (("main", main), ("direct", direct))]
            state = scipy.integrate.solve_ivp(rates, (start, stop), state, args=tuple(levels), method="DOP853",
                                              rtol=1e-11, atol=1e-13).y[:, -1]
        latch.append(state[-1])
    return np.array(latch)


@pytest.mark.parametrize("main_t, direct_t", [(0.55, 0.62), (0.71, 0.52)])
def test_loop_matches_hand_integration_in_either_dac_order(main_t, direct_t):
    blocks = as_built(main_t, direct_t)
    frequency = 13 * FS / 1024
    run = loop.simulate(blocks, 40, amplitude=0.6, frequency=frequency)
    expected = integrate(blocks, run.codes, run.pointers, 0.6, frequency, 40)
    assert np.max(np.abs(run.latch - expected)) < 1e-7
    assert list(run.codes) == [int(np.sum(value > np.array(blocks.thresholds))) for value in run.latch]
    assert len(set(run.codes)) >= 4


# NOISE AND JITTER

def tone_run(blocks, seed=1):
    frequency = 103 * FS / SAMPLES
    run = loop.simulate(blocks, SETTLE + SAMPLES, amplitude=0.5, frequency=frequency, seed=seed)
    return run, spectrum.sndr_db(run.codes[SETTLE:], FS, spectrum.BAND_HZ, frequency)


def test_input_noise_sets_the_sndr_it_should():
    _, quantization_db = tone_run(ideal())
    signal = 0.5 ** 2 / 2
    noise = signal / 10 ** 5
    blocks = dataclasses.replace(ideal(), input_noise_psd=noise / spectrum.BAND_HZ * 0.8 ** 2)
    _, sndr = tone_run(blocks)
    expected = 10 * np.log10(signal / (noise + signal / 10 ** (quantization_db / 10)))
    assert sndr == pytest.approx(expected, abs=1.0)


def test_jitter_noise_follows_the_main_dac_steps():
    _, quantization_db = tone_run(ideal())
    jitter = 300e-12
    run, sndr = tone_run(dataclasses.replace(ideal(), jitter_rms_s=jitter))
    steps = np.diff(loop.levels(run.codes))[SETTLE - 1:]
    # the main DAC's error pulses enter like the input; the direct DAC's are shaped
    in_band = np.mean(steps ** 2) * (jitter / PERIOD) ** 2 * (2 * spectrum.BAND_HZ / FS)
    signal = 0.5 ** 2 / 2
    expected = 10 * np.log10(signal / (in_band + signal / 10 ** (quantization_db / 10)))
    assert sndr == pytest.approx(expected, abs=1.0)
    assert sndr < quantization_db - 10


# COST OF A NOISE SHARE
# A -6 dBFS tone at 70 dB SNDR leaves 0.8^2 V^2 x 10^-0.6 / 2 x 10^-7 = 8.0376e-9 V^2 of in-band error. With
# 2^16 samples the band runs from bin 2 (976.5625 Hz) to 250 kHz, 256 times higher.
ERROR_V2 = 0.8 ** 2 * 10 ** -0.6 / 2 * 1e-7
BAND_FROM_BIN_2 = 250e3 - 976.5625


@pytest.mark.parametrize("share, expected_db", [(0.0, 0.0), (1.0, 3.0103), (0.5, 1.2494)])
def test_noise_share_that_is_half_the_error_costs_3_db(share, expected_db):
    blocks = dataclasses.replace(ideal(), input_noise_psd=ERROR_V2 / 2 / BAND_FROM_BIN_2)
    assert figures.noise_cost_db(blocks, 70.0, share) == pytest.approx(expected_db, abs=1e-3)


def test_noise_share_counts_the_flicker_corner():
    corner = 20e3
    flicker = dataclasses.replace(ideal(), input_noise_psd=1e-15, input_noise_corner_hz=corner)
    white = dataclasses.replace(ideal(), input_noise_psd=1e-15 * (1 + corner * np.log(256) / BAND_FROM_BIN_2))
    assert figures.noise_cost_db(flicker, 68.0, 0.4) == pytest.approx(figures.noise_cost_db(white, 68.0, 0.4), rel=1e-9)
    assert figures.noise_cost_db(flicker, 68.0, 0.4) > figures.noise_cost_db(dataclasses.replace(flicker, input_noise_corner_hz=0), 68.0, 0.4)


@pytest.mark.parametrize("share, sndr_db", [(1.2, 70.0), (-0.1, 70.0), (1.0, 70.0), (1.0, 80.0)])
def test_noise_share_out_of_range_fails(share, sndr_db):
    blocks = dataclasses.replace(ideal(), input_noise_psd=1.01 * ERROR_V2 / BAND_FROM_BIN_2)
    with pytest.raises(ValueError):
        figures.noise_cost_db(blocks, sndr_db, share)


def test_noise_share_just_below_the_error_is_finite():
    blocks = dataclasses.replace(ideal(), input_noise_psd=1.01 * ERROR_V2 / BAND_FROM_BIN_2)
    assert figures.noise_cost_db(blocks, 70.0, 0.98) == pytest.approx(10 * np.log10(1 / (1 - 0.98 * 1.01)), rel=1e-6)


# DELAYS AT THE LATCH

def test_path_delays_of_the_ideal_loop_and_with_lags():
    assert ntf.path_delays(ideal()) == pytest.approx({"direct_delay_t": 0.5, "main_delay_t": 0.5}, abs=1e-6)
    blocks = dataclasses.replace(ideal(), summer=dataclasses.replace(ideal().summer, poles=(1 / 0.8e-9,)),
                                 preamp_poles=(1 / 2e-9,), direct_delay_s=0.52 * PERIOD)
    delays = ntf.path_delays(blocks)
    assert delays["direct_delay_t"] == pytest.approx(0.52 + 2.8e-9 / PERIOD, abs=1e-9)
    assert delays["main_delay_t"] == pytest.approx(0.5 + 2.8e-9 / PERIOD, abs=2e-3)


# SPECTRUM

def synthetic(amplitude, noise_rms, seed=5, bin_=1001, samples=SAMPLES, spur=None):
    time = np.arange(samples)
    wave = amplitude * np.sin(2 * np.pi * bin_ * time / samples + 0.3)
    wave += noise_rms * np.random.default_rng(seed).standard_normal(samples)
    if spur:
        spur_bin, spur_amplitude = spur
        wave += spur_amplitude * np.sin(2 * np.pi * spur_bin * time / samples + 1.1)
    return (wave * UNITS + UNITS) / 2


def test_sndr_of_a_tone_in_white_noise():
    band = FS / 8
    last = int(band * SAMPLES / FS)
    share = (last - 1 - 3) / (SAMPLES / 2)
    frequency = 1001 * FS / SAMPLES
    readings = {}
    for power, seed in ((1e-6, 5), (2e-6, 6)):
        sndr = spectrum.sndr_db(synthetic(0.5, np.sqrt(power), seed), FS, band, frequency)
        assert sndr == pytest.approx(10 * np.log10(0.125 / (power * share)), abs=0.2)
        readings[power] = sndr
    assert readings[1e-6] - readings[2e-6] == pytest.approx(3.0, abs=0.2)
    doubled = spectrum.sndr_db(synthetic(1.0, 1e-3), FS, band, frequency)
    assert doubled - readings[1e-6] == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("spur_bin, expected", [(3, 40.0), (300, 40.0), (510, 40.0), (514, None)])
def test_sndr_bins_at_dc_and_band_edge(spur_bin, expected):
    frequency = 101 * FS / SAMPLES
    codes = synthetic(0.5, 1e-9, bin_=101, spur=(spur_bin, 0.005)) + 2.0
    sndr = spectrum.sndr_db(codes, FS, spectrum.BAND_HZ, frequency)
    if expected is None:
        assert sndr > 100
    else:
        assert sndr == pytest.approx(expected, abs=0.01)


def test_sndr_refuses_an_incoherent_tone():
    with pytest.raises(ValueError):
        spectrum.sndr_db(synthetic(0.5, 1e-3), FS, spectrum.BAND_HZ, 50e3)


def test_tones_are_odd_bins_near_their_targets():
    bins = [f * SAMPLES / FS for f in spectrum.tones(FS, SAMPLES)]
    assert bins == [93, 97, 103, 107, 113]


@pytest.mark.parametrize("results", [[(45e3, 72.1), (50e3, 70.3)], [(50e3, 70.3), (45e3, 72.1)]])
def test_worst_tone_in_either_order(results):
    assert spectrum.worst(results) == (50e3, 70.3)


def test_dynamic_range_from_the_slope_one_line():
    levels = [-80, -70, -60, -50, -40, -30, -20, -10, 0]
    sndrs = [level + 85 + wobble for level, wobble in zip(levels, [0.5, -0.5, 0.3, -0.3, 0.2, -0.2, 0, -3, -15])]
    sndrs[0] = 4.0
    dr, peak = spectrum.dynamic_range(levels, sndrs)
    assert dr == pytest.approx(85.0 + np.mean([-0.5, 0.3, -0.3, 0.2, -0.2, 0]), abs=1e-9)
    assert peak == pytest.approx(72.0)


# BLOCK FIGURES

def test_flat_round_trip_and_the_case_file():
    blocks = from_flat(read_flat(CASE))
    assert from_flat(to_flat(blocks)) == blocks
    assert len(blocks.int1.poles) == 3 and any(pole.imag for pole in blocks.int1.poles)
    assert from_flat(to_flat(ideal())) == ideal()


def garbled(change):
    flat = to_flat(from_flat(read_flat(CASE)))
    change(flat)
    return flat


@pytest.mark.parametrize("name, change", [
    ("summer_a1", lambda flat: flat.update(summer_a1=float("nan"))),
    ("main_delay_s", lambda flat: flat.pop("main_delay_s")),
    ("threshold6", lambda flat: flat.pop("threshold6")),
    ("threshold7", lambda flat: flat.update(threshold7=0.95)),
    ("preamp_poles", lambda flat: flat.update(preamp_pole0=-6e8)),
    (r"int1.poles\[1\]", lambda flat: flat.update(int1_pole1=4e8)),
    ("int2_gain", lambda flat: flat.update(int2_gain="1.5e16")),
    ("int1.poles", lambda flat: flat.pop("int1_pole2_im")),
    ("direct_delay_s", lambda flat: flat.update(direct_delay_s=40e-9)),
    ("summer_pole0", lambda flat: flat.pop("summer_pole0")),
])
def test_garbled_or_missing_figure_raises(name, change):
    with pytest.raises(ValueError, match=name):
        from_flat(garbled(change))


@pytest.mark.parametrize("name, change", [
    ("thresholds", {"thresholds": (0.0,) * 6}),
    ("thresholds", {"thresholds": (0.1, 0.0, 0.2, 0.3, 0.4, 0.5, 0.6)}),
    ("preamp_poles", {"preamp_poles": (-1e9,)}),
    ("main_units", {"main_units": (0.0,) * 6 + ("0.01",)}),
    ("jitter_rms_s", {"jitter_rms_s": float("inf")}),
    ("int1", {"int1": (0.0,)}),
])
def test_garbled_blocks_raise(name, change):
    with pytest.raises(ValueError, match=name):
        dataclasses.replace(ideal(), **change)


def test_case_file_with_an_unparsed_line_fails(tmp_path):
    path = tmp_path / "corner.txt"
    path.write_text(CASE.read_text() + "summer_k0 0.35 0.36\n")
    with pytest.raises(ValueError, match="cannot parse"):
        read_flat(path)


# DATA-WEIGHTED AVERAGING

def test_dwa_selection_table():
    codes = [3, 5, 2, 6, 0, 7, 1, 4]
    expected = [
        "1110000",
        "1001111",
        "0110000",
        "1101111",
        "0000000",
        "1111111",
        "0010000",
        "0001111",
    ]
    rows = ["".join("1" if unit else "0" for unit in row) for row in loop.dwa_sequence(codes)]
    assert rows == expected


def test_loop_pointer_follows_its_codes():
    run = loop.simulate(as_built(0.55, 0.6), 200, amplitude=0.7, frequency=7 * FS / 200)
    assert run.pointers[0] == 0
    assert list(run.pointers[1:]) == list(np.cumsum(run.codes[:-1]) % UNITS)


# COEFFICIENT SOLVER

def in_band_db(blocks, coefficients, built):
    band = np.linspace(1e-3, np.pi * spectrum.BAND_HZ / (FS / 2), solve.BAND_POINTS)
    gains = solve.corner_gains(blocks, solve.summer_gains(coefficients), built)
    return float(10 * np.log10(np.mean(np.abs(ntf.ntf(blocks, band, gains)) ** 2)))


def test_solver_meets_the_peak_ceiling_and_suppresses_more_than_its_start():
    corners = [with_opamp_pole(as_built(0.56, 0.56), hz) for hz in (90e6, 60e6)]
    built = solve.Coefficients(blocks_module.IDEAL_K0, blocks_module.IDEAL_C1, blocks_module.IDEAL_C2)
    solution = solve.solve(corners)
    ceiling = solve.PEAK_LIMIT_DB - solve.PEAK_MARGIN_DB
    # the peak is what stops the suppression, so the worst corner sits at the ceiling
    assert max(solution.peaks_db) == pytest.approx(ceiling, abs=0.02)
    # no nearby set suppresses more in band without passing the ceiling
    for index in range(3):
        for step in (-0.01, 0.01):
            values = list(dataclasses.astuple(solution.coefficients))
            values[index] *= 1 + step
            nearby = solve.Coefficients(*values)
            gains = solve.summer_gains(nearby)
            peak = max(ntf.ntf_peak_db(blocks, solve.corner_gains(blocks, gains, built)) for blocks in corners)
            noise = max(in_band_db(blocks, nearby, built) for blocks in corners)
            assert peak > ceiling - 0.005 or noise > max(solution.in_band_db) - 0.01
    assert solution.in_band_db[0] == pytest.approx(in_band_db(corners[0], solution.coefficients, built), abs=1e-9)
    updated = solve.with_coefficients(corners[0], solution.coefficients)
    # the corner's k0 is 0.4 where the built set has 0.35667, and keeps that ratio
    assert updated.summer.k0 == pytest.approx(solution.coefficients.k0 * 0.4 / blocks_module.IDEAL_K0)
    assert updated.summer.b == pytest.approx(1 + updated.summer.k0)
    assert updated.summer.poles == corners[0].summer.poles
    assert ntf.ntf_peak_db(updated) == pytest.approx(solution.peaks_db[0], abs=1e-9)


def test_solver_takes_the_corners_in_either_order():
    corners = [with_opamp_pole(as_built(0.56, 0.56), hz) for hz in (90e6, 60e6)]
    forward = solve.solve(corners)
    backward = solve.solve(corners[::-1])
    assert dataclasses.astuple(forward.coefficients) == pytest.approx(dataclasses.astuple(backward.coefficients), rel=1e-3)


def test_solver_margin_lowers_every_peak():
    corners = [with_opamp_pole(as_built(0.56, 0.56), 60e6)]
    solution = solve.solve(corners, margin_db=0.5)
    assert max(solution.peaks_db) == pytest.approx(3.0, abs=0.02)


def test_solver_fails_where_no_set_meets_the_ceiling():
    with pytest.raises(ValueError):
        solve.solve([with_opamp_pole(as_built(0.56, 0.56), 60e6)], margin_db=3.4)


def test_solver_command_prints_the_set_and_each_corner():
    result = subprocess.run([sys.executable, "-m", "model.solve", str(CASE), "--built", "0.35667", "0.76896", "0.22248"],
                            cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert any(line.startswith("k0 = ") for line in lines)
    assert any(line.split()[:1] == ["as_built"] and float(line.split()[1]) < 3.5 for line in lines)


# MAIN DAC TRANSITION CHARGE

def transitions(codes):
    """Units that change at each edge under DWA from pointer 0."""
    counts, pointer, previous = [], 0, np.zeros(UNITS, dtype=bool)
    for code in codes:
        chosen, pointer = loop.dwa_select(int(code), pointer)
        counts.append(int(np.sum(chosen != previous)))
        previous = chosen
    return np.array(counts)


def test_transition_charge_acts_as_a_dc_offset_per_change():
    # A charge e added at every unit change is, on average, a DAC level of e times the mean count of
    # changes, which the loop takes off its mean output.
    error = 1e-3
    base = ideal()
    plain = loop.simulate(base, 20000, dc=0.1)
    skewed = loop.simulate(dataclasses.replace(base, main_transition_error=error), 20000, dc=0.1)
    shift = np.mean(loop.levels(skewed.codes[500:])) - np.mean(loop.levels(plain.codes[500:]))
    expected = -error * np.mean(transitions(skewed.codes[500:]))
    assert shift == pytest.approx(expected, rel=0.1)


def test_no_transition_charge_leaves_the_codes_alone():
    base = from_flat(read_flat(CASE))
    assert base.main_transition_error == 0.0
    codes = loop.simulate(base, 2000, amplitude=0.5, frequency=7 * FS / 2000).codes
    again = loop.simulate(dataclasses.replace(base, main_transition_error=0.0), 2000, amplitude=0.5,
                          frequency=7 * FS / 2000).codes
    assert np.array_equal(codes, again)


def test_transition_charge_survives_the_flat_form():
    blocks = dataclasses.replace(ideal(), main_transition_error=4.7e-5)
    assert from_flat(to_flat(blocks)).main_transition_error == 4.7e-5
    flat = to_flat(ideal())
    del flat["main_transition_error"]
    assert from_flat(flat).main_transition_error == 0.0
