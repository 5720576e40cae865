#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability_post.py     phase margins of the outer and Cf loops
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.tian import measure_file

BREAKS = ("outer", "cf")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stability_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    failed = False
    for name in BREAKS:
        try:
            _, _, result = measure_file(pathlib.Path(folder) / f"tian_{name}.txt")
        except MeasurementError as error:
            print(f"stability_post: {name} loop: {error}", file=sys.stderr)
            failed = True
            continue
        if result.unity_gain_hz is None:
            print(f"pm_{name}_deg = {result.phase_margin_deg:.4g}")
            print(f"note: {name} loop has no crossover, |T| peaks at {-result.gain_margin_db:.2f} dB "
                  f"at {result.gain_margin_hz:.4g} Hz")
            print(f"gm_{name}_db = {result.gain_margin_db:.4g}")
            if name == "cf":
                print("cf_crossover_mhz = 0")
            continue
        if not (math.isfinite(result.phase_margin_deg) and math.isfinite(result.unity_gain_hz)):
            print(f"stability_post: {name} loop: a margin is not finite", file=sys.stderr)
            failed = True
            continue

        print(f"pm_{name}_deg = {result.phase_margin_deg:.4g}")
        print(f"ugf_{name}_hz = {result.unity_gain_hz:.4g}")
        if name == "cf":
            print(f"cf_crossover_mhz = {result.unity_gain_hz / 1e6:.4g}")
        if result.gain_margin_db is None:
            print(f"gm_{name}_db: the phase does not reach -180 deg with |T| below 1 in the sweep")
        else:
            print(f"gm_{name}_db = {result.gain_margin_db:.4g}")
            print(f"gm_{name}_hz = {result.gain_margin_hz:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
