# ----------------------------------------------------------------------------
# test_load_step.py     load-step measurement against known waveforms
# ----------------------------------------------------------------------------

import math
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
from measure.load_step import measure, measure_file, steepest_fall, window_mean

POST = ROOT / "benches" / "load_step_post.py"
LOW, HIGH, EDGE = 1e-4, 1e-2, 100e-9


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def grid(stop=10e-6, step=2e-9, rise=2e-6, fall=6e-6):
    corners = [rise, rise + EDGE, fall, fall + EDGE]
    return np.unique(np.round(np.concatenate([np.arange(0.0, stop, step), [stop], corners]), 15))


def pulse(time, rise=2e-6, fall=6e-6, low=LOW, high=HIGH):
    return np.interp(time, [0, rise, rise + EDGE, fall, fall + EDGE, time[-1]],
                     [low, low, high, high, low, low])


def response(x, before, after, amplitude, tau, fast=20e-9):
    """Output after an edge at x = 0: a fast move from before, then a slow tail of size amplitude."""
    kick = before - after + amplitude
    return after - amplitude * np.exp(-x / tau) + kick * np.exp(-x / fast)


def extremum(before, after, amplitude, tau, fast=20e-9):
    kick = before - after + amplitude
    x = math.log(kick * tau / (amplitude * fast)) / (1 / fast - 1 / tau)
    return float(response(x, before, after, amplitude, tau, fast))


STEP = dict(before=1.50, after=1.49, amplitude=0.05, tau=0.5e-6)
RELEASE = dict(after=1.50, amplitude=-0.03, tau=0.2e-6)


def step_record(rise=2e-6, fall=6e-6):
    """A dip of about 52 mV settling in 0.60 us, and a 30 mV overshoot settling in 0.14 us."""
    time = grid(rise=rise, fall=fall)
    current = pulse(time, rise, fall)
    rise_start, fall_start = rise + 0.02 * EDGE, fall + 0.02 * EDGE
    vout = np.full_like(time, STEP["before"])
    on = time >= rise_start
    vout[on] = response(time[on] - rise_start, **STEP)
    held = float(response(fall_start - rise_start, **STEP))
    off = time >= fall_start
    vout[off] = response(time[off] - fall_start, before=held, **RELEASE)
    return time, vout, current, held


def write_wrdata(path, time, *vectors):
    with open(path, "w") as handle:
        for row in zip(time, *vectors):
            handle.write("".join(f" {row[0]:.8e}  {value:.8e} " for value in row[1:]) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_step_figures_match_known_waveform():
    time, vout, current, held = step_record()
    result = measure(time, vout, current)

    undershoot = (STEP["before"] - extremum(**STEP)) * 1e3
    settle = STEP["tau"] * math.log(STEP["amplitude"] / 0.015) * 1e6
    overshoot = (extremum(before=held, **RELEASE) - held) * 1e3
    settle_release = RELEASE["tau"] * math.log(-RELEASE["amplitude"] / 0.015) * 1e6

    assert result.undershoot_mv == pytest.approx(undershoot, abs=0.05)
    assert result.settle_us == pytest.approx(settle, abs=0.005)
    assert result.overshoot_mv == pytest.approx(overshoot, abs=0.05)
    assert result.settle_release_us == pytest.approx(settle_release, abs=0.005)
    assert 51 < result.undershoot_mv < 53 and 29 < result.overshoot_mv < 31


def test_edges_come_from_the_current():
    time, vout, current, _ = step_record(rise=3e-6, fall=6.5e-6)
    result = measure(time, vout, current)
    assert result.edges.rise_start == pytest.approx(3e-6 + 2e-9, abs=1e-12)
    assert result.edges.rise_end == pytest.approx(3e-6 + 98e-9, abs=1e-12)
    assert result.edges.fall_start == pytest.approx(6.5e-6 + 2e-9, abs=1e-12)
    assert result.edges.fall_end == pytest.approx(6.5e-6 + 98e-9, abs=1e-12)
    assert result.settle_us == pytest.approx(0.602, abs=0.005)


def test_lowest_output_and_steepest_fall():
    time, vout, current, _ = step_record()
    result = measure(time, vout, current)
    assert result.vout_min_v == pytest.approx(extremum(**STEP), abs=5e-5)
    assert result.vout_min_v == pytest.approx(STEP["before"] - result.undershoot_mv / 1e3, abs=1e-9)

    # The kick falls fastest at its start, so the steepest fall is the
    # secant of the first 2 ns sample after the edge begins.
    start = 2e-6 + 2e-9
    secant = (float(response(0, **STEP)) - float(response(2e-9, **STEP))) / 2e-9
    assert result.fall_v_per_us == pytest.approx(secant * 1e-6, rel=1e-6)
    assert result.edges.rise_start == pytest.approx(start, abs=1e-15)


def test_steepest_fall_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    values = np.interp(time, [0, 300e-9, 400e-9, 1e-6], [1.5, 1.5, 1.4, 1.4])
    assert steepest_fall(time, values, 0, 1e-6) == pytest.approx(1e6, rel=1e-9)
    assert steepest_fall(time, 3.0 - values, 0, 1e-6) == pytest.approx(0, abs=1e-6)


def test_steepest_fall_ignores_rounding_on_short_steps():
    time = np.concatenate([np.linspace(0, 500e-9, 501), [500.005e-9], np.linspace(501e-9, 1e-6, 500)])
    values = 1.5 - 0.1e6 * time
    values[501] -= 1e-6
    assert np.max(-np.diff(values) / np.diff(time)) > 2e5
    assert steepest_fall(time, values, 0, 1e-6) == pytest.approx(0.1e6, rel=0.01)


def test_window_mean_weights_by_time():
    time = np.concatenate([np.linspace(0, 0.1, 101), [0.5, 1.0]])
    ramp = 2.0 * time
    assert window_mean(time, ramp, 0.0, 1.0) == pytest.approx(1.0, rel=1e-12)
    assert window_mean(time, ramp, 0.25, 0.75) == pytest.approx(1.0, rel=1e-12)


# ----------------------------------------------------------------------------
# Worst of several dips, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.035, 0.020), (0.020, 0.035)])
def test_deepest_dip_and_last_exit_count(first, second):
    time = grid(step=1e-9)
    current = pulse(time)
    start = 2e-6 + 2e-9
    centres, width = (start + 0.3e-6, start + 1.0e-6), 30e-9
    vout = np.where(time < start + 5e-9, 1.50, 1.49)
    for depth, centre in zip((first, second), centres):
        vout = vout - depth * np.exp(-0.5 * ((time - centre) / width) ** 2)

    result = measure(time, vout, current)
    assert result.undershoot_mv == pytest.approx(10 + 1e3 * max(first, second), abs=0.01)
    exit_time = centres[1] + width * math.sqrt(2 * math.log(second / 0.015))
    assert result.settle_us == pytest.approx((exit_time - start) * 1e6, abs=0.002)


# ----------------------------------------------------------------------------
# Failures that must not pass
# ----------------------------------------------------------------------------

def test_never_settling_output_fails_any_limit():
    time = grid()
    current = pulse(time)
    vout = np.where(time < 2.002e-6, 1.50, 1.49 + 0.03 * np.sin(2 * np.pi * 3e6 * time))
    result = measure(time, vout, current)
    assert math.isinf(result.settle_us) and result.settle_us > 1.5


def test_no_load_step_raises():
    time = grid()
    with pytest.raises(MeasurementError, match="no rising edge"):
        measure(time, np.full_like(time, 1.5), np.full_like(time, LOW))


def test_current_of_wrong_sign_raises():
    time, vout, current, _ = step_record()
    with pytest.raises(MeasurementError, match="no rising edge"):
        measure(time, vout, -current)


def test_missing_release_raises():
    time = grid()
    current = np.interp(time, [0, 2e-6, 2.1e-6, 10e-6], [LOW, LOW, HIGH, HIGH])
    with pytest.raises(MeasurementError, match="no falling edge"):
        measure(time, np.full_like(time, 1.5), current)


def test_second_pulse_raises():
    time = grid(stop=14e-6)
    current = pulse(time) + pulse(time, rise=9e-6, fall=12e-6) - LOW
    with pytest.raises(MeasurementError, match="more than one pulse"):
        measure(time, np.full_like(time, 1.5), current)


@pytest.mark.parametrize("rise, fall, stop", [
    (0.1e-6, 4e-6, 10e-6),
    (2e-6, 3.5e-6, 10e-6),
    (2e-6, 6e-6, 7.5e-6),
])
def test_short_record_raises(rise, fall, stop):
    time = grid(stop=stop, rise=rise, fall=fall)
    current = pulse(time, rise, fall)
    with pytest.raises(MeasurementError, match="too short"):
        measure(time, np.full_like(time, 1.5), current)


def test_nan_in_record_raises():
    time, vout, current, _ = step_record()
    vout[1000] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure(time, vout, current)


# ----------------------------------------------------------------------------
# File and post script
# ----------------------------------------------------------------------------

def test_file_gives_same_figures(tmp_path):
    time, vout, current, _ = step_record()
    path = tmp_path / "load_step.txt"
    write_wrdata(path, time, vout, current)
    direct = measure(time, vout, current)
    from_file = measure_file(path)
    assert from_file.undershoot_mv == pytest.approx(direct.undershoot_mv, abs=1e-4)
    assert from_file.settle_us == pytest.approx(direct.settle_us, abs=1e-4)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:5] + ["one two three four"] + lines[5:], "not a line of numbers"),
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:], "columns"),
    (lambda lines: [" time v(vout) time i(vload)"] + lines, "not a line of numbers"),
    (lambda lines: lines[:5] + [""] + lines[5:], "columns"),
    (lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "not a line of numbers"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[1], "nan", 1)] + lines[6:], "not finite"),
    (lambda lines: [" ".join(line.split()[:2] + ["1.0"] + line.split()[3:]) for line in lines], "scale"),
    (lambda lines: [], "empty"),
])
def test_damaged_file_raises(tmp_path, damage, message):
    time, vout, current, _ = step_record()
    path = tmp_path / "load_step.txt"
    write_wrdata(path, time, vout, current)
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasurementError, match=message):
        measure_file(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure_file(tmp_path / "load_step.txt")


def run_post(folder, *arguments):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST), *arguments], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def test_post_prints_figures(tmp_path):
    time, vout, current, _ = step_record()
    write_wrdata(tmp_path / "load_step.txt", time, vout, current)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert set(printed) == {"undershoot_mv", "settle_us", "overshoot_mv", "settle_release_us",
                            "vout_fall_v_per_us"}
    assert printed["undershoot_mv"] == pytest.approx(measure(time, vout, current).undershoot_mv, rel=1e-5)


def test_post_prints_fast_step_figures(tmp_path):
    time, vout, current, _ = step_record()
    write_wrdata(tmp_path / "load_step_fast.txt", time, vout, current)
    done = run_post(tmp_path, "load_step_fast")
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert set(printed) == {"vout_min_v", "dip_mv"}
    result = measure(time, vout, current)
    assert printed["vout_min_v"] == pytest.approx(result.vout_min_v, rel=1e-5)
    assert printed["dip_mv"] == pytest.approx(result.undershoot_mv, rel=1e-5)


def test_post_fast_step_reads_its_own_record(tmp_path):
    time, vout, current, _ = step_record()
    write_wrdata(tmp_path / "load_step.txt", time, vout, current)
    done = run_post(tmp_path, "load_step_fast")
    assert done.returncode != 0 and figures(done.stdout) == {}
    assert "load_step_fast.txt" in done.stderr


@pytest.mark.parametrize("arguments", [("load_step_slow",), ("load_step", "load_step_fast")])
def test_post_fails_for_unknown_bench(tmp_path, arguments):
    time, vout, current, _ = step_record()
    write_wrdata(tmp_path / "load_step.txt", time, vout, current)
    done = run_post(tmp_path, *arguments)
    assert done.returncode != 0 and figures(done.stdout) == {}


@pytest.mark.parametrize("content", [None, "1.0 2.0 3.0\n", "x\n"])
def test_post_fails_without_usable_file(tmp_path, content):
    if content is not None:
        (tmp_path / "load_step.txt").write_text(content)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_post_fails_on_record_without_edge(tmp_path):
    time = grid()
    write_wrdata(tmp_path / "load_step.txt", time, np.full_like(time, 1.5), np.full_like(time, LOW))
    done = run_post(tmp_path)
    assert done.returncode != 0 and figures(done.stdout) == {}


def test_post_fails_without_run_folder():
    done = run_post(None)
    assert done.returncode != 0 and figures(done.stdout) == {}


# ----------------------------------------------------------------------------
# ngspice record
# ----------------------------------------------------------------------------

RC_DECK = """* load step on an RC source
vsup   src    0      1.5
rsrc   src    vout   5
cout   vout   0      100n
vload  vout   nload  dc 0
iload  nload  0      pwl(0 0.1m 2u 0.1m 2.1u 10m 6u 10m 6.1u 0.1m)
.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames
save v(vout) i(vload)
tran 1n 10u
wrdata load_step.txt v(vout) i(vload)
.endc
.end
"""


def rc_output(time, resistance=5.0, tau=0.5e-6):
    """Output of the RC source for the deck's load current, as a sum of ramps."""
    slope = (HIGH - LOW) / EDGE
    vout = 1.5 - LOW * resistance + 0 * time
    for start, sign in ((2e-6, 1), (2.1e-6, -1), (6e-6, -1), (6.1e-6, 1)):
        x = np.clip(time - start, 0, None)
        vout -= sign * resistance * slope * (x - tau * (1 - np.exp(-x / tau)))
    return vout


def test_ngspice_record_gives_analytic_figures(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    (tmp_path / "rc.sp").write_text(RC_DECK)
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    result = measure_file(tmp_path / "load_step.txt")

    # reference figures from the analytic output on a fine grid
    time = np.linspace(0, 10e-6, 1_000_001)
    vout = rc_output(time)
    rise_start, rise_end, fall_start, fall_end = 2.002e-6, 2.098e-6, 6.002e-6, 6.098e-6
    before = vout[(time >= rise_start - 200e-9) & (time <= rise_start)].mean()
    plateau = (time >= rise_start) & (time <= fall_start)
    final = vout[(time >= fall_start - 0.1 * (fall_start - rise_end)) & (time <= fall_start)].mean()
    outside = time[plateau][np.abs(vout[plateau] - final) > 0.015]
    assert result.undershoot_mv == pytest.approx((before - vout[plateau].min()) * 1e3, abs=0.05)
    assert result.settle_us == pytest.approx((outside[-1] - rise_start) * 1e6, abs=0.003)

    before = vout[(time >= fall_start - 200e-9) & (time <= fall_start)].mean()
    tail = time >= fall_start
    final = vout[time >= 10e-6 - 0.1 * (10e-6 - fall_end)].mean()
    outside = time[tail][np.abs(vout[tail] - final) > 0.015]
    assert result.overshoot_mv == pytest.approx((vout[tail].max() - before) * 1e3, abs=0.05)
    assert result.settle_release_us == pytest.approx((outside[-1] - fall_start) * 1e6, abs=0.003)

    # steepest fall at the end of the rising ramp
    rate = 5.0 * (HIGH - LOW) / EDGE * (1 - math.exp(-EDGE / 0.5e-6))
    assert result.fall_v_per_us == pytest.approx(rate * 1e-6, rel=0.01)
