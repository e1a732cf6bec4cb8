#!/usr/bin/env python3
"""Effective delays of the direct and main DAC paths at the comparator latch inputs."""

import argparse
import os
import re
import sys

import numpy as np

from dc_code_post import column, crossings
from dc_code_post import read_data as read_columns

PERIOD = 31.25e-9
GRID = 5e-12
RUNS = ("none", "direct", "main")

# Windows in periods after the deciding rising edge. The direct response is averaged for its final
# value well after it settles and before the small share of the step that leaks into the
# integrators has grown. The main ramp is fitted after the op-amp and preamp lags have passed and
# before the preamp leaves its linear range.
DIRECT_FINAL = (1.2, 1.5)
MAIN_FIT = (1.0, 1.6)


def read_data(path):
    """Columns of a wrdata file, with time rising and every value finite."""
    data = read_columns(path)
    rows = np.column_stack(list(data.values()))
    if not np.all(np.isfinite(rows)) or np.any(np.diff(data["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase or a value is not finite")
    return data


def code_steps(time, wave, level):
    return np.sort(np.concatenate([crossings(time, wave, level, rising) for rising in (True, False)]))


def deciding_edge(data, stepped):
    """The last rising clock edge before the stepped code moves, checking that no other code moves."""
    time = column(data, "time")
    clock = column(data, "clk")
    if clock.max() - clock.min() < 0.5:
        raise ValueError("the clock column does not swing")
    mid = 0.5 * (clock.min() + clock.max())
    for name in ("t4", "u4"):
        moves = code_steps(time, column(data, name), mid)
        if name != stepped and moves.size:
            raise ValueError(f"code {name} moves in a run that steps {stepped or 'nothing'}")
        if name == stepped and moves.size != 1:
            raise ValueError(f"code {name} moves {moves.size} times, once expected")
    if stepped is None:
        return None
    step = code_steps(time, column(data, stepped), mid)[0]
    rises = crossings(time, clock, mid, rising=True)
    rises = rises[rises < step]
    if not rises.size:
        raise ValueError(f"no rising clock edge before the {stepped} step")
    return rises[-1]


def response(step, none, edge):
    """Latch input of a step run less the run without a step, on a uniform grid from the edge."""
    end = min(step["time"][-1], none["time"][-1])
    time = np.arange(edge, end, GRID)
    clocks = [np.interp(time, run["time"], column(run, "clk")) for run in (step, none)]
    if np.mean(np.abs(clocks[0] - clocks[1])) > 1e-3:
        raise ValueError("the clocks of the step run and of the run without a step differ")
    latch = [np.interp(time, run["time"], column(run, "latch")) for run in (step, none)]
    return time - edge, latch[0] - latch[1]


def window(time, first, last):
    inside = (time >= first * PERIOD) & (time <= last * PERIOD)
    if time[-1] < last * PERIOD - GRID or np.count_nonzero(inside) < 10:
        raise ValueError(f"the run ends before {last} periods after the deciding edge")
    return inside


def first_moment(time, wave, final_window=DIRECT_FINAL):
    """First moment of the impulse response, from a step response that starts at time 0."""
    settled = window(time, *final_window)
    final = np.mean(wave[settled])
    spread = np.max(np.abs(wave[settled] - final))
    if not abs(final) > 20 * spread:
        raise ValueError(f"the step response has not settled ({final:.3g} V, spread {spread:.3g} V)")
    keep = time <= final_window[1] * PERIOD
    shortfall = 1 - wave[keep] / final
    return float(np.sum(0.5 * (shortfall[1:] + shortfall[:-1]) * np.diff(time[keep])))


def ramp_intercept(time, wave, fit_window=MAIN_FIT):
    """Time where the ramp fitted over the window, a line with some curvature, crosses zero."""
    inside = window(time, *fit_window)
    scale = PERIOD
    curvature, slope, offset = np.polyfit(time[inside] / scale, wave[inside], 2)
    first = fit_window[0]
    roots = np.roots([curvature, slope, offset]) if abs(curvature) > 1e-12 * abs(slope) else [-offset / slope]
    roots = [root.real for root in np.atleast_1d(roots) if abs(root.imag) < 1e-9 and 0 < root.real < first]
    if not roots or abs(slope + 2 * curvature * first) < 1e-9:
        raise ValueError("the main response is no ramp that starts after the deciding edge")
    # of two roots, the one nearer the window belongs to the ramp
    return float(max(roots) * scale)


def analyse(runs):
    for name in RUNS:
        if name not in runs:
            raise ValueError(f"no {name} run")
    deciding_edge(runs["none"], None)
    edges = {name: deciding_edge(runs[name], code) for name, code in (("direct", "t4"), ("main", "u4"))}
    if abs(edges["direct"] - edges["main"]) > 0.01 * PERIOD:
        raise ValueError("the direct and main steps follow different clock edges")
    time, direct = response(runs["direct"], runs["none"], edges["direct"])
    direct_delay = first_moment(time, direct)
    time, main = response(runs["main"], runs["none"], edges["main"])
    main_delay = ramp_intercept(time, main)
    return {"direct_delay_t": direct_delay / PERIOD, "main_delay_t": main_delay / PERIOD}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="folder of loop_delay_RUN.dat (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        runs = {name: read_data(os.path.join(folder, f"loop_delay_{name}.dat")) for name in RUNS}
        figures = analyse(runs)
    except (OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"loop_delay_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
