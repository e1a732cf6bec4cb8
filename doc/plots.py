#!/usr/bin/env python3
import argparse
import csv
import dataclasses
import hashlib
import math
import os
import re
import sys
import tomllib
from pathlib import Path

# The model's matrices are small, so more BLAS threads only contend for the shared cores.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")

import numpy as np
from matplotlib.figure import Figure

from model import figures, ntf, spectrum
from model.blocks import IDEAL_FULL_SCALE_V, from_flat, ideal, read_flat
from model.loop import levels
from model.solve import Coefficients, with_coefficients

LIMITS = ROOT / "signoff" / "ctdsm.limits.toml"
SIZE_IN = (6.4, 4.0)
DPI = 100
TONE_DBFS = -6.0
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TRANSFER_ROWS = ("transfer", "dc_code")  # both report dc_code.error_pct


# INPUTS

@dataclasses.dataclass
class Transfer:
    inputs_v: tuple
    errors_pct: tuple
    netlist: str


def read_corners(folder):
    """Blocks of every CORNER.txt in the folder, tt first."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such folder")
    corners = {}
    for path in sorted(folder.glob("*.txt"), key=lambda path: (path.stem != "tt", path.stem)):
        try:
            corners[path.stem] = (path, from_flat(read_flat(path)))
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    if "tt" not in corners:
        raise ValueError(f"{folder}: no tt.txt")
    return corners


def read_transfer(path, corner="tt"):
    """DC error against input at one corner from signoff's spec/values.csv.

    Lines that begin with # are skipped. Every point of the corner must be a vin_dc point alone,
    and the two rows that report the same run must agree.
    """
    with open(path, newline="") as handle:
        lines = [(number, line) for number, line in enumerate(handle, 1) if not line.startswith("#")]
    table = list(zip((number for number, _ in lines), csv.reader(line for _, line in lines)))
    if not table or table[0][1] != VALUES_HEADER:
        raise ValueError(f"{path}: no header {','.join(VALUES_HEADER)}")

    points, netlists = {}, set()
    for number, fields in table[1:]:
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        row, where, value, unit, netlist = fields
        words = where.split()
        if not words:
            raise ValueError(f"{path}:{number}: no corner")
        if row not in TRANSFER_ROWS or words[0] != corner:
            continue
        changes = [re.fullmatch(r"(\w+)=(\S+)", word) for word in words[1:]]
        if len(changes) != 1 or not changes[0] or changes[0][1] != "vin_dc":
            raise ValueError(f"{path}:{number}: {where!r} is not a vin_dc point alone")
        if unit != "%":
            raise ValueError(f"{path}:{number}: unit {unit!r}, % expected")
        try:
            vin, error = float(changes[0][2]), float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {where!r} = {value!r} is not a number") from None
        if not (math.isfinite(vin) and math.isfinite(error)):
            raise ValueError(f"{path}:{number}: {where!r} = {value!r} is not finite")
        if vin in points and not math.isclose(points[vin], error, rel_tol=1e-9, abs_tol=1e-12):
            raise ValueError(f"{path}:{number}: {row} gives {error} at vin_dc={vin:g}, another row {points[vin]}")
        points[vin] = error
        netlists.add(netlist)

    if len(points) < 2:
        raise ValueError(f"{path}: {len(points)} DC points at {corner}, 2 or more needed")
    inputs = tuple(sorted(points))
    return Transfer(inputs, tuple(points[vin] for vin in inputs), "+".join(sorted(netlists)))


def read_limit(path, name, key):
    """A limit (min or max) of one specification row."""
    with open(path, "rb") as handle:
        try:
            rows = tomllib.load(handle).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} rows named {name}, 1 expected")
    value = found[0].get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: row {name} has no {key}")
    return float(value)


def coefficients(values):
    if len(values) != 3 or not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"coefficients {' '.join(map(str, values))}: three positive numbers expected")
    return Coefficients(*values)


def source(*paths):
    """Inputs named by path and the start of their SHA-256, for the PNG text chunk."""
    names = []
    for path in paths:
        digest = hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]
        names.append(f"{Path(path).resolve()} (sha256 {digest})")
    return "; ".join(names)


# MEASUREMENTS

def spectrum_dbfs(wave):
    """Hann-windowed amplitude of each bin, where a full-scale sine on a bin reads 0 dBFS."""
    wave = np.asarray(wave, dtype=float)
    window = np.hanning(wave.size + 1)[:-1]
    amplitude = np.abs(np.fft.rfft((wave - wave.mean()) * window)) / (window.sum() / 2)
    return 20 * np.log10(np.maximum(amplitude, 1e-15))


# FIGURES

def new_figure():
    figure = Figure(figsize=SIZE_IN, dpi=DPI, layout="constrained")
    axes = figure.add_subplot()
    axes.grid(True, which="major", alpha=0.5)
    return figure, axes


def save(figure, path, sources, description):
    figure.savefig(path, dpi=DPI, metadata={"Source": sources, "Description": description})


def draw_spectrum(blocks, path, sources):
    frequency = spectrum.tones(blocks.fs, figures.SAMPLES)[len(spectrum.TONES_HZ) // 2]
    codes = figures.record(blocks, TONE_DBFS, frequency)
    sndr = spectrum.sndr_db(codes, blocks.fs, spectrum.BAND_HZ, frequency)
    dbfs = spectrum_dbfs(levels(codes))
    bins = np.fft.rfftfreq(codes.size, 1 / blocks.fs)

    figure, axes = new_figure()
    axes.semilogx(bins[1:], dbfs[1:], linewidth=0.5, color="tab:blue",
                  label=f"tt, {TONE_DBFS:g} dBFS at {frequency / 1e3:.1f} kHz, SNDR {sndr:.1f} dB")
    axes.axvline(spectrum.BAND_HZ, color="tab:red", linestyle="--", linewidth=1,
                 label=f"band edge {spectrum.BAND_HZ / 1e3:g} kHz")
    axes.set_xlim(1e3, blocks.fs / 2)
    axes.set_ylim(max(dbfs[1:].min(), -180) - 5, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output (dBFS per bin)")
    axes.legend(loc="lower right", fontsize="small")
    save(figure, path, sources, f"model output spectrum, {codes.size}-point Hann FFT, seed 1")
    return sndr


def draw_sweep(blocks, path, sources, sndr_limit):
    tone_levels = spectrum.SWEEP_DBFS
    sndrs = figures.sweep(blocks, tone_levels)
    dr, peak = spectrum.dynamic_range(tone_levels, sndrs)

    figure, axes = new_figure()
    axes.plot(tone_levels, sndrs, "o-", markersize=4, color="tab:blue",
              label=f"tt, DR {dr:.1f} dB, peak SNDR {peak:.1f} dB")
    axes.axhline(sndr_limit, color="tab:red", linestyle="--", linewidth=1,
                 label=f"SNDR limit {sndr_limit:g} dB at {TONE_DBFS:g} dBFS")
    axes.set_xlim(min(tone_levels) - 2, max(tone_levels) + 2)
    axes.set_ylim(0, max(peak, sndr_limit) + 8)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(loc="lower right", fontsize="small")
    save(figure, path, sources, f"model SNDR sweep, {figures.SAMPLES}-sample records, seed 1")
    return dr, peak


def draw_transfer(transfer, path, sources, error_limit):
    figure, axes = new_figure()
    axes.plot(transfer.inputs_v, transfer.errors_pct, "o-", markersize=5, color="tab:blue",
              label=f"tt, transistors ({transfer.netlist})")
    for sign in (1, -1):
        axes.axhline(sign * error_limit, color="tab:red", linestyle="--", linewidth=1,
                     label=f"limit \u00b1{error_limit:g} %" if sign > 0 else None)
    axes.set_xlim(-IDEAL_FULL_SCALE_V, IDEAL_FULL_SCALE_V)
    axes.set_ylim(-1.5 * error_limit, 1.5 * max(error_limit, *np.abs(transfer.errors_pct)))
    axes.set_xlabel("DC input (V, differential)")
    axes.set_ylabel("Mean output error (% of full scale)")
    axes.legend(loc="lower right", fontsize="small")
    save(figure, path, sources, "mean output code against DC input, 200 cycles after settling")


def draw_ntf(corners, designed, path, sources, peak_limit):
    fs = corners["tt"][1].fs
    frequency = np.geomspace(10e3, fs / 2, 600)

    # The ideal loop's integrators have their poles at zero, which the block check divides by.
    with np.errstate(divide="ignore", invalid="ignore"):
        reference = with_coefficients(ideal(fs), designed)
    label = f"designed (k0 {designed.k0:g}, c1 {designed.c1:g}, c2 {designed.c2:g})"
    curves = [(label, reference, dict(color="black", linewidth=2))]
    curves += [(name, blocks, dict(linewidth=1)) for name, (_, blocks) in corners.items()]

    figure, axes = new_figure()
    detail = axes.inset_axes((0.06, 0.55, 0.36, 0.41))
    for name, blocks, style in curves:
        gain = 20 * np.log10(np.abs(ntf.ntf(blocks, 2 * np.pi * frequency / blocks.fs)))
        label = name + ("" if ntf.stable(blocks) else " (unstable)")
        axes.semilogx(frequency, gain, label=label, **style)
        detail.semilogx(frequency, gain, **style)
    for target in (axes, detail):
        target.axhline(peak_limit, color="tab:red", linestyle="--", linewidth=1,
                       label=f"peak limit {peak_limit:g} dB" if target is axes else None)

    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|NTF| (dB)")
    axes.legend(loc="lower right", fontsize="x-small", ncol=2)
    detail.set_xlim(1e6, frequency[-1])
    detail.set_ylim(-4, peak_limit + 3)
    detail.grid(True, which="major", alpha=0.5)
    detail.tick_params(labelsize="x-small")
    save(figure, path, sources, "NTF magnitude of the designed set on the ideal loop and of each corner as built")


# COMMAND

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SystemExit(f"plots: {message}")


def main(argv=None):
    parser = Parser(prog="python3 doc/plots.py", description="Figures of the datasheet, drawn from one run's results.")
    parser.add_argument("--blocks-dir", type=Path, required=True, help="block figures, one CORNER.txt per corner")
    parser.add_argument("--values", type=Path, required=True, help="spec/values.csv of the dc_code bench at tt")
    parser.add_argument("--coefficients", type=float, nargs=3, required=True, metavar=("K0", "C1", "C2"))
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)

    # Every input is read before anything is drawn, so that a bad one leaves no figure behind.
    try:
        corners = read_corners(args.blocks_dir)
        transfer = read_transfer(args.values)
        designed = coefficients(args.coefficients)
        sndr_limit = read_limit(LIMITS, "sndr", "min")
        peak_limit = read_limit(LIMITS, "ntf_peak", "max")
        error_limit = read_limit(LIMITS, "transfer", "max")
        tt_path, tt = corners["tt"]
        args.out.mkdir(parents=True, exist_ok=True)

        sndr = draw_spectrum(tt, args.out / "spectrum_tt.png", source(tt_path))
        dr, peak = draw_sweep(tt, args.out / "sndr_vs_level.png", source(tt_path, LIMITS), sndr_limit)
        draw_transfer(transfer, args.out / "dc_transfer.png", source(args.values, LIMITS), error_limit)
        ntf_source = source(*(path for path, _ in corners.values()), LIMITS)
        ntf_source += f"; coefficients {designed.k0:g} {designed.c1:g} {designed.c2:g}"
        draw_ntf(corners, designed, args.out / "ntf.png", ntf_source, peak_limit)
    except (OSError, ValueError) as error:
        print(f"plots: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.2f}, dr_db = {dr:.2f}, peak_sndr_db = {peak:.2f}; figures in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
