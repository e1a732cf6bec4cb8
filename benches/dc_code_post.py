#!/usr/bin/env python3
"""Mean output code, DC error and loop delay from a dc_code run."""

import argparse
import os
import re
import sys

import numpy as np

FULL_SCALE = 0.8  # differential peak, V
UNITS = 7
PERIOD = 31.25e-9


def read_data(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if not names or rows.shape[1] != len(names) or rows.shape[0] < 10:
        raise ValueError(f"{path}: expected a header and at least 10 rows of {len(names)} columns")
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): rows[:, index] for index, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise ValueError(f"no column {name}; found {', '.join(data)}")
    return data[name]


def crossings(time, wave, level, rising):
    """Times where wave crosses level in one direction, linearly interpolated."""
    above = wave > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def bits_at(time, wave, instants, level):
    return (np.interp(instants, time, wave) > level).astype(int)


def dc_error_pct(mean_volts, vin):
    """Distance of the mean output from the input, in % of the 1.6 V peak-to-peak full scale."""
    return abs(mean_volts - vin) / (2 * FULL_SCALE) * 100


def code_volts(count):
    return (2 * np.asarray(count, dtype=float) - UNITS) / UNITS * FULL_SCALE


def analyse(data, cycles, bits=UNITS):
    time = column(data, "time")
    clock = column(data, "clk")
    mid = 0.5 * (clock.min() + clock.max())
    if clock.max() - clock.min() < 0.5:
        raise ValueError("the clock column does not swing")
    rises = crossings(time, clock, mid, rising=True)
    rises = rises[rises < time[-1] - 0.1 * PERIOD]
    if len(rises) < cycles + 1:
        raise ValueError(f"only {len(rises)} clock edges, {cycles} cycles asked for")
    window = rises[-cycles:]

    # dout holds from just after the falling edge until the next one, so each rising edge samples it
    waves = [column(data, f"dout{bit}") for bit in range(bits)]
    count = sum(bits_at(time, wave, window, mid) for wave in waves)
    mean_count = float(np.mean(count))
    vin = float(np.mean(np.interp(window, time, column(data, "vin"))))
    mean_volts = float(code_volts(mean_count))

    # loop delay: clock rise to the first dout edge within that period
    delays = []
    edges = np.sort(np.concatenate([crossings(time, wave, mid, rising) for wave in waves for rising in (True, False)]))
    for start in window[:-1]:
        after = edges[(edges > start) & (edges < start + PERIOD)]
        if after.size:
            delays.append(after[0] - start)
    if not delays:
        raise ValueError("dout never changed in the window, so the loop delay is unknown")
    return {
        "mean_code": mean_count,
        "mean_output_v": mean_volts,
        "input_v": vin,
        "error_pct": dc_error_pct(mean_volts, vin),
        "loop_delay_ns": float(np.median(delays)) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file (default: dc_code.dat in $SIGNOFF_DIR)")
    parser.add_argument("--cycles", type=int, default=200)
    args = parser.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dc_code.dat")
    try:
        figures = analyse(read_data(path), args.cycles)
    except (OSError, ValueError) as error:
        print(f"dc_code_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
