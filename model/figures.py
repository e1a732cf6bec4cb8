import argparse
import sys
from pathlib import Path

import numpy as np

from . import ntf, spectrum
from .blocks import from_flat, ideal, read_flat
from .loop import simulate
from .solve import ELD_T

SAMPLES = 2 ** 16
SETTLE = 512
TONE_DBFS = -6.0


def record(blocks, level_dbfs, frequency, samples=SAMPLES, settle=SETTLE, seed=1):
    """Codes of one tone, the settling periods dropped."""
    run = simulate(blocks, settle + samples, amplitude=10 ** (level_dbfs / 20), frequency=frequency, seed=seed)
    return run.codes[settle:]


def tone_sndrs(blocks, level_dbfs=TONE_DBFS, samples=SAMPLES, settle=SETTLE, seed=1):
    """(frequency, SNDR) of each of the five tones between 45 and 55 kHz."""
    results = []
    for frequency in spectrum.tones(blocks.fs, samples):
        codes = record(blocks, level_dbfs, frequency, samples, settle, seed)
        results.append((frequency, spectrum.sndr_db(codes, blocks.fs, spectrum.BAND_HZ, frequency)))
    return results


def sweep(blocks, levels_dbfs=spectrum.SWEEP_DBFS, samples=SAMPLES, settle=SETTLE, seed=1):
    frequency = spectrum.tones(blocks.fs, samples)[len(spectrum.TONES_HZ) // 2]
    return [spectrum.sndr_db(record(blocks, level, frequency, samples, settle, seed), blocks.fs,
                             spectrum.BAND_HZ, frequency) for level in levels_dbfs]


def input_noise_power(blocks, samples=SAMPLES):
    """The model's input-referred noise in V^2, white level and 1/f corner, from the lowest band bin
    of a record of `samples` periods to the band edge, where the loop passes the input at unity gain."""
    low, band = spectrum.FIRST_BIN * blocks.fs / samples, spectrum.BAND_HZ
    return blocks.input_noise_psd * (band - low + blocks.input_noise_corner_hz * np.log(band / low))


def noise_cost_db(blocks, sndr_db, share, level_dbfs=TONE_DBFS, samples=SAMPLES):
    """SNDR lost to a share of the input-referred noise, against a record's in-band error power.

    Both powers are referred to full scale. The error power follows from the tone's power and the
    record's SNDR. The share's power is the model's input noise, white level and 1/f corner,
    integrated from the record's lowest band bin to the band edge, where the loop passes the
    input at unity gain.
    """
    if not 0 <= share <= 1:
        raise ValueError(f"a noise share of {share} is not a fraction")
    part = share * input_noise_power(blocks, samples) / blocks.full_scale_v ** 2
    error = 10 ** (level_dbfs / 10) / 2 * 10 ** (-sndr_db / 10)
    if part >= error:
        raise ValueError("the noise share is larger than the whole in-band error")
    return float(10 * np.log10(error / (error - part)))


def corner_figures(blocks, samples=SAMPLES, settle=SETTLE, seed=1):
    worst_tone, sndr = spectrum.worst(tone_sndrs(blocks, samples=samples, settle=settle, seed=seed))
    _, late_sndr = spectrum.worst(tone_sndrs(blocks.later(ELD_T), samples=samples, settle=settle, seed=seed))
    dr, peak = spectrum.dynamic_range(spectrum.SWEEP_DBFS, sweep(blocks, samples=samples, settle=settle, seed=seed))
    return {
        "sndr_db": sndr,
        "worst_tone_hz": worst_tone,
        "eld_loss_db": sndr - late_sndr,
        "dr_db": dr,
        "peak_sndr_db": peak,
        "ntf_peak_db": ntf.ntf_peak_db(blocks),
        **ntf.path_delays(blocks),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.figures",
                                     description="Model figures of one corner.")
    parser.add_argument("corner", nargs="?", type=Path,
                        help="block figures, 'name = value' lines; the ideal set if left out")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)

    blocks = from_flat(read_flat(args.corner)) if args.corner else ideal()
    for name, value in corner_figures(blocks, samples=args.samples).items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
