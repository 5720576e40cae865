# ----------------------------------------------------------------------------
# test_drive.py         gate drive measurement against known staircases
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

def staircase(levels, pulldown, lead=200e-9, stair=50e-9, edge=1e-9, step=0.5e-9, tau=3e-9):
    """Drawn and supplied current for stairs of drawn current after a first stair of lead.

    The supplied current moves to BASE plus the stair's pull-down with time
    constant tau after each edge starts. Each edge has a sample 50 ps into
    it, as ngspice places one after a breakpoint.
    """
    starts = lead + stair * np.arange(len(levels) - 1)
    stop = lead + stair * (len(levels) - 1)
    extra = np.concatenate([starts, starts + 50e-12, starts + edge, [stop]])
    time = np.unique(np.round(np.concatenate([np.arange(0.0, stop, step), extra]), 15))

    corners = [0.0]
    values = [levels[0]]
    for start, level, before in zip(starts, levels[1:], levels[:-1]):
        corners += [start, start + edge]
        values += [before, level]
    drawn = np.interp(time, corners + [stop], values + [levels[-1]])

    target = BASE + np.asarray(pulldown, dtype=float)
    supplied = np.full_like(time, target[0])
    for index, start in enumerate(starts, start=1):
        after = time > start
        supplied[after] = target[index] + (target[index - 1] - target[index]) * np.exp(-(time[after] - start) / tau)
    return time, drawn, supplied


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

def test_known_staircase():
    result = measure(*staircase(LEVELS, quadratic(LEVELS)))
    assert [stair.drawn for stair in result.stairs] == pytest.approx(LEVELS, abs=1e-15)
    assert result.pulldown == pytest.approx(quadratic(LEVELS), abs=1e-12)

    # the secant of 12 I - 0.8e6 I^2 between 5 and 6 uA
    assert result.min_slope == pytest.approx(12 - 0.8e6 * 11 * UA, rel=1e-6)
    assert result.falling_points == 0
    assert result.max_drawn == pytest.approx(6 * UA, rel=1e-12)


def test_stairs_end_before_the_next_edge():
    time, drawn, supplied = staircase(LEVELS, quadratic(LEVELS))
    result = measure(time, drawn, supplied)
    assert result.stairs[0].end == pytest.approx(200e-9, abs=1e-15)
    assert result.stairs[1].end == pytest.approx(250e-9, abs=1e-15)
    assert result.stairs[-1].end == pytest.approx(time[-1], abs=1e-15)


def test_falling_point_is_caught():
    pulldown = quadratic(LEVELS)
    pulldown[5] = pulldown[4] - 2 * UA
    result = measure(*staircase(LEVELS, pulldown))
    assert result.falling_points == 1
    assert result.min_slope == pytest.approx(-2.0, rel=1e-6)


def test_every_falling_point_is_counted():
    pulldown = [0, 5 * UA, 4 * UA, 6 * UA, 3 * UA, 2 * UA, 7 * UA, 8 * UA]
    result = measure(*staircase(LEVELS, pulldown))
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
    result = measure(*staircase(levels, pulldown))
    assert result.min_slope == pytest.approx(0.05, abs=1e-5)
    assert result.slopes[1] == pytest.approx(first, abs=1e-5)
    assert result.slopes[6] == pytest.approx(second, abs=1e-5)
    assert result.falling_points == 0


# ----------------------------------------------------------------------------
# Records that must not give a figure
# ----------------------------------------------------------------------------

def test_unsettled_stair_raises():
    with pytest.raises(MeasurementError, match="not settled"):
        measure(*staircase(LEVELS, quadratic(LEVELS), tau=30e-9))


def test_first_stair_drawing_current_raises():
    levels = [level + 0.5 * UA for level in LEVELS]
    with pytest.raises(MeasurementError, match="first stair"):
        measure(*staircase(levels, quadratic(LEVELS)))


def test_falling_staircase_raises():
    levels = list(LEVELS)
    levels[4], levels[5] = levels[5], levels[4]
    with pytest.raises(MeasurementError, match="does not rise"):
        measure(*staircase(levels, quadratic(LEVELS)))


def test_flat_record_raises():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError, match="never moves"):
        measure(time, np.zeros_like(time), np.full_like(time, BASE))


def test_two_stairs_raise():
    levels = LEVELS[:2]
    with pytest.raises(MeasurementError, match="three or more"):
        measure(*staircase(levels, quadratic(levels)))


def test_nan_in_record_raises():
    time, drawn, supplied = staircase(LEVELS, quadratic(LEVELS))
    supplied[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure(time, drawn, supplied)


# ----------------------------------------------------------------------------
# File and post script
# ----------------------------------------------------------------------------

def test_file_gives_same_figures(tmp_path):
    time, drawn, supplied = staircase(LEVELS, quadratic(LEVELS))
    write_wrdata(tmp_path / "drive.txt", time, drawn, supplied)
    direct = measure(time, drawn, supplied)
    from_file = measure_file(tmp_path / "drive.txt")
    assert from_file.min_slope == pytest.approx(direct.min_slope, rel=1e-6)
    assert from_file.max_drawn == pytest.approx(direct.max_drawn, rel=1e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:5] + ["one two three four"] + lines[5:], "not a line of numbers"),
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:], "columns"),
    (lambda lines: [" time i(vdraw) time supplied"] + lines, "not a line of numbers"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "nan", 1)] + lines[6:], "not finite"),
    (lambda lines: [], "empty"),
])
def test_damaged_file_raises(tmp_path, damage, message):
    time, drawn, supplied = staircase(LEVELS, quadratic(LEVELS))
    path = tmp_path / "drive.txt"
    write_wrdata(path, time, drawn, supplied)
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
    write_wrdata(tmp_path / "drive.txt", *staircase(LEVELS, pulldown))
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
    write_wrdata(tmp_path / "drive.txt", *staircase(LEVELS, quadratic(LEVELS), tau=30e-9))
    done = run_post(tmp_path)
    assert done.returncode != 0 and figures(done.stdout) == {}


def test_post_fails_without_run_folder():
    done = run_post(None)
    assert done.returncode != 0 and figures(done.stdout) == {}


# ----------------------------------------------------------------------------
# ngspice record
# ----------------------------------------------------------------------------

MIRROR_DECK = """* staircase mirrored five times into a held gate
vgate   gate   0      1.0
rpull   gate   0      10k
fmirror gate   0      vdraw  5
vsrc    src    0      1.5
vdraw   src    draw   0
idraw   draw   0      pwl(0 0 200n 0 201n 0.5u 250n 0.5u 251n 1u 300n 1u 301n 2u 350n 2u
+                         351n 3u 400n 3u 401n 4u 450n 4u)
.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames
save i(vgate) i(vdraw)
tran 0.5n 450n
let supplied = -i(vgate)
wrdata drive.txt i(vdraw) supplied
.endc
.end
"""


def test_ngspice_record_gives_mirror_gain(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    (tmp_path / "mirror.sp").write_text(MIRROR_DECK)
    done = subprocess.run(["ngspice", "-b", "mirror.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    result = measure_file(tmp_path / "drive.txt")
    assert [stair.drawn / UA for stair in result.stairs] == pytest.approx([0, 0.5, 1, 2, 3, 4], abs=1e-9)
    assert result.slopes == pytest.approx([5.0] * 5, rel=1e-6)
    assert result.falling_points == 0
    assert result.max_drawn == pytest.approx(4 * UA, rel=1e-9)
