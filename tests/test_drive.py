# ----------------------------------------------------------------------------
# test_drive.py         gate drive measurement against known ramps
# ----------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError
from measure.drive import measure, measure_file

POST = ROOT / "benches" / "drive_post.py"
UA = 1e-6
BASE = -1.5e-6


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def ramps(levels, pulldown, lead=200e-9, ramp=150e-9, cycle=1e-6, step=0.5e-9, tau=3e-9, slope=1e7):
    """Time, drawn and supplied current and drive for ramps after a rest of lead.

    levels[0] and pulldown[0] are the rest point. Ramp k falls at slope
    times k for ramp, draws levels[k] and pulls the supplied current to BASE
    plus pulldown[k] with time constant tau, then returns over 600 ns and
    rests until the next cycle.
    """
    count = len(levels) - 1
    stop = lead + count * cycle
    time = np.unique(np.round(np.concatenate([np.arange(0.0, stop, step), [stop]]), 15))
    drive = np.full_like(time, 1.5)
    drawn = np.full_like(time, float(levels[0]))
    supplied = np.full_like(time, BASE + pulldown[0])
    for k in range(1, count + 1):
        start = lead + (k - 1) * cycle
        falling = (time > start) & (time <= start + ramp)
        rising = (time > start + ramp) & (time <= start + ramp + 600e-9)
        depth = slope * k * ramp
        drive[falling] = 1.5 - slope * k * (time[falling] - start)
        drive[rising] = 1.5 - depth * (1 - (time[rising] - start - ramp) / 600e-9)
        drawn[falling] = levels[k]
        elapsed = time[falling] - start
        supplied[falling] = BASE + pulldown[k] + (pulldown[0] - pulldown[k]) * np.exp(-elapsed / tau)
    return time, drawn, supplied, drive


def quadratic(levels):
    return [12 * level - 0.8e6 * level ** 2 for level in levels]


LEVELS = [0, 0.5 * UA, 1 * UA, 2 * UA, 3 * UA, 4 * UA, 5 * UA, 6 * UA]


def write_wrdata(path, time, *vectors):
    with open(path, "w") as handle:
        for row in zip(time, *vectors):
            handle.write("".join(f" {row[0]:.8e}  {value:.10e} " for value in row[1:]) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_ramps():
    result = measure(*ramps(LEVELS, quadratic(LEVELS)))
    assert [point.drawn for point in result.points] == pytest.approx(LEVELS, abs=1e-15)
    assert result.pulldown == pytest.approx(quadratic(LEVELS), abs=1e-12)

    # the secant of 12 I - 0.8e6 I^2 between 5 and 6 uA
    assert result.min_slope == pytest.approx(12 - 0.8e6 * 11 * UA, rel=1e-6)
    assert result.falling_points == 0
    assert result.max_drawn == pytest.approx(6 * UA, rel=1e-12)


def test_points_are_read_before_each_ramp_ends():
    result = measure(*ramps(LEVELS, quadratic(LEVELS)))
    assert result.points[0].time == pytest.approx(200e-9 - 1e-9, abs=0.6e-9)
    assert result.points[1].time == pytest.approx(350e-9 - 1e-9, abs=1e-12)
    assert result.points[-1].time == pytest.approx(200e-9 + 6e-6 + 150e-9 - 1e-9, abs=1e-12)


def test_falling_point_is_caught():
    pulldown = quadratic(LEVELS)
    pulldown[5] = pulldown[4] - 2 * UA
    result = measure(*ramps(LEVELS, pulldown))
    assert result.falling_points == 1
    assert result.min_slope == pytest.approx(-2.0, rel=1e-6)


def test_every_falling_point_is_counted():
    pulldown = [0, 5 * UA, 4 * UA, 6 * UA, 3 * UA, 2 * UA, 7 * UA, 8 * UA]
    result = measure(*ramps(LEVELS, pulldown))
    assert result.falling_points == 3
    assert result.min_slope == pytest.approx(-3.0, rel=1e-6)


# ----------------------------------------------------------------------------
# Smallest slope, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.05, 0.3), (0.3, 0.05)])
def test_smallest_slope_wherever_it_lies(first, second):
    levels = [index * UA for index in range(9)]
    slopes = [5.0] * 8
    slopes[1], slopes[6] = first, second
    pulldown = np.concatenate([[0.0], np.cumsum(slopes) * UA])
    result = measure(*ramps(levels, pulldown))
    assert result.min_slope == pytest.approx(0.05, abs=1e-5)
    assert result.slopes[1] == pytest.approx(first, abs=1e-5)
    assert result.slopes[6] == pytest.approx(second, abs=1e-5)
    assert result.falling_points == 0


# ----------------------------------------------------------------------------
# Records that must not give a figure
# ----------------------------------------------------------------------------

def test_unsettled_ramp_raises():
    with pytest.raises(MeasurementError, match="not settled"):
        measure(*ramps(LEVELS, quadratic(LEVELS), tau=100e-9))


def test_record_starting_in_a_ramp_raises():
    time, drawn, supplied, drive = ramps(LEVELS, quadratic(LEVELS), lead=0.0)
    with pytest.raises(MeasurementError, match="no rest"):
        measure(time, drawn, supplied, drive)


def test_falling_levels_raise():
    levels = list(LEVELS)
    levels[4], levels[5] = levels[5], levels[4]
    with pytest.raises(MeasurementError, match="does not rise"):
        measure(*ramps(levels, quadratic(LEVELS)))


def test_flat_record_raises():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError, match="0 ramps"):
        measure(time, np.zeros_like(time), np.full_like(time, BASE), np.full_like(time, 1.5))


def test_one_ramp_raises():
    levels = LEVELS[:2]
    with pytest.raises(MeasurementError, match="two or more"):
        measure(*ramps(levels, quadratic(levels)))


def test_nan_in_record_raises():
    time, drawn, supplied, drive = ramps(LEVELS, quadratic(LEVELS))
    supplied[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure(time, drawn, supplied, drive)


# ----------------------------------------------------------------------------
# File and post script
# ----------------------------------------------------------------------------

def test_file_gives_same_figures(tmp_path):
    record = ramps(LEVELS, quadratic(LEVELS))
    write_wrdata(tmp_path / "drive.txt", *record)
    direct = measure(*record)
    from_file = measure_file(tmp_path / "drive.txt")
    assert from_file.min_slope == pytest.approx(direct.min_slope, rel=1e-6)
    assert from_file.max_drawn == pytest.approx(direct.max_drawn, rel=1e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:5] + ["one two three four five six"] + lines[5:], "not a line of numbers"),
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:], "columns"),
    (lambda lines: [" time drawn time supplied time drive"] + lines, "not a line of numbers"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "nan", 1)] + lines[6:], "not finite"),
    (lambda lines: [], "empty"),
])
def test_damaged_file_raises(tmp_path, damage, message):
    path = tmp_path / "drive.txt"
    write_wrdata(path, *ramps(LEVELS, quadratic(LEVELS)))
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasurementError, match=message):
        measure_file(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure_file(tmp_path / "drive.txt")


def run_post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_post_prints_figures(tmp_path):
    pulldown = quadratic(LEVELS)
    pulldown[5] = pulldown[4] - 2 * UA
    write_wrdata(tmp_path / "drive.txt", *ramps(LEVELS, pulldown))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert set(printed) == {"drive_min_slope", "drive_falling_points", "drive_max_ua"}
    assert printed["drive_min_slope"] == pytest.approx(-2.0, rel=1e-3)
    assert printed["drive_falling_points"] == 1
    assert printed["drive_max_ua"] == pytest.approx(6.0, rel=1e-6)


@pytest.mark.parametrize("content", [None, "", "1.0 2.0 3.0\n", "x\n"])
def test_post_fails_without_usable_file(tmp_path, content):
    if content is not None:
        (tmp_path / "drive.txt").write_text(content)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_post_fails_on_unsettled_record(tmp_path):
    write_wrdata(tmp_path / "drive.txt", *ramps(LEVELS, quadratic(LEVELS), tau=100e-9))
    done = run_post(tmp_path)
    assert done.returncode != 0 and figures(done.stdout) == {}


def test_post_fails_without_run_folder():
    done = run_post(None)
    assert done.returncode != 0 and figures(done.stdout) == {}


# ----------------------------------------------------------------------------
# ngspice record
# ----------------------------------------------------------------------------

MIRROR_DECK = """* ramps of a capacitor's top plate, their current mirrored five times into a held gate
vgate   gate   0      1.0
rpull   gate   0      10k
fmirror gate   0      vdraw  5
vramp   src    0      pwl(0 1.5 200n 1.5 350n 1.35 950n 1.5 1200n 1.5 1350n 1.2 1950n 1.5
+                         2200n 1.5 2350n 1.05 2950n 1.5 3200n 1.5 3350n 0.9)
vdraw   top    src    0
cdraw   top    0      1p
.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames
save i(vgate) i(vdraw) v(src)
tran 0.2n 3350n
let supplied = -i(vgate)
let drawn = i(vdraw)
wrdata drive.txt drawn supplied v(src)
.endc
.end
"""


def test_ngspice_record_gives_mirror_gain(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    (tmp_path / "mirror.sp").write_text(MIRROR_DECK)
    done = subprocess.run(["ngspice", "-b", "mirror.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    result = measure_file(tmp_path / "drive.txt")
    assert [point.drawn / UA for point in result.points] == pytest.approx([0, 1, 2, 3, 4], abs=1e-3)
    assert result.slopes == pytest.approx([5.0] * 4, rel=1e-4)
    assert result.falling_points == 0
    assert result.max_drawn == pytest.approx(4 * UA, rel=1e-4)
