import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np
import scipy.optimize

from . import ntf
from .blocks import IDEAL_C1, IDEAL_C2, IDEAL_K0, Summer, from_flat, ideal, read_flat
from .spectrum import BAND_HZ

NOMINAL_PEAK = 1.45
PEAK_LIMIT_DB = 3.5
PEAK_MARGIN_DB = 0.15
ELD_T = 0.1
ELD_ALLOWANCE_DB = 1.0
PENALTY = 100.0  # dB of cost for each dB of peak over its ceiling
FIT_SAMPLES = 24
GRID = 1024
BAND_POINTS = 64
UNUSABLE = 1e3  # cost of a set with a negative weight or an unstable corner


@dataclasses.dataclass(frozen=True)
class Coefficients:
    k0: float
    c1: float
    c2: float


def summer_gains(coefficients, w1t=1.0, w2t=1.0):
    """Summer weights (b, a1, a2, k0) that realise a coefficient set with the design integrator gains."""
    return (1 + coefficients.k0, coefficients.c1 / w1t, coefficients.c2 / (w1t * w2t), coefficients.k0)


def with_coefficients(blocks, coefficients, w1t=1.0, w2t=1.0, built=None):
    """The corner with its summer realising another set, each weight keeping the corner's deviation."""
    built = built or Coefficients(IDEAL_K0, IDEAL_C1, IDEAL_C2)
    b, a1, a2, k0 = corner_gains(blocks, summer_gains(coefficients, w1t, w2t), built)
    summer = Summer(b=b, a1=a1, a2=a2, k0=k0, poles=blocks.summer.poles)
    return dataclasses.replace(blocks, summer=summer)


# LOOP OF ONE CORNER, LINEAR IN THE WEIGHTS

BASIS = {"k0": (0, 0, 0, 1), "a1": (0, 1, 0, 0), "a2": (0, 0, 1, 0)}


def deviation(blocks, built):
    """Measured summer weights k0, a1, a2 of a corner over those of the set that its circuit realises.

    A new set keeps each corner's deviation, because the deviation comes from the circuit (head
    resistance, the ladder's tracking), not from the set.
    """
    design = summer_gains(built)
    return np.array([blocks.summer.k0 / design[3], blocks.summer.a1 / design[1], blocks.summer.a2 / design[2]])


def corner_gains(blocks, gains, built):
    """Summer gains (b, a1, a2, k0) of a design set as one corner builds them."""
    k0, a1, a2 = np.array([gains[3], gains[1], gains[2]]) * deviation(blocks, built)
    return (1 + k0, a1, a2, k0)


class Corner:
    """One corner's sampled loop, whose output rows are linear in the weights k0, a1 and a2."""

    def __init__(self, blocks, omega, built):
        self.blocks = blocks
        self.omega = omega
        scale = deviation(blocks, built)
        loops = [ntf.sampled(blocks, gains) for gains in BASIS.values()]
        self.base = loops[0]
        self.rows = np.array([discrete.row for discrete in loops]) * scale[:, None]
        self.feeds = np.array([discrete.feed for discrete in loops]) * scale
        self.paths = np.array([ntf.sampled_loop_gain(discrete, omega) for discrete in loops]) * scale[:, None]

    def ntf(self, weights):
        return 1 / (1 + np.asarray(weights) @ self.paths)

    def stable(self, weights):
        weights = np.asarray(weights)
        discrete = dataclasses.replace(self.base, row=weights @ self.rows, feed=float(weights @ self.feeds))
        return ntf.closed_loop_radius(discrete) < 1


def _weights(coefficients, w1t, w2t):
    _, a1, a2, k0 = summer_gains(Coefficients(*coefficients), w1t, w2t)
    return k0, a1, a2


# SOLVER

@dataclasses.dataclass
class Solution:
    coefficients: Coefficients
    gains: tuple
    peaks_db: list
    eld_peaks_db: list
    start: Coefficients
    in_band_db: list


def initial(corners, nominal_peak, w1t, w2t, built):
    """The set whose pulse responses, over every corner, come closest to those of the nominal NTF."""
    target = ntf.target_pulse_response(ntf.target_ntf(nominal_peak), FIT_SAMPLES)
    weight = 1 / np.arange(1, FIT_SAMPLES)
    rows, values = [], []
    for blocks in corners:
        scale = deviation(blocks, built)
        paths = np.array([ntf.pulse_response(blocks, FIT_SAMPLES, gains)[1:] for gains in BASIS.values()])
        paths = paths * scale[:, None]
        rows.append(paths.T * weight[:, None])
        values.append(target[1:] * weight)
    (k0, a1, a2), *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(values), rcond=None)
    return Coefficients(float(k0), float(a1 * w1t), float(a2 * w1t * w2t))


def solve(corners, nominal_peak=NOMINAL_PEAK, eld_t=ELD_T, w1t=1.0, w2t=1.0, built=None, margin_db=PEAK_MARGIN_DB):
    """The set with the most in-band suppression at its worst corner, every realised peak within the margin."""
    if not corners:
        raise ValueError("no corners to solve for")
    built = built or Coefficients(IDEAL_K0, IDEAL_C1, IDEAL_C2)
    omega = np.linspace(np.pi / GRID, np.pi, GRID)
    band = np.linspace(1e-3, np.pi * BAND_HZ / (corners[0].fs / 2), BAND_POINTS)
    late = [blocks.later(eld_t) for blocks in corners]
    on_grid = [Corner(blocks, omega, built) for blocks in corners + late]
    in_band = [Corner(blocks, band, built) for blocks in corners]
    ceiling = PEAK_LIMIT_DB - margin_db

    def noise_db(weights):
        return max(10 * np.log10(np.mean(np.abs(corner.ntf(weights)) ** 2)) for corner in in_band)

    def excess_db(weights):
        peaks = [20 * np.log10(np.max(np.abs(corner.ntf(weights)))) for corner in on_grid]
        count = len(corners)
        return max(max(peaks[:count]) - ceiling, max(peaks[count:]) - ceiling - ELD_ALLOWANCE_DB)

    # The late-DAC case is allowed 1 dB more peak because its own row bounds the SNDR loss and
    # not the peak.
    def cost(coefficients):
        if min(coefficients) <= 0:
            return UNUSABLE
        weights = _weights(coefficients, w1t, w2t)
        excess = excess_db(weights)
        if not np.isfinite(excess) or not all(corner.stable(weights) for corner in on_grid):
            return UNUSABLE
        return noise_db(weights) + PENALTY * max(0.0, excess)

    start = initial(corners, nominal_peak, w1t, w2t, built)
    found = scipy.optimize.minimize(
        cost, dataclasses.astuple(start), method="Nelder-Mead",
        options={"xatol": 1e-6, "fatol": 1e-6, "maxiter": 4000},
    )
    best = Coefficients(*(float(value) for value in found.x))
    weights = _weights(dataclasses.astuple(best), w1t, w2t)
    if found.fun >= UNUSABLE:
        raise ValueError("no coefficient set keeps every corner stable")
    if excess_db(weights) > 1e-3:
        raise ValueError(f"no coefficient set keeps every realised peak within {ceiling:.2f} dB")
    gains = summer_gains(best, w1t, w2t)
    return Solution(
        coefficients=best,
        gains=gains,
        peaks_db=[ntf.ntf_peak_db(blocks, corner_gains(blocks, gains, built)) for blocks in corners],
        eld_peaks_db=[ntf.ntf_peak_db(blocks, corner_gains(blocks, gains, built)) for blocks in late],
        start=start,
        in_band_db=[10 * np.log10(np.mean(np.abs(corner.ntf(weights)) ** 2)) for corner in in_band],
    )


# COMMAND

def report(names, solution, w1t, w2t):
    lines = [f"{name} = {value:.5f}" for name, value in dataclasses.asdict(solution.coefficients).items()]
    lines += [f"{name} = {value:.5f}" for name, value in zip(("b", "a1", "a2"), solution.gains[:3])]
    lines += [f"w1t = {w1t:g}", f"w2t = {w2t:g}", ""]
    width = max(len("corner"), *(len(name) for name in names))
    lines.append(f"{'corner':<{width}}  ntf_peak_db  eld_ntf_peak_db  in_band_ntf_db")
    for name, peak, late, noise in zip(names, solution.peaks_db, solution.eld_peaks_db, solution.in_band_db):
        lines.append(f"{name:<{width}}  {peak:11.3f}  {late:15.3f}  {noise:14.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.solve",
        description="Loop coefficients with the most in-band suppression at the worst corner, every realised "
                    "NTF peak a margin under 3.5 dB.",
    )
    parser.add_argument("corners", nargs="*", type=Path,
                        help="block figures of one corner per file, 'name = value' lines; the ideal set if none")
    parser.add_argument("--nominal-peak", type=float, default=NOMINAL_PEAK, help="NTF peak gain of the starting set")
    parser.add_argument("--margin", type=float, default=PEAK_MARGIN_DB, help="margin under the 3.5 dB peak, in dB")
    parser.add_argument("--eld", type=float, default=ELD_T, help="extra DAC delay of the late case, in periods")
    parser.add_argument("--w1t", type=float, default=1.0, help="design unity-gain frequency of integrator 1 times T")
    parser.add_argument("--w2t", type=float, default=1.0, help="design unity-gain frequency of integrator 2 times T")
    parser.add_argument("--built", type=float, nargs=3, metavar=("K0", "C1", "C2"), required=True,
                        help="the set that the measured circuit realises")
    args = parser.parse_args(argv)

    if args.corners:
        names = [path.stem for path in args.corners]
        corners = [from_flat(read_flat(path)) for path in args.corners]
    else:
        names, corners = ["ideal"], [ideal()]
    solution = solve(corners, args.nominal_peak, args.eld, args.w1t, args.w2t, Coefficients(*args.built), args.margin)
    print(report(names, solution, args.w1t, args.w2t))
    return 0


if __name__ == "__main__":
    sys.exit(main())
