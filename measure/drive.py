# ----------------------------------------------------------------------------
# drive.py              gate pull-down against a staircase of drawn current
# ----------------------------------------------------------------------------
"""Gate pull-down current of the core against the current drawn through Cf.

The record holds a staircase of current drawn out of the core's Cf input
and the current that the source holding the gate supplies into it. Stairs
are found from the drawn current itself. A stair is a run of at least
20 ns over which the drawn current stays within 0.01% of the staircase's
span of its first value. The band is that narrow because ngspice places a
sample a few picoseconds after each breakpoint, and that sample belongs to
the next edge. Both currents are sampled at the last sample of each stair.

The first stair must draw no current, and every later stair must draw more
than the one before. The pull-down current of a stair is the supplied
current less that of the first stair. The slope between consecutive stairs
is the rise of the pull-down current over the rise of the drawn current.
"""

import dataclasses

import numpy as np

from measure import MeasurementError
from measure.wrdata import read_columns

LEVEL_FRACTION = 1e-4
MIN_STAIR = 20e-9
MIN_SPAN = 1e-9
SETTLE_WINDOW = 10e-9
SETTLE_FRACTION = 0.01


@dataclasses.dataclass(frozen=True)
class Stair:
    start: float
    end: float
    drawn: float
    supplied: float


@dataclasses.dataclass(frozen=True)
class DriveResult:
    stairs: tuple
    pulldown: np.ndarray
    slopes: np.ndarray
    min_slope: float
    falling_points: int
    max_drawn: float


# ----------------------------------------------------------------------------
# Stairs
# ----------------------------------------------------------------------------

def find_stairs(time, drawn, supplied):
    """Stairs of the drawn current, each with both currents at its last sample."""
    span = float(np.max(drawn) - np.min(drawn))
    if not span > MIN_SPAN:
        raise MeasurementError("the drawn current has no stairs: it never moves")
    tolerance = LEVEL_FRACTION * span

    runs = []
    first = 0
    for index in range(1, len(time) + 1):
        if index == len(time) or abs(drawn[index] - drawn[first]) > tolerance:
            runs.append((first, index - 1))
            first = index

    stairs = []
    for first, last in runs:
        if time[last] - time[first] >= MIN_STAIR:
            stairs.append(Stair(float(time[first]), float(time[last]),
                                float(drawn[last]), float(supplied[last])))
    return stairs


def check_settled(time, supplied, stairs):
    """Raises MeasurementError where the supplied current still moves at a stair's end.

    Over the last 10 ns of each stair the supplied current may move by at
    most 1% of the drawn step into that stair (the first stair takes the
    step out of it), which keeps a slope's error under 0.01.
    """
    for index, stair in enumerate(stairs):
        other = stairs[index - 1] if index else stairs[1]
        step = abs(stair.drawn - other.drawn)
        earlier = float(np.interp(stair.end - SETTLE_WINDOW, time, supplied))
        if abs(stair.supplied - earlier) > SETTLE_FRACTION * step:
            raise MeasurementError(
                f"the supplied current has not settled at the end of the stair at "
                f"{stair.drawn * 1e6:.3g} uA")


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure(time, drawn, supplied):
    """Pull-down current and its slopes over a staircase of drawn current.

    drawn is the current drawn out of the Cf input and supplied the current
    that the gate source supplies into the gate, both in amperes. Raises
    MeasurementError when the record is malformed, when fewer than three
    stairs are found, when the first stair draws current, when a stair does
    not draw more than the one before, or when a stair ends unsettled.
    """
    time = np.asarray(time, dtype=float)
    drawn = np.asarray(drawn, dtype=float)
    supplied = np.asarray(supplied, dtype=float)
    if not (time.shape == drawn.shape == supplied.shape) or time.ndim != 1:
        raise MeasurementError("time, drawn and supplied current must be vectors of one length")
    if time.size < 3:
        raise MeasurementError("the record has fewer than three samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(drawn)) and np.all(np.isfinite(supplied))):
        raise MeasurementError("the record holds a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time does not increase")

    stairs = find_stairs(time, drawn, supplied)
    if len(stairs) < 3:
        raise MeasurementError(f"the record holds {len(stairs)} stairs where three or more are needed")
    tolerance = LEVEL_FRACTION * float(np.max(drawn) - np.min(drawn))
    if abs(stairs[0].drawn) > tolerance:
        raise MeasurementError(
            f"the first stair draws {stairs[0].drawn * 1e6:.3g} uA where it must draw none")
    levels = np.array([stair.drawn for stair in stairs])
    if not np.all(np.diff(levels) > tolerance):
        raise MeasurementError("the drawn current does not rise from stair to stair")
    check_settled(time, supplied, stairs)

    pulldown = np.array([stair.supplied for stair in stairs]) - stairs[0].supplied
    slopes = np.diff(pulldown) / np.diff(levels)
    return DriveResult(
        stairs=tuple(stairs),
        pulldown=pulldown,
        slopes=slopes,
        min_slope=float(np.min(slopes)),
        falling_points=int(np.count_nonzero(np.diff(pulldown) < 0)),
        max_drawn=float(levels[-1]),
    )


def read_record(path):
    """Reads time, the drawn current and the supplied gate current from a wrdata file."""
    time, (drawn, supplied) = read_columns(path, 2)
    return time, drawn, supplied


def measure_file(path):
    return measure(*read_record(path))
