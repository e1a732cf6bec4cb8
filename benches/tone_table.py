#!/usr/bin/env python3
"""Table of a make tone run: the transistors at each corner with the model beside them.

Reads the figures that benches/tone.py printed in each corner's command.log. A corner whose log is
missing or lacks a figure is printed as failed, and the exit status is then 1. Each corner is checked
against two bounds: the transistors with the noise estimate added reach at least 64 dB, and the model
lies within 1.5 dB plus the scatter of the transistors' mean, taken as two standard deviations of
the mean of the records from the model's own records (about 1.5 dB for one 2048-period record).
"""

import argparse
import re
import sys
from pathlib import Path

SNDR_MIN_DB = 64.0
AGREEMENT_DB = 1.5
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
# (figure, heading, format)
COLUMNS = (
    ("sndr_db", "SNDR", "{:.1f}"),
    ("sndr_record1_db", "rec 1", "{:.1f}"),
    ("sndr_record2_db", "rec 2", "{:.1f}"),
    ("h2_dbc", "H2", "{:.1f}"),
    ("h3_dbc", "H3", "{:.1f}"),
    ("h4_dbc", "H4", "{:.1f}"),
    ("h5_dbc", "H5", "{:.1f}"),
    ("model_sndr_db", "model", "{:.1f}"),
    ("model_h2_dbc", "m H2", "{:.1f}"),
    ("model_h3_dbc", "m H3", "{:.1f}"),
    ("model_minus_transistor_db", "model-tr", "{:.2f}"),
    ("mean_sigma_db", "sigma", "{:.2f}"),
    ("sndr_with_noise_db", "tr+noise", "{:.1f}"),
    ("model_noisy_sndr_db", "model noisy", "{:.1f}"),
    ("main_transition_error", "transition", "{:.2e}"),
    ("trim_code", "trim", "{:.0f}"),
    ("settings", "settings", "{:.0f}"),
    ("loop_cpu_s_per_period", "CPU-s/T", "{:.2f}"),
)


def read_figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the tone bench's run folder, with a folder for each corner")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    print("\n## Transistors against the model, dB (H in dBc); SNDR is the two records' mean in error power")
    print("| corner | " + " | ".join(heading for _, heading, _ in COLUMNS) + " | bound | 64 dB | agrees |")
    print("|---" * (len(COLUMNS) + 4) + "|")
    status = 0
    for corner in args.corners:
        log = Path(args.folder) / corner / "command.log"
        try:
            figures = read_figures(log)
            cells = [fmt.format(figures[name]) for name, _, fmt in COLUMNS]
        except (OSError, KeyError) as error:
            print(f"| {corner} | failed: {error} |")
            status = 1
            continue
        bound = AGREEMENT_DB + 2 * figures["mean_sigma_db"]
        meets = figures["sndr_with_noise_db"] >= SNDR_MIN_DB
        agrees = abs(figures["model_minus_transistor_db"]) <= bound
        print(f"| {corner} | " + " | ".join(cells) + f" | {bound:.2f} | {'yes' if meets else 'NO'} | "
              f"{'yes' if agrees else 'NO'} |")
    return status


if __name__ == "__main__":
    sys.exit(main())
