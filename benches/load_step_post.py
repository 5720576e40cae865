#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# load_step_post.py     figures of the load-step benches
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.load_step import measure_file

# Each bench writes BENCH.txt and prints these figures of it.
FIGURES = {
    "load_step": {
        "undershoot_mv":      lambda result: result.undershoot_mv,
        "settle_us":          lambda result: result.settle_us,
        "overshoot_mv":       lambda result: result.overshoot_mv,
        "settle_release_us":  lambda result: result.settle_release_us,
        "vout_fall_v_per_us": lambda result: result.fall_v_per_us,
    },
    "load_step_fast": {
        "vout_min_v":         lambda result: result.vout_min_v,
        "dip_mv":             lambda result: result.undershoot_mv,
    },
}


def main(arguments):
    bench = arguments[0] if arguments else "load_step"
    if len(arguments) > 1 or bench not in FIGURES:
        print(f"load_step_post: no bench {' '.join(arguments)}; expected one of {', '.join(FIGURES)}",
              file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("load_step_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        result = measure_file(pathlib.Path(folder) / f"{bench}.txt")
    except MeasurementError as error:
        print(f"load_step_post: {error}", file=sys.stderr)
        return 1

    figures = {name: read(result) for name, read in FIGURES[bench].items()}
    if any(math.isnan(value) for value in figures.values()):
        print("load_step_post: a figure is not a number", file=sys.stderr)
        return 1

    # An output that never settles prints as inf, which no limit accepts.
    for name, value in figures.items():
        if math.isinf(value):
            print(f"{name}: vout is still outside 15 mV of its final value at the end of its plateau")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
