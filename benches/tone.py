#!/usr/bin/env python3
"""tone: the whole loop on transistors with a -6 dBFS tone, and the model beside it on the same stimulus.

The transistor loop runs RECORDS records of PERIODS periods after SETTLE periods of settling, each
with its own clock seed, at the same time. Its SNDR is the records' mean in error power, with the
harmonics H2 to H5 beside it. The model runs the same tone, record length, settling and estimator
over MODEL_SEEDS seeds with its thermal noise off, since ngspice's devices make no noise in a
transient, and its SNDR is their mean in error power. The input-referred noise of the model's
integrator figures is then added to the transistors' error apart, for the 64 dB check.
"""

import dataclasses
import os
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

import dc_code
import dc_code_post
import make_clock
import model_blocks
from model import blocks as model_blocks_set
from model import figures as model_figures
from model import loop, spectrum

RECORDS = 2
PERIODS = 2048  # the deck's record; 46.875 kHz has three cycles in it, so H5 (234 kHz) stays in the band
SETTLE = 64
TONE_HZ = 46875.0
LEVEL_DBFS = -6.0
MODEL_SEEDS = 10
ORDERS = (2, 3, 4, 5)
FIRST_EDGE_NS = 5.0
# the bench clock of dc_code: 200 ps edges and 5 ps rms of jitter on each edge
EDGE_S = 200e-12
JITTER_S = 5e-12
# The deck's own settings (0), and those that the settings check puts in their place: dc_code's loop
# transient settings (1) and a tighter tolerance (2).
SETTINGS = {0: "option reltol=1e-4\noption bypass=0\n",
            1: "option reltol=1e-3\noption bypass=1\n",
            2: "option reltol=1e-5\noption bypass=0\n"}


# ONE RECORD

def record_nodes(data, periods=PERIODS):
    """Codes and loop-filter nodes at the last `periods` rising clock edges of a tone.dat record.

    dout holds from just after the falling edge to the next one, so each rising edge reads the
    code decided at the edge before it, and the nodes are read at the same edge.
    """
    time = dc_code_post.column(data, "time")
    clock = dc_code_post.column(data, "clk")
    if clock.max() - clock.min() < 0.5:
        raise ValueError("the clock column does not swing")
    mid = 0.5 * (clock.min() + clock.max())
    rises = dc_code_post.crossings(time, clock, mid, rising=True)
    rises = rises[rises < time[-1] - 0.1 * dc_code_post.PERIOD]
    if rises.size < periods + SETTLE // 2:
        raise ValueError(f"only {rises.size} clock edges in the record, {periods} after settling asked for")
    window = rises[-periods:]
    codes = sum(dc_code_post.bits_at(time, dc_code_post.column(data, f"dout{bit}"), window, mid)
                for bit in range(dc_code_post.UNITS))
    nodes = {name: np.interp(window, time, dc_code_post.column(data, name))
             for name in ("vin", "x1", "x2", "y", "vg1", "vg1_cm")}
    return np.asarray(codes, dtype=int), nodes


def record_figures(codes, fs=1 / dc_code_post.PERIOD, f_in=TONE_HZ, periods=PERIODS):
    """SNDR and harmonics of one record, which must hold exactly `periods` codes from 0 to 7."""
    codes = np.asarray(codes)
    if codes.shape != (periods,):
        raise ValueError(f"a record of {codes.size} codes, {periods} expected")
    if codes.min() < 0 or codes.max() > dc_code_post.UNITS:
        raise ValueError("a code outside 0 to 7")
    sndr = spectrum.sndr_db(codes, fs, spectrum.BAND_HZ, f_in)
    return sndr, spectrum.harmonics_dbc(codes, fs, spectrum.BAND_HZ, f_in, ORDERS)


def summary(results, prefix=""):
    """Error-power mean of SNDRs and power means of harmonics over records."""
    sndrs = [sndr for sndr, _ in results]
    figures = {f"{prefix}sndr_db": spectrum.mean_error_db(sndrs),
               f"{prefix}record_sigma_db": float(np.std(sndrs, ddof=1)) if len(sndrs) > 1 else 0.0}
    for order in ORDERS:
        figures[f"{prefix}h{order}_dbc"] = spectrum.power_mean_db([h[order] for _, h in results])
    return figures


def with_noise_db(sndr, blocks, amplitude):
    """SNDR with the model's input-referred noise over the record's band added to the error in power."""
    noise = model_figures.input_noise_power(blocks, PERIODS)
    signal = (amplitude * blocks.full_scale_v) ** 2 / 2
    return float(-10 * np.log10(10 ** (-sndr / 10) + noise / signal)), float(np.sqrt(noise))


# MODEL

def model_records(blocks, seeds=MODEL_SEEDS, amplitude=10 ** (LEVEL_DBFS / 20)):
    results = []
    for seed in range(1, seeds + 1):
        run = loop.simulate(blocks, SETTLE + PERIODS, amplitude=amplitude, frequency=TONE_HZ, seed=seed)
        results.append(record_figures(run.codes[SETTLE:], fs=blocks.fs))
    return results


# TRANSISTORS

def run_record(deck_text, folder, outcome, key):
    """One ngspice run in its own folder, its CPU time from its own rusage."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tone.sp").write_text(deck_text)
    with open(folder / "tone.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "tone.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    bad = dc_code.failures((folder / "tone.log").read_text())
    outcome[key] = (process.returncode, bad, usage.ru_utime + usage.ru_stime)


def transistor_records(folder, header, netlist, values, settings, records=RECORDS):
    outcome, threads = {}, []
    for seed in range(1, records + 1):
        sub = folder / f"record{seed}"
        sub.mkdir(parents=True, exist_ok=True)
        edges = make_clock.edge_times(SETTLE + PERIODS + 4, dc_code_post.PERIOD, JITTER_S, seed)
        points = make_clock.pwl_points(edges, EDGE_S, FIRST_EDGE_NS * 1e-9)
        with open(sub / "tone_clock.inc", "w") as handle:
            make_clock.write_source(handle, points, "vclk", "clk_source",
                                    f"benches/tone.py with make_clock's edges, seed {seed}")
        text = dc_code.compose(dc_code.BENCHES / "tone_loop.sp", header, netlist, values, search=(sub,))
        if SETTINGS[0] not in text:
            raise RuntimeError("tone_loop.sp no longer holds the settings that tone.py expects")
        text = text.replace(SETTINGS[0], SETTINGS[settings])
        threads.append(threading.Thread(target=run_record, args=(text, sub, outcome, seed)))
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    results, cpu = [], []
    for seed in range(1, records + 1):
        sub = folder / f"record{seed}"
        code, bad, seconds = outcome.get(seed, (None, ["no outcome"], 0.0))
        if code != 0 or bad:
            raise RuntimeError(f"record {seed}: ngspice failed ({code}): {'; '.join(bad[:3])}")
        codes, nodes = record_nodes(dc_code_post.read_data(sub / "tone.dat"))
        np.savez(sub / "record.npz", codes=codes, **nodes)
        results.append(record_figures(codes))
        cpu.append(seconds)
    return results, cpu


def main(environ=os.environ):
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        values = dc_code.parameters(environ)
        settings = int(float(environ.get("SIGNOFF_SETTINGS", "0") or 0))
        if settings not in SETTINGS:
            raise ValueError(f"settings {settings} is none of {sorted(SETTINGS)}")
        records = int(float(environ.get("SIGNOFF_RECORDS", str(RECORDS)) or RECORDS))
        if records < 1:
            raise ValueError(f"{records} records asked for")
        amplitude = 10 ** (LEVEL_DBFS / 20)

        # BLOCKS AND TRIM
        # No mismatch on either side: the blocks are nominal, and so is the transistor loop.
        raw, block_cpu = model_blocks.simulate(folder, header, netlist, dict(values))
        flat, side = model_blocks.figures(raw, mismatch=False)
        blocks = model_blocks_set.from_flat(flat)
        (folder / "blocks.txt").write_text(model_blocks_set.write_flat(blocks))
        values.update(trim_code=side["trim_code"], vin_dc=0.0, vin_amp=amplitude * model_blocks.FULL_SCALE, vin_hz=TONE_HZ)

        # TRANSISTORS
        transistor, cpu = transistor_records(folder, header, netlist, values, settings, records)

        # MODEL
        quiet = dataclasses.replace(blocks, input_noise_psd=0.0, summing_noise_psd=0.0)
        model = model_records(quiet)
        noisy = model_records(blocks)
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1

    result = summary(transistor)
    for index, (sndr, _) in enumerate(transistor, start=1):
        result[f"sndr_record{index}_db"] = sndr
    result.update(summary(model, "model_"))
    result["model_noisy_sndr_db"] = summary(noisy)["sndr_db"]
    result["model_minus_transistor_db"] = result["model_sndr_db"] - result["sndr_db"]
    # the scatter of a mean of RECORDS records, from the model's records, which are many
    result["mean_sigma_db"] = result["model_record_sigma_db"] / np.sqrt(records)
    result["sndr_with_noise_db"], noise_v = with_noise_db(result["sndr_db"], blocks, amplitude)
    result["input_noise_uv"] = noise_v * 1e6
    result["main_transition_error"] = blocks.main_transition_error
    result.update(trim_code=values["trim_code"], settings=float(settings), block_cpu_s=block_cpu,
                  loop_cpu_s=max(cpu), loop_cpu_s_per_period=max(cpu) / (SETTLE + PERIODS))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
