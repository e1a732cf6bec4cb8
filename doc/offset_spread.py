#!/usr/bin/env python3
"""SNDR of the model at one corner over the comparator offsets of many mismatch samples."""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "doc")]

from model import figures, spectrum  # noqa: E402
from model.blocks import from_flat, read_flat  # noqa: E402
from plots import LIMITS, read_limit  # noqa: E402

UNITS = 7
OFFSET = re.compile(r"^offset_mv_([0-6]) = (\S+)$", re.MULTILINE)


def read_offsets(log):
    """The seven offsets of one comparator_offset run, in volts."""
    found = {int(k): float(value) for k, value in OFFSET.findall(Path(log).read_text())}
    if sorted(found) != list(range(UNITS)):
        raise ValueError(f"{log}: expected offset_mv_0 to offset_mv_6")
    return np.array([found[k] for k in range(UNITS)]) * 1e-3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of one model run at one corner")
    parser.add_argument("samples", type=Path, nargs="+", help="run.log of each comparator_offset sample")
    parser.add_argument("--length", type=int, default=figures.SAMPLES)
    args = parser.parse_args(argv)

    blocks = from_flat(read_flat(args.run / "blocks.txt"))
    scale = re.search(r"^node_scale_v = (\S+)$", (args.run / "command.log").read_text(), re.MULTILINE)
    if not scale:
        raise SystemExit(f"{args.run}/command.log has no node_scale_v")
    scale = float(scale.group(1))
    own = read_offsets(args.run / "comparator_offset.log")
    limit = read_limit(LIMITS, "sndr", "min")

    # swap the model run's own offsets for each sample's
    results = []
    for log in args.samples:
        thresholds = np.array(blocks.thresholds) + (read_offsets(log) - own) / scale
        sample = dataclasses.replace(blocks, thresholds=tuple(thresholds))
        _, sndr = spectrum.worst(figures.tone_sndrs(sample, samples=args.length))
        results.append(sndr)
        print(f"{log}: sndr_db = {sndr:.3f}", flush=True)

    results = np.array(results)
    print(f"samples = {results.size}")
    print(f"sndr_db_min = {results.min():.3f}")
    print(f"sndr_db_median = {np.median(results):.3f}")
    print(f"sndr_limit_db = {limit:g}")
    print(f"below_limit = {int(np.sum(results < limit))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
