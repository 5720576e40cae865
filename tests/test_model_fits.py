# ----------------------------------------------------------------------------
# test_model_fits.py    model parameter fits against known laws
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import fits
from measure import MeasurementError

PHI = fits.thermal_voltage(27)


# ----------------------------------------------------------------------------
# Solver and simple laws
# ----------------------------------------------------------------------------

def test_solver_recovers_an_exponential():
    x = np.linspace(0, 1, 40)
    y = 3.0 * np.exp(-2.5 * x)
    p, cost = fits.levenberg_marquardt(lambda p: p[0] * np.exp(-p[1] * x) - y, [1.0, 1.0])
    assert p == pytest.approx([3.0, 2.5], rel=1e-6)
    assert cost < 1e-18


def test_line_recovers_offset_and_slope():
    x = np.array([0.7, 0.8, 0.9, 1.0, 1.1])
    offset, slope = fits.fit_line(x, 0.4e-12 + 0.65e-12 * x)
    assert offset == pytest.approx(0.4e-12, rel=1e-9)
    assert slope == pytest.approx(0.65e-12, rel=1e-9)
    offset, slope = fits.fit_line(x, 2.0 - 3.0 * x)
    assert (offset, slope) == pytest.approx((2.0, -3.0), rel=1e-9)


@pytest.mark.parametrize("x, y", [([1.0], [2.0]), ([1.0, 1.0], [2.0, 3.0]),
                                  ([1.0, 2.0], [2.0, math.nan]), ([1.0, 2.0], [1.0])])
def test_line_rejects_unusable_points(x, y):
    with pytest.raises(MeasurementError):
        fits.fit_line(x, y)


# ----------------------------------------------------------------------------
# Pass device
# ----------------------------------------------------------------------------

KNOWN_PASS = {"is": 1.2e-3, "vth": 0.85, "n": 1.7, "lambda": 1.5, "theta": 2.0, "i_out": -8e-6}


def pass_sweeps(params, vdd=1.8):
    vsg = np.tile(np.arange(0.3, 1.45, 0.02), 3)
    vsd = np.repeat(vdd - np.array([1.45, 1.50, 1.55]), vsg.size // 3)
    return vsg, vsd, fits.pass_current(params, vsg, vsd, PHI)


def test_pass_device_fit_recovers_its_own_law():
    vsg, vsd, current = pass_sweeps(KNOWN_PASS)
    fitted = fits.fit_pass_device(vsg, vsd, current, PHI)
    for key in ("is", "vth", "n", "lambda", "theta"):
        assert fitted[key] == pytest.approx(KNOWN_PASS[key], rel=2e-3), key
    assert fitted["i_out"] == pytest.approx(KNOWN_PASS["i_out"], abs=2e-7)


def test_pass_device_law_is_a_square_law_in_strong_inversion():
    params = dict(KNOWN_PASS, theta=0.0, **{"lambda": 0.0}, i_out=0.0)
    vsg = np.array([1.6, 1.8, 2.0])
    current = fits.pass_current(params, vsg, 1.5, PHI)
    square = params["is"] * ((vsg - params["vth"]) / (2 * params["n"] * PHI)) ** 2
    assert current == pytest.approx(square, rel=2e-3)
    # and its current halves with a doubled mobility term
    doubled = fits.pass_current(dict(params, theta=1 / 1.0), 1.6, 1.5, PHI)
    veff = 2 * params["n"] * PHI * fits.softplus((1.6 - params["vth"]) / (2 * params["n"] * PHI))
    assert doubled == pytest.approx(current[0] / (1 + veff), rel=1e-9)


def test_pass_device_law_rises_with_vsg_and_vsd_everywhere():
    vsg = np.linspace(0.0, 1.95, 200)
    for vsd in (0.01, 0.2, 1.0, 1.95):
        current = fits.pass_current(KNOWN_PASS, vsg, vsd, PHI)
        assert np.all(np.diff(current) > 0)
    vsd = np.linspace(0.0, 1.95, 200)
    assert np.all(np.diff(fits.pass_current(KNOWN_PASS, 1.2, vsd, PHI)) > 0)


def test_pass_device_fit_needs_points_in_range():
    vsg, vsd, current = pass_sweeps(KNOWN_PASS)
    with pytest.raises(MeasurementError, match="fewer than ten"):
        fits.fit_pass_device(vsg, vsd, current * 1e-6, PHI)
    with pytest.raises(MeasurementError, match="unequal"):
        fits.fit_pass_device(vsg, vsd[:-1], current, PHI)


# ----------------------------------------------------------------------------
# Current amplifier
# ----------------------------------------------------------------------------

KNOWN_AMP = {"gm1": 5e-4, "gm2": 5.5e-4, "c1": 45e-15, "c2": 85e-15, "tau1": 0.19e-9,
             "tau2": 0.17e-9, "cf": 0.58e-12}
KNOWN_R = [33e3, 21e3, 12e3, 7.5e3, 5.5e3]


def test_amplifier_response_has_the_stage_gain_at_low_frequency():
    gain, admittance = fits.amplifier_response([1e3], KNOWN_AMP, 40e3)
    expected = KNOWN_AMP["gm2"] * (KNOWN_AMP["gm1"] * 40e3 - 1) / KNOWN_AMP["gm1"]
    assert gain[0].real == pytest.approx(expected, rel=1e-6)
    assert admittance[0].imag == pytest.approx(2 * math.pi * 1e3 * KNOWN_AMP["cf"], rel=1e-6)


def test_current_amplifier_fit_recovers_the_stage():
    frequency = np.geomspace(1e6, 1e9, 61)
    responses = [fits.amplifier_response(frequency, KNOWN_AMP, r) for r in KNOWN_R]
    gains = np.array([g for g, _ in responses])
    admittances = np.array([y for _, y in responses])
    params, resistances, error = fits.fit_current_amplifier(frequency, gains, admittances)
    assert error < 1e-4
    assert resistances == pytest.approx(KNOWN_R, rel=1e-3)
    for key, value in KNOWN_AMP.items():
        assert params[key] == pytest.approx(value, rel=1e-2), key


def test_current_amplifier_fit_rejects_mismatched_data():
    frequency = np.geomspace(1e6, 1e9, 61)
    gains = np.ones((2, 61), dtype=complex)
    with pytest.raises(MeasurementError):
        fits.fit_current_amplifier(frequency, gains, np.ones((2, 60), dtype=complex))
    with pytest.raises(MeasurementError):
        fits.fit_current_amplifier(frequency, gains, np.zeros((2, 61), dtype=complex))


def test_schedule_fit_recovers_rf_rsh_and_vsh():
    current = np.array([0.08e-3, 0.4e-3, 1.3e-3, 3.8e-3, 8.6e-3])
    resistance = fits.schedule_resistance(current, 42e3, 5.1e3, 10.0)
    fitted = fits.fit_schedule(current, resistance)
    assert fitted["rf"] == pytest.approx(42e3, rel=1e-4)
    assert fitted["rsh"] == pytest.approx(5.1e3, rel=1e-4)
    assert fitted["vsh"] == pytest.approx(10.0, rel=1e-4)


def test_schedule_fit_rejects_too_few_or_negative_points():
    with pytest.raises(MeasurementError):
        fits.fit_schedule([1e-4, 1e-3], [3e4, 1e4])
    with pytest.raises(MeasurementError):
        fits.fit_schedule([1e-4, 1e-3, -1e-2], [3e4, 1e4, 5e3])


def test_output_stage_is_balanced_and_has_gm2_at_rest():
    ib2, gm2 = 35e-6, 5e-4
    assert fits.output_stage(0.0, ib2, gm2, -0.7, 5e-4) == pytest.approx(ib2, rel=1e-3)
    slope = (fits.output_stage(1e-6, ib2, gm2, -0.7, 1.0)
             - fits.output_stage(-1e-6, ib2, gm2, -0.7, 1.0)) / 2e-6
    assert slope == pytest.approx(gm2, rel=1e-6)


def test_output_stage_fit_recovers_its_limits():
    params = dict(KNOWN_AMP, ib2=32e-6, inv=-0.7, idn_max=480e-6)
    inputs = np.array([0.6, -0.6, 1.8, -1.8, 5.9, -5.9, 17.6, -17.6]) * 1e-6
    drive = fits.static_drive(inputs, params, 30e3)
    fitted = fits.fit_output_stage(inputs, drive, KNOWN_AMP, 30e3)
    assert fitted["ib2"] == pytest.approx(32e-6, rel=1e-3)
    assert fitted["inv"] == pytest.approx(-0.7, abs=1e-2)
    assert fitted["idn_max"] == pytest.approx(480e-6, rel=1e-2)


def test_output_stage_fit_needs_both_signs():
    inputs = np.array([0.6, 1.8, 5.9, 17.6]) * 1e-6
    with pytest.raises(MeasurementError, match="both signs"):
        fits.fit_output_stage(inputs, inputs * 10, KNOWN_AMP, 30e3)


# ----------------------------------------------------------------------------
# Release and dip paths
# ----------------------------------------------------------------------------

KNOWN_RELEASE = {"tau": 3.2e-7, "v_dead": 0.009, "rate": 9e7, "v_early": 3.5, "v_on": 0.25,
                 "r": 115e3}
KNOWN_DIP = {"tau": 2.8e-7, "v_dead": 0.012, "rate": 1.1e8, "v_early": 1.5, "v_on": 0.75,
             "r": 58e3}


def pulse_record(sizes=(0.005, 0.02, 0.04, 0.1), hold=0.8e-6, start=50e-9):
    """cf_top pulses as the model bench applies them, sampled finely after each edge."""
    edges = start + hold * np.arange(4 * len(sizes))
    levels = [1.5 + step for size in sizes for step in (size, 0.0, -size, 0.0)]
    time = np.unique(np.concatenate(
        [np.arange(0, edges[-1] + hold, 5e-9)]
        + [edge + np.arange(0, 60e-9, 0.5e-9) for edge in edges]
        + [edges + 1e-9]))
    level = np.full(time.size, 1.5)
    for edge, value in zip(edges, levels):
        previous = level[np.searchsorted(time, edge) - 1]
        level = np.where(time >= edge + 1e-9, value,
                         np.where(time > edge, previous + (value - previous) * (time - edge) / 1e-9,
                                  level))
    return time, level, edges


def test_coupled_voltage_of_a_step_decays_with_tau():
    time = np.concatenate([[0.0], np.linspace(1e-12, 2e-6, 4001)])
    level = np.where(time > 0, 0.1, 0.0)
    voltage = fits.coupled_voltage(time, level, 0.3e-6)
    late = time > 10e-9
    assert voltage[late] == pytest.approx(0.1 * np.exp(-time[late] / 0.3e-6), rel=1e-3)


def test_path_rests_near_its_rail_and_swings_on_a_large_pulse():
    rest = fits.path_rest(0.0, 1.8, KNOWN_DIP, PHI)
    assert 0.1 < rest < 0.15
    time = np.linspace(0, 1e-6, 2001)
    level = 1.5 - np.where(time > 10e-9, 0.1, 0.0)
    current = fits.path_current(time, level, 1.8, KNOWN_DIP, PHI, -1)
    assert current[0] > -1e-9
    # about (1.8 - 0.1 - v_on) / r once the stage has swung, and off again at the end
    assert np.min(current) == pytest.approx(-(1.8 - 0.1 - 0.75) / 58e3, rel=0.1)
    assert current[-1] == pytest.approx(current[0], abs=1e-9)


def test_path_admittance_is_the_small_signal_of_the_law():
    params = dict(KNOWN_RELEASE, v_dead=-0.005, v_on=0.15)
    for frequency in (1e6, 1e7):
        time = np.linspace(0, 30 / frequency, 30 * 400 + 1)
        level = 1.5 + 1e-4 * np.sin(2 * np.pi * frequency * time)
        current = fits.path_current(time, level, 1.8, params, PHI, 1)
        late = time > 15 / frequency
        wave = current[late] - np.mean(current[late])
        phase = 2 * np.pi * frequency * time[late]
        response = 2 * np.mean(wave * np.sin(phase)) + 2j * np.mean(wave * np.cos(phase))
        expected = fits.path_admittance([frequency], 1.8, params, PHI)[0]
        assert abs(response / 1e-4 / expected - 1) < 0.02


def test_path_fit_recovers_both_laws():
    time, level, edges = pulse_record(sizes=(0.02, 0.1), hold=0.6e-6)
    current = (fits.path_increment(time, level, 1.8, KNOWN_RELEASE, PHI, 1)
               + fits.path_increment(time, level, 1.8, KNOWN_DIP, PHI, -1))
    used = np.ones(time.size, dtype=bool)
    for edge in edges:
        used &= (time < edge) | (time > edge + 15e-9)
    laws = fits.fit_paths(time, level, current, used, edges, 1.8, PHI, 0.3e-6)
    for sign, known in ((1, KNOWN_RELEASE), (-1, KNOWN_DIP)):
        assert laws[sign]["tau"] == pytest.approx(known["tau"], rel=0.02)
        assert laws[sign]["v_dead"] == pytest.approx(known["v_dead"], abs=2e-3)
        fitted = fits.path_increment(time, level, 1.8, laws[sign], PHI, sign)
        own = fits.path_increment(time, level, 1.8, known, PHI, sign)
        assert np.max(np.abs(fitted - own)) < 0.05 * np.max(np.abs(own))


def test_path_fit_rejects_a_record_without_paths_or_with_a_bad_value():
    time, level, edges = pulse_record(sizes=(0.02,))
    used = np.ones(time.size, dtype=bool)
    with pytest.raises(MeasurementError, match="never shows"):
        fits.fit_paths(time, level, np.zeros(time.size), used, edges, 1.8, PHI, 0.3e-6)
    current = fits.path_increment(time, level, 1.8, KNOWN_RELEASE, PHI, 1)
    current[100] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        fits.fit_paths(time, level, current, used, edges, 1.8, PHI, 0.3e-6)


def test_coupling_fit_recovers_cf_and_both_couplings():
    frequency = np.geomspace(10, 2e6, 121)
    admittance = (2j * np.pi * frequency * 0.41e-12
                  + fits.coupling_admittance(frequency, [0.3e-12, 0.6e-12], [0.2e-6, 0.5e-6]))
    cf, couplings = fits.fit_coupling(frequency, admittance, [0.2e-6, 0.5e-6])
    assert cf == pytest.approx(0.41e-12, rel=1e-3)
    assert couplings == pytest.approx([0.3e-12, 0.6e-12], rel=1e-3)
    assert fits.coupling_time(frequency, admittance) == pytest.approx(0.35e-6, rel=0.5)


def test_coupling_fit_shares_what_it_cannot_tell_apart():
    frequency = np.geomspace(10, 2e6, 121)
    admittance = (2j * np.pi * frequency * 0.41e-12
                  + fits.coupling_admittance(frequency, [1.0e-12], [0.3e-6]))
    cf, couplings = fits.fit_coupling(frequency, admittance, [0.3e-6, 0.3e-6])
    assert cf == pytest.approx(0.41e-12, rel=1e-3)
    assert couplings == pytest.approx([0.5e-12, 0.5e-12], rel=1e-3)


def test_coupling_fit_rejects_an_admittance_without_coupling():
    frequency = np.geomspace(10, 2e6, 121)
    admittance = 2j * np.pi * frequency * 0.41e-12
    with pytest.raises(MeasurementError, match="no coupling"):
        fits.coupling_time(frequency, admittance)
    with pytest.raises(MeasurementError, match="not finite"):
        fits.fit_coupling(frequency, np.where(frequency > 1e5, math.nan, admittance), [0.3e-6, 0.3e-6])


# ----------------------------------------------------------------------------
# Error amplifier and outputs on the gate
# ----------------------------------------------------------------------------

def test_error_amplifier_fit_recovers_main_path_and_servo():
    frequency = np.geomspace(10, 1e8, 121)
    known = (1.85e-4, 2e-9, 8.5e-3, 78e-6)
    fitted = fits.fit_error_amplifier(frequency, fits.amplifier_transconductance(frequency, *known))
    assert [fitted[k] for k in ("gm", "tau", "gm_servo", "tau_servo")] == pytest.approx(known, rel=1e-3)


def test_input_fit_recovers_the_servo_branch():
    frequency = np.geomspace(1e5, 3e8, 61)
    known = (0.142e-12, 69e3, 0.236e-12)
    fitted = fits.fit_input(frequency, fits.input_admittance(frequency, *known))
    assert [fitted[k] for k in ("c_in", "r_servo", "c_servo")] == pytest.approx(known, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_limit_fit_recovers_tanh_limit_in_any_order(order):
    steps = np.array([0.01, 0.03, 0.1, 0.3])[::order]
    current = 18e-6 * np.tanh(1.8e-4 * steps / 18e-6)
    assert fits.fit_limit(steps, current, 1.8e-4) == pytest.approx(18e-6, rel=1e-6)
    assert fits.fit_limit(-steps, -current, 1.8e-4) == pytest.approx(18e-6, rel=1e-6)


def test_output_current_fit_recovers_conductance_and_knee():
    voltage = np.linspace(0.95, 1.45, 30)
    known = {"offset": 0.4e-6, "g_out": 1.1e-6, "i_knee": 2e-4, "v_knee": 0.09}
    current = fits.output_current(voltage, 1.95, **known)
    fitted = fits.fit_output_current(voltage, current, 1.95)
    for key, value in known.items():
        assert fitted[key] == pytest.approx(value, rel=2e-2), key


def test_output_current_fit_of_a_line_has_no_knee():
    voltage = np.linspace(0.6, 1.1, 30)
    fitted = fits.fit_output_current(voltage, 1e-6 - 2e-6 * voltage, 1.8)
    assert fitted["g_out"] == pytest.approx(2e-6, rel=1e-3)
    assert fitted["i_knee"] == pytest.approx(0.0, abs=1e-12)


# ----------------------------------------------------------------------------
# Schedule lag
# ----------------------------------------------------------------------------

def test_transition_shape_runs_from_zero_to_one():
    time = np.linspace(-10e-9, 50e-9, 601)
    values = np.where(time < 0, -10e-6, -5e-6 - 5e-6 * np.exp(-time / 3e-9))
    shape = fits.transition_shape(time, values)
    assert shape[time < 0] == pytest.approx(0.0, abs=1e-12)
    assert shape[-1] == pytest.approx(1.0, abs=1e-6)
    assert np.interp(3e-9, time, shape) == pytest.approx(1 - math.exp(-1), abs=1e-3)


def test_transition_shape_needs_a_change():
    time = np.linspace(-10e-9, 50e-9, 601)
    with pytest.raises(MeasurementError, match="does not change"):
        fits.transition_shape(time, np.full_like(time, 3e-6))


@pytest.mark.parametrize("order", [1, -1])
def test_grid_minimum_is_the_parabola_vertex(order):
    values = np.geomspace(1e-15, 1e-10, 11)[::order]
    errors = (np.log(values) - math.log(3e-13)) ** 2
    assert fits.best_on_grid(values, errors) == pytest.approx(3e-13, rel=1e-9)


def test_grid_minimum_at_the_top_edge_fails():
    values = np.geomspace(1e-15, 1e-10, 11)
    with pytest.raises(MeasurementError, match="top of the grid"):
        fits.best_on_grid(values, -np.log(values))
    assert fits.best_on_grid(values, np.log(values)) == values[0]
