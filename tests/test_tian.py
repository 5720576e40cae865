# ----------------------------------------------------------------------------
# test_tian.py          double-injection loop gain against known loops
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
from measure.tian import Run, check_runs, loop_gain, margins, measure_file, read_break

POST = ROOT / "benches" / "stability_post.py"
SWEEP = np.logspace(1, 10, 181)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def unity_crossing(gain, low, high):
    """Frequency in (low, high) where |gain(f)| falls through 1, by bisection."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) >= 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(gain, frequency):
    return 180.0 + math.degrees(np.angle(gain(frequency)))


def two_port_runs(y11, y12, y21, y22, voltage=0.3, current=-2e-3):
    """Both runs for a circuit cut into the two-port Ix = y11 vx + y12 vy, Iy = y21 vx + y22 vy.

    Ix and Iy flow into the circuit, so i(vinj) = -Ix and i(vprb) = Iy. The
    amplitudes are not 1, and the current is injected out of bm, to show that
    neither enters the loop gain.
    """
    total = y11 + y12 + y21 + y22
    vy = -voltage * (y11 + y21) / total
    vx = vy + voltage
    first = Run(vx, vy, -(y11 * vx + y12 * vy), y21 * vx + y22 * vy)
    common = current / total
    second = Run(common, common, -(y11 + y12) * common, (y21 + y22) * common)
    return first, second


def norton_loop(frequency, g0=20e-3, pole=100e3, rs=10e3, cs=2e-12, rl=10e3, cl=1.2e-12):
    """Driver of transconductance g0 with one pole and output Rs || Cs, loaded by Rl || Cl."""
    s = 2j * np.pi * np.asarray(frequency)
    transconductance = g0 / (1 + s / (2 * np.pi * pole))
    source = 1 / rs + s * cs
    load = 1 / rl + s * cl
    zero = 0 * s
    runs = two_port_runs(source, transconductance, zero, load)
    return runs, transconductance / (source + load)


def write_break(path, frequency, first, second, second_frequency=None):
    columns = []
    for index, run in enumerate((first, second)):
        scale = frequency if index == 0 or second_frequency is None else second_frequency
        for vector in (run.vx, run.vy, run.ix, run.iy):
            columns.append((scale, vector))
    with open(path, "w") as handle:
        for row in range(len(frequency)):
            handle.write("".join(f" {scale[row]:.8e}  {vector[row].real:.8e} {vector[row].imag:.8e} "
                                 for scale, vector in columns) + "\n")


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def test_norton_loop_gain_is_the_return_ratio():
    (first, second), expected = norton_loop(SWEEP)
    check_runs(first, second)
    gain = loop_gain(first, second)
    assert np.allclose(gain, expected, rtol=1e-9, atol=0)

    # the naive voltage ratio is about twice the loop gain here
    naive = -first.vx / first.vy
    assert abs(naive[0] / expected[0] - 2) < 0.02


def test_norton_loop_margins():
    (first, second), _ = norton_loop(SWEEP)
    result = margins(SWEEP, loop_gain(first, second))
    exact = lambda f: norton_loop(np.array([f]))[1][0]
    crossover = unity_crossing(exact, 1e3, 1e9)
    assert result.unity_gain_hz == pytest.approx(crossover, rel=0.005)
    assert result.phase_margin_deg == pytest.approx(phase_margin(exact, crossover), abs=0.2)
    assert 40 < result.phase_margin_deg < 60


def test_reverse_transmission_is_kept():
    s = 2j * np.pi * SWEEP
    y11, y22 = 1 / 10e3 + s * 1e-12, 1 / 30e3 + s * 0.5e-12
    y12 = 5e-3 / (1 + s / (2 * np.pi * 1e5)) - s * 0.2e-12
    y21 = -s * 0.2e-12 + 2e-5
    first, second = two_port_runs(y11, y12, y21, y22)
    expected = (y12 - y21) / (y11 + y22 + 2 * y21)
    assert np.allclose(loop_gain(first, second), expected, rtol=1e-9, atol=0)


def test_three_pole_loop_margins():
    pole, dc_gain = 1e6, 4.0
    gain = dc_gain / (1 + 1j * SWEEP / pole) ** 3
    result = margins(SWEEP, gain)
    crossing = pole * math.sqrt(dc_gain ** (2 / 3) - 1)
    assert result.unity_gain_hz == pytest.approx(crossing, rel=0.005)
    assert result.phase_margin_deg == pytest.approx(180 - 3 * math.degrees(math.atan(crossing / pole)), abs=0.2)
    assert result.gain_margin_db == pytest.approx(20 * math.log10(8 / dc_gain), abs=0.05)
    assert result.gain_margin_hz == pytest.approx(pole * math.sqrt(3), rel=0.01)


def test_capacitor_coupled_loop():
    low, high, third, mid_gain = 10e3, 1e6, 20e6, 20.0

    def gain(f):
        s = 1j * np.asarray(f)
        return mid_gain * (s / low) / ((1 + s / low) * (1 + s / high) * (1 + s / third))

    result = margins(SWEEP, gain(SWEEP))
    assert abs(gain(SWEEP[0])) < 1
    crossover = unity_crossing(gain, high, 1e9)
    assert result.unity_gain_hz == pytest.approx(crossover, rel=0.005)
    assert result.phase_margin_deg == pytest.approx(phase_margin(gain, crossover), abs=0.2)
    assert len(result.crossings) == 1


# ----------------------------------------------------------------------------
# Worst of several crossings, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first_margin, second_margin", [(50.0, 70.0), (70.0, 50.0)])
def test_smallest_margin_of_downward_crossings(first_margin, second_margin):
    decade = np.log10(SWEEP)
    decibels = np.interp(decade, [1, 3, 4, 4.5, 5, 6, 7, 10], [40, 20, 0, -10, 0, 20, 0, -60])
    phase = np.interp(decade, [1, 4, 7, 10], [-30, first_margin - 180, second_margin - 180, -200])
    gain = 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))

    result = margins(SWEEP, gain)
    assert [round(f) for f, _ in result.crossings] == [10_000, 10_000_000]
    assert result.phase_margin_deg == pytest.approx(50.0, abs=1e-6)
    expected = 1e4 if first_margin < second_margin else 1e7
    assert result.unity_gain_hz == pytest.approx(expected, rel=1e-6)


# ----------------------------------------------------------------------------
# Loops that must not give a margin
# ----------------------------------------------------------------------------

def test_positive_feedback_raises():
    gain = -100 / ((1 + 1j * SWEEP / 1e5) * (1 + 1j * SWEEP / 1e7))
    with pytest.raises(MeasurementError, match="not a negative-feedback loop"):
        margins(SWEEP, gain)


def test_gain_below_one_has_no_crossover():
    gain = 0.5 / (1 + 1j * SWEEP / 1e5)
    result = margins(SWEEP, gain)
    assert result.phase_margin_deg == 180.0
    assert result.unity_gain_hz is None
    assert result.gain_margin_db == pytest.approx(6.02, abs=0.05)


def test_gain_below_one_with_wrong_sign_raises():
    gain = -0.5 / (1 + 1j * SWEEP / 1e5)
    with pytest.raises(MeasurementError, match="not a negative-feedback loop"):
        margins(SWEEP, gain)


def test_crossover_above_sweep_raises():
    gain = 1e6 / (1 + 1j * SWEEP / 1e5)
    with pytest.raises(MeasurementError, match="top of the sweep"):
        margins(SWEEP, gain)


def test_coarse_sweep_raises():
    coarse = np.logspace(1, 10, 10)
    gain = 100 / (1 + 1j * coarse / 1e6) ** 3
    with pytest.raises(MeasurementError, match="refine the sweep"):
        margins(coarse, gain)


# ----------------------------------------------------------------------------
# Files and post script
# ----------------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    (first, second), expected = norton_loop(SWEEP)
    write_break(tmp_path / "tian_outer.txt", SWEEP, first, second)
    frequency, gain, result = measure_file(tmp_path / "tian_outer.txt")
    assert np.allclose(frequency, SWEEP, rtol=1e-8)
    assert np.allclose(gain, expected, rtol=1e-6)
    assert result.phase_margin_deg == pytest.approx(margins(SWEEP, expected).phase_margin_deg, abs=1e-3)


def replace(run, **changes):
    fields = dict(vx=run.vx, vy=run.vy, ix=run.ix, iy=run.iy)
    fields.update(changes)
    return Run(**fields)


@pytest.mark.parametrize("spoil, message", [
    (lambda a, b: (replace(a, vx=a.vy), b), "vinj off or reversed"),
    (lambda a, b: (replace(a, vx=a.vy - 0.3), b), "vinj off or reversed"),
    (lambda a, b: (replace(a, iy=a.ix + 1e-3), b), "iinj was on"),
    (lambda a, b: (a, replace(b, vx=b.vy + 0.3)), "vinj was on"),
    (lambda a, b: (a, replace(b, iy=b.ix)), "no current was injected"),
])
def test_wrong_injection_raises(tmp_path, spoil, message):
    first, second = spoil(*norton_loop(SWEEP)[0])
    write_break(tmp_path / "tian_cf.txt", SWEEP, first, second)
    with pytest.raises(MeasurementError, match=message):
        measure_file(tmp_path / "tian_cf.txt")


def test_sweeps_that_differ_raise(tmp_path):
    (first, second), _ = norton_loop(SWEEP)
    write_break(tmp_path / "tian_cf.txt", SWEEP, first, second, second_frequency=SWEEP * 1.01)
    with pytest.raises(MeasurementError, match="scale"):
        read_break(tmp_path / "tian_cf.txt")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("e", "q", 1), "not a line of numbers"),
    (lambda text: "\n".join(line.rsplit(None, 3)[0] for line in text.splitlines()), "columns"),
    (lambda text: "", "empty"),
])
def test_damaged_file_raises(tmp_path, damage, message):
    (first, second), _ = norton_loop(SWEEP)
    path = tmp_path / "tian_outer.txt"
    write_break(path, SWEEP, first, second)
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasurementError, match=message):
        measure_file(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure_file(tmp_path / "tian_outer.txt")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_post_prints_both_breaks(tmp_path):
    (first, second), expected = norton_loop(SWEEP)
    write_break(tmp_path / "tian_outer.txt", SWEEP, first, second)
    (first, second), _ = norton_loop(SWEEP, g0=10e-3)
    write_break(tmp_path / "tian_cf.txt", SWEEP, first, second)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert {"pm_outer_deg", "ugf_outer_hz", "pm_cf_deg", "ugf_cf_hz"} <= set(figures)
    assert figures["pm_outer_deg"] == pytest.approx(margins(SWEEP, expected).phase_margin_deg, abs=0.01)
    assert figures["pm_cf_deg"] > figures["pm_outer_deg"]


def test_post_fails_when_a_break_is_missing(tmp_path):
    (first, second), _ = norton_loop(SWEEP)
    write_break(tmp_path / "tian_outer.txt", SWEEP, first, second)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "pm_cf_deg" not in printed(done.stdout)


# ----------------------------------------------------------------------------
# Fast-loop crossover
# ----------------------------------------------------------------------------

def write_breaks(folder, cf_g0):
    (first, second), _ = norton_loop(SWEEP)
    write_break(folder / "tian_outer.txt", SWEEP, first, second)
    (first, second), expected = norton_loop(SWEEP, g0=cf_g0)
    write_break(folder / "tian_cf.txt", SWEEP, first, second)
    return expected


def test_post_prints_cf_crossover(tmp_path):
    write_breaks(tmp_path, cf_g0=10e-3)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    exact = lambda f: norton_loop(np.array([f]), g0=10e-3)[1][0]
    crossover = unity_crossing(exact, 1e3, 1e9)
    assert figures["cf_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)
    assert figures["cf_crossover_mhz"] * 1e6 == pytest.approx(figures["ugf_cf_hz"], rel=1e-3)


def test_post_prints_zero_crossover_for_a_loop_below_unity(tmp_path):
    expected = write_breaks(tmp_path, cf_g0=0.1e-3)
    assert np.max(np.abs(expected)) < 1
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["cf_crossover_mhz"] == 0
    assert figures["pm_cf_deg"] == 180
    assert "ugf_cf_hz" not in figures
    assert "cf loop has no crossover" in done.stdout


def test_post_prints_no_crossover_from_a_garbled_break(tmp_path):
    write_breaks(tmp_path, cf_g0=10e-3)
    path = tmp_path / "tian_cf.txt"
    path.write_text(path.read_text().replace("e", "q", 1))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "cf_crossover_mhz" not in printed(done.stdout)
    assert "pm_outer_deg" in printed(done.stdout)


# ----------------------------------------------------------------------------
# ngspice loop
# ----------------------------------------------------------------------------

LOOP_DECK = """* two breaks in one loop of transconductors and RC nodes
g1          bx_cf     0         by_outer  0   1m
ra1         bx_cf     0         100k
ca1         bx_cf     0         10p
ra2         by_cf     0         100k
ca2         by_cf     0         10p
g2          0         bx_outer  by_cf     0   1m
rb1         bx_outer  0         20k
cb1         bx_outer  0         0.1p
rb2         by_outer  0         20k
cb2         by_outer  0         0.1p

vinj_outer  bx_outer  bm_outer  dc 0 ac 0
iinj_outer  0         bm_outer  dc 0 ac 0
vprb_outer  bm_outer  by_outer  dc 0
vinj_cf     bx_cf     bm_cf     dc 0 ac 0
iinj_cf     0         bm_cf     dc 0 ac 0
vprb_cf     bm_cf     by_cf     dc 0

.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames
save v(bx_outer) v(by_outer) i(vinj_outer) i(vprb_outer) v(bx_cf) v(by_cf) i(vinj_cf) i(vprb_cf)

alter vinj_outer acmag=1
ac dec 20 10 10g
set tian_first = $curplot
alter vinj_outer acmag=0
alter iinj_outer acmag=1
ac dec 20 10 10g
wrdata tian_outer.txt {$tian_first}.v(bx_outer) {$tian_first}.v(by_outer) {$tian_first}.i(vinj_outer) {$tian_first}.i(vprb_outer) v(bx_outer) v(by_outer) i(vinj_outer) i(vprb_outer)
alter iinj_outer acmag=0

alter vinj_cf acmag=1
ac dec 20 10 10g
set tian_first = $curplot
alter vinj_cf acmag=0
alter iinj_cf acmag=1
ac dec 20 10 10g
wrdata tian_cf.txt {$tian_first}.v(bx_cf) {$tian_first}.v(by_cf) {$tian_first}.i(vinj_cf) {$tian_first}.i(vprb_cf) v(bx_cf) v(by_cf) i(vinj_cf) i(vprb_cf)
alter iinj_cf acmag=0
.endc
.end
"""


def deck_loop_gain(f):
    s = 2j * np.pi * f
    first = 1e-3 / (2 / 100e3 + s * 20e-12)
    second = 1e-3 / (2 / 20e3 + s * 0.2e-12)
    return first * second


def test_ngspice_loop_matches_analytic_margin(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    (tmp_path / "loop.sp").write_text(LOOP_DECK)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    crossover = unity_crossing(deck_loop_gain, 1e6, 1e9)
    expected = phase_margin(deck_loop_gain, crossover)
    for name in ("outer", "cf"):
        frequency, gain, result = measure_file(tmp_path / f"tian_{name}.txt")
        assert len(frequency) == 181
        assert result.phase_margin_deg == pytest.approx(expected, abs=1.0)
        assert result.unity_gain_hz == pytest.approx(crossover, rel=0.01)
        assert np.allclose(gain, deck_loop_gain(frequency), rtol=1e-5)
