#!/usr/bin/env python3
"""agreement: mean code of the transistor loop against the model's DC transfer at -6 dBFS."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

import dc_code
import dc_code_post
import model_blocks
from model import blocks as model_blocks_set
from model import loop

# The model's mean settles slowly at a DC input, so it is averaged over many more periods than the
# transistor window of 200.
MODEL_PERIODS = 20000
MODEL_SETTLE = 500


def model_mean_volts(blocks, vin):
    run = loop.simulate(blocks, MODEL_SETTLE + MODEL_PERIODS, dc=vin / blocks.full_scale_v)
    return float(np.mean(loop.levels(run.codes[MODEL_SETTLE:]))) * blocks.full_scale_v


def main(environ=os.environ):
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        values = dc_code.parameters(environ)

        # TRIM AND MODEL BLOCKS
        # Both trim searches start from a run at the default code. The blocks run first, because
        # they are cheap and their trim code must be the loop's.
        trim, _ = dc_code.run(dc_code.compose(dc_code.BENCHES / "dc_code_trim.sp", header, netlist, values),
                              "trim", folder)
        raw, block_cpu = model_blocks.simulate(folder, header, netlist, dict(values))
        values["trim_code"] = dc_code.need(trim, "trim_code", "trim")
        flat, side = model_blocks.figures(raw, mismatch=False)
        if side["trim_code"] != values["trim_code"]:
            raise RuntimeError(f"the model's trim code {side['trim_code']} is not the loop's {values['trim_code']}")
        blocks = model_blocks_set.from_flat(flat)
        (folder / "blocks.txt").write_text(model_blocks_set.write_flat(blocks))

        # TRANSISTORS
        _, loop_cpu = dc_code.run(dc_code.compose(dc_code.BENCHES / "dc_code_loop.sp", header, netlist, values),
                                  "loop", folder)
        transistors = dc_code_post.analyse(dc_code_post.read_data(folder / "dc_code.dat"), cycles=200)
        model_volts = model_mean_volts(blocks, transistors["input_v"])
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    result = {
        "dc_diff_pct": abs(model_volts - transistors["mean_output_v"]) / (2 * model_blocks.FULL_SCALE) * 100,
        "transistor_output_v": transistors["mean_output_v"],
        "model_output_v": model_volts,
        "input_v": transistors["input_v"],
        "trim_code": values["trim_code"],
        "loop_cpu_s": loop_cpu,
        "loop_cpu_s_per_period": loop_cpu / dc_code.LOOP_PERIODS,
        "block_cpu_s": block_cpu,
    }
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
