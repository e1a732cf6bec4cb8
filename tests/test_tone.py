"""Known answers for the tone run's estimator and the drawn core's table of bench sources."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np
import pytest

import core_bias
import dc_code_post
import tone
from model import spectrum

FS = 32e6
N = tone.PERIODS
OMEGA = 2 * np.pi * tone.TONE_HZ / FS
# In-band bins of a record: FIRST_BIN to the band edge, less the tone's three Hann bins
NOISE_BINS = int(spectrum.BAND_HZ * N / FS) - spectrum.FIRST_BIN + 1 - 3


def as_codes(wave):
    """A wave in full-scale units written as (non-integer) codes, which the estimator maps back."""
    return 3.5 + 3.5 * np.asarray(wave)


# SNDR AND HARMONICS

def test_tone_with_known_white_noise():
    # Hann-windowed white noise of variance s2 puts s2 * 3N/8 in each bin and a coherent tone of
    # amplitude A puts (A N / 4)^2 * 1.5 in its three bins, so SNDR = A^2 N / (4 s2 bins).
    amplitude, sigma = 0.5, 2e-3
    expected = 10 * np.log10(amplitude ** 2 * N / (4 * sigma ** 2 * NOISE_BINS))
    rng = np.random.default_rng(7)
    n = np.arange(N)
    sndrs = [tone.record_figures(as_codes(amplitude * np.sin(OMEGA * n) + sigma * rng.standard_normal(N)))[0]
             for _ in range(300)]
    assert spectrum.mean_error_db(sndrs) == pytest.approx(expected, abs=0.3)


def test_harmonic_at_a_known_level():
    n = np.arange(N)
    wave = 0.5 * np.sin(OMEGA * n) + 0.5e-3 * np.sin(2 * OMEGA * n + 0.3) + 0.5e-4 * np.sin(5 * OMEGA * n)
    sndr, harmonics = tone.record_figures(as_codes(wave))
    assert harmonics[2] == pytest.approx(-60.0, abs=0.01)
    assert harmonics[5] == pytest.approx(-80.0, abs=0.01)
    assert harmonics[3] < -200
    # with no noise, the harmonics are the whole error
    assert sndr == pytest.approx(-10 * np.log10(1e-6 + 1e-8), abs=0.01)


def test_record_of_the_wrong_length_fails():
    n = np.arange(N - 1)
    with pytest.raises(ValueError, match="expected"):
        tone.record_figures(as_codes(0.5 * np.sin(OMEGA * n)))


def test_code_out_of_range_fails():
    codes = np.full(N, 3)
    codes[10] = 8
    with pytest.raises(ValueError, match="outside"):
        tone.record_figures(codes)


def test_harmonic_beyond_the_band_fails():
    n = np.arange(N)
    with pytest.raises(ValueError, match="not inside the band"):
        spectrum.harmonics_dbc(as_codes(0.5 * np.sin(OMEGA * n)), FS, spectrum.BAND_HZ, tone.TONE_HZ, (6,))


def test_error_power_mean():
    # errors of 1e-6 and 1e-7 of the tone average to 5.5e-7
    assert spectrum.mean_error_db([60.0, 70.0]) == pytest.approx(-10 * np.log10(5.5e-7), abs=1e-9)
    with pytest.raises(ValueError):
        spectrum.mean_error_db([])


def test_noise_added_equal_to_the_error_costs_3_db():
    blocks = type("Blocks", (), {"fs": FS, "full_scale_v": 0.8, "input_noise_psd": 1e-16,
                                 "input_noise_corner_hz": 0.0})()
    low = spectrum.FIRST_BIN * FS / N
    noise = 1e-16 * (spectrum.BAND_HZ - low)
    amplitude = 0.5
    sndr = 10 * np.log10((amplitude * 0.8) ** 2 / 2 / noise)
    with_noise, noise_v = tone.with_noise_db(sndr, blocks, amplitude)
    assert with_noise == pytest.approx(sndr - 10 * np.log10(2), abs=1e-9)
    assert noise_v == pytest.approx(np.sqrt(noise))


# A RECORD FILE

def write_record(path, periods, garble=False):
    """A tone.dat as ngspice's wrdata writes it: code 3 or 4 from a tone, clock at 32 MHz."""
    period = dc_code_post.PERIOD
    time = np.arange(0, (periods + tone.SETTLE + 1) * period, period / 8)
    clock = ((time / period) % 1 < 0.5).astype(float) * 1.8
    count = np.where(np.sin(2 * np.pi * tone.TONE_HZ * time) > 0, 4, 3)
    rows = [time, clock, 0.4 * np.sin(2 * np.pi * tone.TONE_HZ * time)]
    rows += [(count > bit).astype(float) * 1.8 for bit in range(7)]
    rows += [np.zeros_like(time)] * 5
    names = ["time", "v(clk)", "vin"] + [f"v(dout{bit})" for bit in range(7)] + ["x1", "x2", "y", "vg1", "vg1_cm"]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in np.array(rows).T]
    if garble:
        lines[40] = lines[40].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")


def test_record_file_gives_its_codes(tmp_path):
    write_record(tmp_path / "tone.dat", N)
    codes, nodes = tone.record_nodes(dc_code_post.read_data(tmp_path / "tone.dat"))
    assert codes.shape == (N,)
    assert set(np.unique(codes)) == {3, 4}
    assert set(nodes) == {"vin", "x1", "x2", "y", "vg1", "vg1_cm"}


def test_record_file_too_short_fails(tmp_path):
    write_record(tmp_path / "tone.dat", N // 2)
    with pytest.raises(ValueError, match="clock edges"):
        tone.record_nodes(dc_code_post.read_data(tmp_path / "tone.dat"))


def test_record_file_with_a_garbled_column_fails(tmp_path):
    write_record(tmp_path / "tone.dat", N, garble=True)
    with pytest.raises(ValueError):
        tone.record_nodes(dc_code_post.read_data(tmp_path / "tone.dat"))


# TABLE OF THE CORE'S BENCH SOURCES

def test_table_picks_the_corner_in_ngspice(tmp_path):
    columns = [figure for figure, *_ in core_bias.COLUMNS]
    rows = [(("tt", 1.8, 27.0), {c: 0.1 + i * 0.01 for i, c in enumerate(columns)}),
            (("ss_hot", 1.62, 125.0), {c: 0.5 + i * 0.01 for i, c in enumerate(columns)})]
    core_bias.write_table(rows, "a test", tmp_path / "table.inc")
    results = {}
    for name, vdd, temp in (("tt", 1.8, 27), ("ss_hot", 1.62, 125), ("other", 1.7, 27)):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"""table test
.include table.inc
.temp {temp}
.param vdd={vdd}
vib ib 0 1
xt vbn vbnc vbp vbpc vcmo ib vg2 vsum found 0 core_bias
.control
op
print v(vbn) v(vsum) v(found) i(vib)
.endc
.end
""")
        out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
        values = {}
        for line in out.splitlines():
            words = line.split("=")
            if len(words) == 2:
                values[words[0].strip()] = float(words[1])
        results[name] = values
    assert results["tt"]["v(vbn)"] == pytest.approx(0.1)
    assert results["tt"]["v(vsum)"] == pytest.approx(0.17)
    assert results["ss_hot"]["v(vbn)"] == pytest.approx(0.5)
    # ib sinks its value in microamperes from the node
    assert results["ss_hot"]["i(vib)"] == pytest.approx(-0.55e-6)
    assert results["tt"]["v(found)"] == pytest.approx(1.0)
    assert results["other"]["v(found)"] == pytest.approx(0.0)


def test_table_corners_must_differ_in_supply_or_temperature(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "a"\nvdd = 1.8\ntemp = 27\n[[corner]]\nname = "b"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(ValueError, match="cannot tell"):
        core_bias.corners(limits)
