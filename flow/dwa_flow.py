#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CONFIG = FLOW / "dwa/config.mk"
SDC = FLOW / "dwa/constraint.sdc"
REPORT = FLOW / "dwa/report.tcl"
CORNERS = ("slow", "fast")
STA_FIGURES = ("unannotated_drivers", "setup_slack", "hold_slack", "input_to_output_latest",
               "clock_to_output_latest", "clock_to_output_earliest")
FLOW_LIMIT_S = 1800
STA_LIMIT_S = 300


class FlowError(Exception):
    pass


def read_sta_figures(text):
    """The report script's 'dwa_figure NAME VALUE' lines, each once and finite."""
    found = {}
    for name, value in re.findall(r"(?m)^dwa_figure (\w+) (\S+)$", text):
        if name in found:
            raise FlowError(f"{name} reported twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value}") from None
        # An unconstrained design reports slacks of about 1e30.
        if not math.isfinite(number) or abs(number) > 1e3:
            raise FlowError(f"{name} is out of range: {value}")
        found[name] = number
    missing = [name for name in STA_FIGURES if name not in found]
    if missing:
        raise FlowError(f"missing from the timing report: {', '.join(missing)}")
    return found


def route_violations(metrics_text, drc_text):
    """Detailed-route violations, the larger of the flow's metric and the entries of its DRC report."""
    try:
        count = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the route metrics hold no detailedroute__route__drc_errors") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"the route violation count is not a count: {count!r}")
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_text))
    return max(count, listed)


def unescape_spef(text):
    """OpenSTA finds no instance whose name the SPEF writer escaped (clkbuf_0_in\\[7\\]), so the
    clock tree would go unannotated; the plain name is found."""
    return text.replace("\\[", "[").replace("\\]", "]")


def corner_libraries(flow_home, work):
    """The Liberty file of each corner, as the flow's configuration sets it."""
    command = ["make", "-s", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    command += [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=STA_LIMIT_S)
    libraries = dict(re.findall(r"(?m)^(SLOW|FAST)_LIB_FILES: (\S+)\s*$", done.stdout))
    found = {}
    for corner in CORNERS:
        path = Path(libraries.get(corner.upper(), ""))
        if done.returncode != 0 or not path.is_file():
            raise FlowError(f"no Liberty file for the {corner} corner: {done.stderr.strip()[-300:]}")
        found[corner] = path
    return found


def run_flow(flow_home, work):
    log = work / "flow.log"
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]
    start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as handle:
        done = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT, timeout=FLOW_LIMIT_S)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    wall = time.monotonic() - start
    (work / "flow_time.txt").write_text(f"wall {wall:.0f} s, CPU {cpu:.0f} s\n")
    print(f"dwa_flow: the flow took {wall:.0f} s wall and {cpu:.0f} s CPU", file=sys.stderr)
    if done.returncode != 0:
        raise FlowError(f"the flow failed ({done.returncode}), see {log}")


def run_sta(corner, library, results, spef, work):
    log = work / f"sta_{corner}.log"
    environment = dict(os.environ, DWA_LIB=str(library), DWA_ODB=str(results / "6_final.odb"),
                       DWA_SDC=str(SDC), DWA_SPEF=str(spef))
    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(REPORT)], cwd=work,
                          env=environment, capture_output=True, text=True, timeout=STA_LIMIT_S)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(\[ERROR|Error)", done.stdout + done.stderr):
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    figures = read_sta_figures(done.stdout)
    if figures["unannotated_drivers"] != 0:
        raise FlowError(f"{figures['unannotated_drivers']:.0f} loaded drivers lack parasitics at the {corner} corner")
    return figures


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("dwa_flow: FLOW_HOME does not hold the flow's Makefile", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/dwa_flow")
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    try:
        libraries = corner_libraries(flow_home, work)
        run_flow(flow_home, work)

        results = work / "results/sky130hd/dwa/base"
        for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {name}")
        drc = work / "reports/sky130hd/dwa/base/5_route_drc.rpt"
        violations = route_violations((work / "logs/sky130hd/dwa/base/5_2_route.json").read_text(),
                                      drc.read_text() if drc.is_file() else "")

        spef = work / "dwa_final.spef"
        spef.write_text(unescape_spef((results / "6_final.spef").read_text()))
        timing = {corner: run_sta(corner, libraries[corner], results, spef, work) for corner in CORNERS}
    except (OSError, FlowError, subprocess.TimeoutExpired) as error:
        print(f"dwa_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"{corner}_setup_slack_ns = {timing[corner]['setup_slack']:.3f}")
        print(f"{corner}_hold_slack_ns = {timing[corner]['hold_slack']:.3f}")
    # Latest output after the rising edge, through the thermometer inputs and their 2 ns delay
    print(f"slow_worst_output_ns = {timing['slow']['input_to_output_latest']:.3f}")
    # Pointer path, from the falling edge at the clock pin
    print(f"slow_clock_to_output_ns = {timing['slow']['clock_to_output_latest']:.3f}")
    print(f"fast_shortest_output_ns = {timing['fast']['clock_to_output_earliest']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
