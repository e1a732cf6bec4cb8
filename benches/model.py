#!/usr/bin/env python3
"""model: block simulations of the corner, then the behavioural model's figures."""

import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import dc_code
import model_blocks
from model import blocks as model_blocks_set
from model import figures as model_figures
from model import spectrum

# One mismatch sample stands for the chip at every corner, unless signoff runs the bench for a
# sample of its own.
MISMATCH_SEED = 1


def main(environ=os.environ):
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        netlist = environ["SIGNOFF_NETLIST"]
        header = environ["SIGNOFF_HEADER"]
        seed = environ.get("SIGNOFF_SEED", "")
        if seed:
            sample = model_blocks.mismatch_header(header, folder, int(seed))
            header = model_blocks.nominal_header(header, folder)
        else:
            sample = model_blocks.mismatch_header(header, folder, MISMATCH_SEED)
        values = dc_code.parameters(environ)

        # The runs of one signoff invocation share the nominal runs of each corner (one per key).
        raw, block_cpu = model_blocks.simulate(folder, header, netlist, values, sample,
                                               store=folder.parent / "nominal_blocks")
        flat, side = model_blocks.figures(raw, mismatch=True)
        blocks = model_blocks_set.from_flat(flat)
        (folder / "blocks.txt").write_text(model_blocks_set.write_flat(blocks))

        # A mismatch sample's run is judged on its SNDR alone.
        started = time.process_time()
        if seed:
            worst_tone, sndr = spectrum.worst(model_figures.tone_sndrs(blocks))
            result = {"sndr_db": sndr, "worst_tone_hz": worst_tone}
        else:
            result = model_figures.corner_figures(blocks)
            result["opamp1_noise_cost_db"] = model_figures.noise_cost_db(blocks, result["sndr_db"],
                                                                         side["opamp1_noise_share"])
            # loop_delay reads its delays from the clock pin's rising edge, the model from the comparators' sampling
            result["direct_delay_t"] += side["sample_t"]
            result["main_delay_t"] += side["sample_t"]
        model_cpu = time.process_time() - started
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    result.update(side, block_cpu_s=block_cpu, model_cpu_s=model_cpu, cpu_s=block_cpu + model_cpu)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
