#!/usr/bin/env python3
"""dc_code: trim search on the replica, then the whole-loop transient, then the mean-code figures."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import dc_code_post

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
DEFAULTS = {"vin_dc": 0.4, "cm_in": 0.70, "vref_dc": 0.400, "dwa_delay": 7.28e-9, "trim_code": 3}
LOOP_PERIODS = 221
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def parameters(environ):
    """Defaults of the decks, overridden by the parameters that signoff passes as SIGNOFF_<NAME>."""
    values = dict(DEFAULTS)
    for name in values:
        text = environ.get(f"SIGNOFF_{name.upper()}")
        if text not in (None, ""):
            values[name] = float(text)
    return values


def inline(text, folder, depth=0, search=()):
    """Inline the project's .include files, each found against its own folder, the project root or
    a folder of the search list (a run folder with generated sources)."""
    if depth > 8:
        raise ValueError("includes nested too deep")

    def expand(match):
        name = match.group(1).strip("'\"")
        for base in (folder, ROOT, *search):
            path = (Path(base) / name).resolve()
            if path.is_file():
                return inline(path.read_text(), path.parent, depth + 1, search)
        raise FileNotFoundError(f"{name}, included from {folder}")

    text = re.sub(r"(?im)^\.include\s+(\S+)[^\n]*$", expand, text)
    return text.replace("$ROOT", str(ROOT))


def compose(body_path, header, netlist, values, search=()):
    """The deck: its title, signoff's header and cells, the parameters signoff did not set, its body."""
    title, body = body_path.read_text().split("\n", 1)
    header_text = Path(header).read_text()
    given = set(re.findall(r"(?im)^\.param\s+(\w+)\s*=", header_text))
    params = "".join(f".param {name}={value:.12g}\n" for name, value in values.items() if name not in given)
    return (f"{title}\n.include {header}\n.include {netlist}\n{params}"
            + inline(body, body_path.parent, search=search))


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def failures(log):
    """The lines of an ngspice log that void its run."""
    return [line for line in log.splitlines() if re.search(r"(?i)\berror\b|fatal|aborted|timestep too small", line)]


def run(deck_text, name, folder):
    """One ngspice run; returns its figures and CPU seconds, or raises if it failed."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    bad = failures(log)
    if result.returncode != 0 or bad:
        raise RuntimeError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(bad[:3])}")
    return figures(result.stdout), cpu


def need(found, name, run_name):
    if name not in found:
        raise RuntimeError(f"{run_name}: no figure {name} in its output")
    return found[name]


def main(environ=os.environ):
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        values = parameters(environ)

        # TRIM SEARCH
        trim, _ = run(compose(BENCHES / "dc_code_trim.sp", header, netlist, values), "trim", folder)
        values["trim_code"] = need(trim, "trim_code", "trim")
        ugf_error = need(trim, "ugf_error_pct", "trim")

        # LOOP
        loop, cpu = run(compose(BENCHES / "dc_code_loop.sp", header, netlist, values), "loop", folder)
        power = need(loop, "avdd_power_mw", "loop")
        result = dc_code_post.analyse(dc_code_post.read_data(folder / "dc_code.dat"), cycles=200)
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"dc_code: {error}", file=sys.stderr)
        return 1

    result.update(trim_code=values["trim_code"], ugf_error_pct=ugf_error, avdd_power_mw=power,
                  loop_cpu_s=cpu, loop_cpu_s_per_period=cpu / LOOP_PERIODS)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
