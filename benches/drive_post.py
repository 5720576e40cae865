#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drive_post.py         figures of the gate drive bench
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.drive import measure_file


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("drive_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        result = measure_file(pathlib.Path(folder) / "drive.txt")
    except MeasurementError as error:
        print(f"drive_post: {error}", file=sys.stderr)
        return 1

    # point table, as debug lines that are not figures
    for point, pulldown in zip(result.points, result.pulldown):
        print(f"drawn {point.drawn * 1e6:7.3f} uA: pull-down {pulldown * 1e6:9.3f} uA")

    print(f"drive_min_slope = {result.min_slope:.4g}")
    print(f"drive_falling_points = {result.falling_points}")
    print(f"drive_max_ua = {result.max_drawn * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
