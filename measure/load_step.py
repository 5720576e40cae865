# ----------------------------------------------------------------------------
# load_step.py          undershoot and settling of a load step
# ----------------------------------------------------------------------------
"""Undershoot, overshoot and settling of the output across one load pulse.

The record holds one pulse of load current: a rising edge from the initial
level to a high plateau, and a falling edge back to the initial level. Both
edges are found from the current itself. The start of an edge is the time,
interpolated between samples, at which the current first moves away from the
level it held by 2% of the swing (the swing is the highest current less the
current at the first sample). Its end is where it first comes within 2% of the
other level.

Means over a window are time-weighted, because ngspice steps are not uniform.
"""

import dataclasses
import math

import numpy as np

from measure import MeasurementError
from measure.wrdata import read_columns

EDGE_FRACTION = 0.02
BASELINE_WINDOW = 200e-9
FINAL_FRACTION = 0.10
SETTLE_BAND = 15e-3
MIN_PLATEAU = 2e-6
MIN_SWING = 1e-6
SLOPE_SPAN = 1e-9


@dataclasses.dataclass(frozen=True)
class Edges:
    rise_start: float
    rise_end: float
    fall_start: float
    fall_end: float


@dataclasses.dataclass(frozen=True)
class StepResult:
    undershoot_mv: float
    settle_us: float
    overshoot_mv: float
    settle_release_us: float
    vout_min_v: float
    fall_v_per_us: float
    edges: Edges


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def _crossing(time, values, index, level):
    """Time at which the segment from sample index - 1 to index meets level."""
    before, after = values[index - 1], values[index]
    if after == before:
        return time[index]
    fraction = (level - before) / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def _first(condition, start=0):
    hits = np.flatnonzero(condition[start:])
    return None if hits.size == 0 else start + int(hits[0])


def window(time, values, start, stop):
    """Samples inside [start, stop], with interpolated samples at both ends."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def window_mean(time, values, start, stop):
    """Time-weighted mean of values over [start, stop]."""
    if not stop > start:
        raise MeasurementError("averaging window has no length")
    t, v = window(time, values, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def steepest_fall(time, values, start, stop, span=SLOPE_SPAN):
    """Steepest fall of values inside [start, stop], each slope taken over span.

    The slope is read between points span apart on a grid of span / 4, so
    that the short steps ngspice takes after a breakpoint do not turn its
    rounding into a slope. A rise gives a negative result.
    """
    if not stop - start > span:
        raise MeasurementError("the window for the slope is shorter than its span")
    grid = np.arange(start, stop - span, span / 4)
    falls = np.interp(grid, time, values) - np.interp(grid + span, time, values)
    return float(np.max(falls) / span)


def settle_time(time, values, start, stop, final, final_start, band=SETTLE_BAND):
    """Time after start from which values stay within band of final until stop.

    final is the mean over [final_start, stop]. An output that is still
    outside the band at or after final_start has not settled on the plateau,
    and the result is then math.inf, which fails every maximum and cannot be
    read as a pass.
    """
    t, v = window(time, values, start, stop)
    error = v - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(t) - 1 or t[last] >= final_start:
        return math.inf
    level = final + math.copysign(band, error[last])
    return float(_crossing(t, v, last + 1, level) - start)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def find_edges(time, current):
    """Start and end of the rising and the falling edge of the load current.

    The current must be written positive into the load. Raises
    MeasurementError when either edge is missing, when the pulse is not
    complete, or when a second pulse follows.
    """
    low = current[0]
    high = float(np.max(current))
    swing = high - low
    if not swing > MIN_SWING:
        raise MeasurementError(
            "no rising edge: the load current never rises above its initial value "
            "(it must be written positive into the load)")
    margin = EDGE_FRACTION * swing

    index = _first(current > low + margin)
    rise_start = _crossing(time, current, index, low + margin)
    index = _first(current >= high - margin, index)
    rise_end = _crossing(time, current, index, high - margin)

    index = _first(current < high - margin, index)
    if index is None:
        raise MeasurementError("no falling edge: the load current stays high to the end")
    fall_start = _crossing(time, current, index, high - margin)
    index = _first(current <= low + margin, index)
    if index is None:
        raise MeasurementError("the falling edge does not return to the initial level")
    fall_end = _crossing(time, current, index, low + margin)

    if _first(current > low + margin, index) is not None:
        raise MeasurementError("the load current has more than one pulse")
    return Edges(rise_start, rise_end, fall_start, fall_end)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure(time, vout, current):
    """Measures one load pulse from samples of time, output voltage and load current.

    undershoot_mv is the mean output over the 200 ns before the rising edge
    less the lowest output between the start of the rising and of the falling
    edge, and vout_min_v is that lowest output. fall_v_per_us is the steepest
    fall of the output over the same window (see steepest_fall). settle_us
    is the time from the start of the rising edge until the output stays
    within 15 mV of its final value, the mean over the last 10% of the high
    plateau (from the end of the rising edge to the start of the falling
    one). overshoot_mv and settle_release_us are the same for the
    falling edge, with the low plateau running to the end of the record.
    A settling time is math.inf when the output has not settled before the
    final-value window (see settle_time).

    The record is too short, and MeasurementError is raised, when less than
    200 ns precede the rising edge or either plateau is shorter than 2 us.
    The 2 us floor keeps a settling time at the 1.5 us limit clear of the
    final-value window.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time.shape == vout.shape == current.shape) or time.ndim != 1:
        raise MeasurementError("time, vout and current must be vectors of one length")
    if time.size < 3:
        raise MeasurementError("the record has fewer than three samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout)) and np.all(np.isfinite(current))):
        raise MeasurementError("the record holds a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time does not increase")

    edges = find_edges(time, current)
    end = time[-1]
    if edges.rise_start - time[0] < BASELINE_WINDOW:
        raise MeasurementError("the record is too short: less than 200 ns before the rising edge")
    if edges.fall_start - edges.rise_end < MIN_PLATEAU:
        raise MeasurementError("the record is too short: the high plateau lasts less than 2 us")
    if end - edges.fall_end < MIN_PLATEAU:
        raise MeasurementError("the record is too short: less than 2 us follow the falling edge")

    # rising edge
    before = window_mean(time, vout, edges.rise_start - BASELINE_WINDOW, edges.rise_start)
    _, plateau = window(time, vout, edges.rise_start, edges.fall_start)
    lowest = float(np.min(plateau))
    undershoot = before - lowest
    fall = steepest_fall(time, vout, edges.rise_start, edges.fall_start)
    final_start = edges.fall_start - FINAL_FRACTION * (edges.fall_start - edges.rise_end)
    final = window_mean(time, vout, final_start, edges.fall_start)
    settle = settle_time(time, vout, edges.rise_start, edges.fall_start, final, final_start)

    # falling edge
    before_release = window_mean(time, vout, edges.fall_start - BASELINE_WINDOW, edges.fall_start)
    _, tail = window(time, vout, edges.fall_start, end)
    overshoot = float(np.max(tail)) - before_release
    final_start = end - FINAL_FRACTION * (end - edges.fall_end)
    final_release = window_mean(time, vout, final_start, end)
    settle_release = settle_time(time, vout, edges.fall_start, end, final_release, final_start)

    return StepResult(
        undershoot_mv=undershoot * 1e3,
        settle_us=settle * 1e6,
        overshoot_mv=overshoot * 1e3,
        settle_release_us=settle_release * 1e6,
        vout_min_v=lowest,
        fall_v_per_us=fall * 1e-6,
        edges=edges,
    )


def read_record(path):
    """Reads time, v(vout) and the load current from a wrdata file of two vectors."""
    time, (vout, current) = read_columns(path, 2)
    return time, vout, current


def measure_file(path):
    return measure(*read_record(path))
