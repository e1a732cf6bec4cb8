#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
RTL = ROOT / "rtl/dwa.sv"
TIME_LIMIT_S = 600
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# The simulator's lines that each bench needs, and those it passes on
BENCH = {
    "tb": {"source": "dwa_tb.sv", "needs": ["failures", "checked_cycles"],
           "prints": ["failures", "checked_cycles"]},
    "reset": {"source": "dwa_reset.sv", "needs": ["start_unknown", "samples", "unknown_outputs"],
              "prints": ["unknown_outputs"]},
}


def read_figures(text, names):
    """Integer figures of the simulator's 'name = N' lines; each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        if not re.fullmatch(r"-?\d+", value):
            raise ValueError(f"{name} is not a count: {value}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing from the simulator's output: {', '.join(missing)}")
    return found


def judge_reset(figures):
    """The reset test proves nothing unless the logic started unknown and was sampled."""
    if figures["start_unknown"] <= 0:
        raise ValueError("the logic did not start unknown")
    if figures["samples"] <= 0:
        raise ValueError("no output samples after reset")


def simulate(bench, folder):
    source = BENCHES / BENCH[bench]["source"]
    image = folder / f"{source.stem}.vvp"
    log = folder / f"{source.stem}.log"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(source)],
                           capture_output=True, text=True, timeout=TIME_LIMIT_S)
    log.write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed ({build.returncode}), see {log}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                         timeout=TIME_LIMIT_S)
    text = run.stdout + run.stderr
    with log.open("a") as handle:
        handle.write(text)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed ({run.returncode}), see {log}")
    if "$finish called" not in text:
        raise RuntimeError(f"the simulation ended before $finish, see {log}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCH))
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/dwa_logic" / args.bench)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = simulate(args.bench, folder)
        figures = read_figures(text, BENCH[args.bench]["needs"])
        if args.bench == "reset":
            judge_reset(figures)
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"dwa_logic {args.bench}: {error}", file=sys.stderr)
        return 1

    for name in BENCH[args.bench]["prints"]:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
