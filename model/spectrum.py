import numpy as np

from .loop import levels

BAND_HZ = 250e3
TONES_HZ = (45e3, 47.5e3, 50e3, 52.5e3, 55e3)
FIRST_BIN = 2  # Hann spreads DC over bins 0 and 1
SWEEP_DBFS = tuple(range(-80, 1, 10))


# SNDR

def band_bins(samples, fs, band_hz, f_in):
    """Tone bin and the last bin in the band, checking that the tone is coherent."""
    tone = f_in * samples / fs
    if abs(tone - round(tone)) > 1e-6:
        raise ValueError(f"{f_in} Hz is not on a bin of a {samples}-sample record")
    tone = int(round(tone))
    last = int(np.floor(band_hz * samples / fs))
    if not 2 < tone < last - 1:
        raise ValueError(f"{f_in} Hz is not inside the band clear of DC")
    return tone, last


def _power(codes, fs, band_hz, f_in):
    """Hann-windowed power spectrum of a code record, with the tone bin and the last band bin."""
    wave = levels(codes)
    if wave.ndim != 1 or wave.size < 64:
        raise ValueError("a record needs at least 64 codes")
    tone, last = band_bins(wave.size, fs, band_hz, f_in)
    power = np.abs(np.fft.rfft((wave - wave.mean()) * np.hanning(wave.size + 1)[:-1])) ** 2
    return power, tone, last


def sndr_db(codes, fs, band_hz, f_in):
    """SNDR of a code record, Hann-windowed.

    The signal is the tone bin and one bin each side, and noise and distortion are every other
    bin from 2 to the band edge, since Hann spreads DC over bins 0 and 1 and a coherent tone over
    three bins.
    """
    power, tone, last = _power(codes, fs, band_hz, f_in)
    in_band = np.zeros(power.size, dtype=bool)
    in_band[FIRST_BIN:last + 1] = True
    in_band[tone - 1:tone + 2] = False
    signal = power[tone - 1:tone + 2].sum()
    noise = power[in_band].sum()
    if not (signal > 0 and noise > 0):
        raise ValueError("no signal or no noise in the band")
    return float(10 * np.log10(signal / noise))


def harmonics_dbc(codes, fs, band_hz, f_in, orders=(2, 3, 4, 5)):
    """Power of each harmonic against the tone, in dBc, each over its three Hann bins.

    Every harmonic asked for must lie in the band, so that it is part of the SNDR's error.
    """
    power, tone, last = _power(codes, fs, band_hz, f_in)
    signal = power[tone - 1:tone + 2].sum()
    if not signal > 0:
        raise ValueError("no signal in the record")
    result = {}
    for order in orders:
        if order < 2 or order * tone + 1 > last:
            raise ValueError(f"harmonic {order} of {f_in} Hz is not inside the band")
        result[order] = float(10 * np.log10(power[order * tone - 1:order * tone + 2].sum() / signal))
    return result


def power_mean_db(values_db):
    """Mean of levels in dB taken in power, such as harmonics of several records in dBc."""
    values_db = np.asarray(values_db, dtype=float)
    if values_db.size == 0 or not np.all(np.isfinite(values_db)):
        raise ValueError("a power mean needs finite levels")
    return float(10 * np.log10(np.mean(10 ** (values_db / 10))))


def mean_error_db(sndrs_db):
    """SNDR of records of the same tone, averaged in error power."""
    return -power_mean_db(-np.asarray(sndrs_db, dtype=float))


def coherent_frequency(f_hz, fs, samples):
    """The nearest frequency with an odd number of cycles in the record."""
    cycles = 2 * int(round((f_hz * samples / fs - 1) / 2)) + 1
    return cycles * fs / samples


def tones(fs, samples, targets=TONES_HZ):
    return [coherent_frequency(f, fs, samples) for f in targets]


def worst(results):
    """The (frequency, SNDR) pair with the lowest SNDR."""
    results = list(results)
    if not results:
        raise ValueError("no results to choose from")
    return min(results, key=lambda item: item[1])


# DYNAMIC RANGE

def dynamic_range(levels_dbfs, sndrs_db, low_dbfs=-20.0, floor_db=6.0):
    """Dynamic range and peak SNDR of a sweep, both in dB.

    The peak SNDR is the largest SNDR of the sweep. A line of slope 1 is fitted to the points at
    or below low_dbfs whose SNDR reaches floor_db, and the dynamic range is the input range from
    full scale down to where that line crosses 0 dB.
    """
    levels_dbfs = np.asarray(levels_dbfs, dtype=float)
    sndrs_db = np.asarray(sndrs_db, dtype=float)
    if levels_dbfs.shape != sndrs_db.shape or not np.all(np.isfinite(sndrs_db)):
        raise ValueError("a sweep needs one finite SNDR per level")
    low = (levels_dbfs <= low_dbfs) & (sndrs_db >= floor_db)
    if not np.any(low):
        raise ValueError(f"no point at or below {low_dbfs} dBFS with an SNDR of {floor_db} dB or more")
    return float(np.mean(sndrs_db[low] - levels_dbfs[low])), float(np.max(sndrs_db))
