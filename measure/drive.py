# ----------------------------------------------------------------------------
# drive.py              gate pull-down against current drawn through Cf
# ----------------------------------------------------------------------------
"""Gate pull-down current of the core against the current drawn through Cf.

The bench drives cf_top with falling ramps of rising slope, each followed by
a return to the rest level. A ramp draws a steady current out of cf_top, and
the source holding the gate supplies the pull-down that the core answers
with. The record holds time, the drawn current, the supplied gate current
and the drive voltage at cf_top.

A ramp is a run of samples more than 5 mV below the drive's rest level (its
first value). Its end is the lowest drive voltage of the run. Both currents
are read 1 ns before each end, and the supplied current also 50 ns before
that: it may move by at most 5% of the pull-down step into the point, or of
a tenth of the whole pull-down's span where the step is smaller, which keeps
a slope's error near 5% where the pull-down moves. The rest point is read
1 ns before the drive first leaves its rest level by 0.1 mV. The pull-down
of a point is its supplied current less that of the rest point, and the
slope between consecutive points is the rise of the pull-down over the rise
of the drawn current.
"""

import dataclasses

import numpy as np

from measure import MeasurementError
from measure.wrdata import read_columns

RAMP_DEPTH = 5e-3
REST_BAND = 1e-4
READ_BEFORE = 1e-9
SETTLE_WINDOW = 50e-9
SETTLE_FRACTION = 0.05
SPAN_SHARE = 0.1


@dataclasses.dataclass(frozen=True)
class Point:
    time: float
    drawn: float
    supplied: float


@dataclasses.dataclass(frozen=True)
class DriveResult:
    points: tuple
    pulldown: np.ndarray
    slopes: np.ndarray
    min_slope: float
    falling_points: int
    max_drawn: float


# ----------------------------------------------------------------------------
# Ramps
# ----------------------------------------------------------------------------

def find_ramps(time, drive):
    """(start, end) times of every ramp below the drive's rest level."""
    below = drive < drive[0] - RAMP_DEPTH
    ramps = []
    index = 0
    while index < len(time):
        if not below[index]:
            index += 1
            continue
        last = index
        while last + 1 < len(time) and below[last + 1]:
            last += 1
        lowest = index + int(np.argmin(drive[index:last + 1]))
        ramps.append((float(time[index]), float(time[lowest])))
        index = last + 1
    return ramps


def read_points(time, drawn, supplied, drive, ramps):
    """The rest point and one point a ramp, checked for settling."""
    leaves = np.flatnonzero(drive < drive[0] - REST_BAND)
    rest = time[leaves[0]] - READ_BEFORE
    if rest < time[0]:
        raise MeasurementError("the record has no rest before its first ramp")
    at = lambda values, t: float(np.interp(t, time, values))
    points = [Point(float(rest), at(drawn, rest), at(supplied, rest))]
    for start, end in ramps:
        t = end - READ_BEFORE
        if t - SETTLE_WINDOW < start:
            raise MeasurementError(f"the ramp ending at {end * 1e9:.4g} ns is shorter than {SETTLE_WINDOW * 1e9:g} ns")
        points.append(Point(t, at(drawn, t), at(supplied, t)))

    span = max(abs(point.supplied - points[0].supplied) for point in points)
    for before, point in zip(points, points[1:]):
        earlier = at(supplied, point.time - SETTLE_WINDOW)
        step = max(abs(point.supplied - before.supplied), SPAN_SHARE * span)
        if abs(point.supplied - earlier) > SETTLE_FRACTION * step:
            raise MeasurementError(
                f"the supplied current has not settled at the end of the ramp drawing "
                f"{point.drawn * 1e6:.3g} uA")
    return points


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure(time, drawn, supplied, drive):
    """Pull-down current and its slopes over ramps of drawn current.

    drawn is the current drawn out of cf_top and supplied the current that
    the gate source supplies into the gate, both in amperes, and drive the
    voltage at cf_top. Raises MeasurementError when the record is malformed,
    when fewer than two ramps are found, when a ramp does not draw more than
    the point before it, or when a ramp ends unsettled.
    """
    time, drawn, supplied, drive = (np.asarray(v, dtype=float) for v in (time, drawn, supplied, drive))
    if not (time.shape == drawn.shape == supplied.shape == drive.shape) or time.ndim != 1:
        raise MeasurementError("time, currents and drive must be vectors of one length")
    if time.size < 3:
        raise MeasurementError("the record has fewer than three samples")
    if not all(np.all(np.isfinite(v)) for v in (time, drawn, supplied, drive)):
        raise MeasurementError("the record holds a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time does not increase")

    ramps = find_ramps(time, drive)
    if len(ramps) < 2:
        raise MeasurementError(f"the record holds {len(ramps)} ramps where two or more are needed")
    points = read_points(time, drawn, supplied, drive, ramps)
    levels = np.array([point.drawn for point in points])
    if not np.all(np.diff(levels) > 0):
        raise MeasurementError("the drawn current does not rise from ramp to ramp")

    pulldown = np.array([point.supplied for point in points]) - points[0].supplied
    slopes = np.diff(pulldown) / np.diff(levels)
    return DriveResult(
        points=tuple(points),
        pulldown=pulldown,
        slopes=slopes,
        min_slope=float(np.min(slopes)),
        falling_points=int(np.count_nonzero(np.diff(pulldown) < 0)),
        max_drawn=float(levels[-1]),
    )


def read_record(path):
    """Reads time, drawn current, supplied gate current and drive voltage from a wrdata file."""
    time, (drawn, supplied, drive) = read_columns(path, 3)
    return time, drawn, supplied, drive


def measure_file(path):
    return measure(*read_record(path))
