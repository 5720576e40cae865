# ----------------------------------------------------------------------------
# test_model_bench.py   model bench readers, comparison and Verilog-A laws
# ----------------------------------------------------------------------------

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import fits
import model_bench
from measure import MeasurementError
from measure.wrdata import read_columns


def write_wrdata(path, scale, *vectors):
    with open(path, "w") as handle:
        for row in zip(scale, *vectors):
            handle.write("".join(f" {row[0]:.10e}  {value:.10e} " for value in row[1:]) + "\n")


# ----------------------------------------------------------------------------
# Undershoot comparison
# ----------------------------------------------------------------------------

def step_record(depth, rise=0.5e-6, fall=2.7e-6, stop=4.9e-6):
    """The bench's load pulse, and an output that dips by depth 40 ns into the step."""
    time = np.unique(np.concatenate([np.arange(0, stop, 1e-9), [stop]]))
    current = np.interp(time, [0, rise, rise + 0.1e-6, fall, fall + 0.1e-6, stop],
                        [1e-4, 1e-4, 1e-2, 1e-2, 1e-4, 1e-4])
    vout = 1.5 - depth * np.exp(-0.5 * ((time - rise - 40e-9) / 8e-9) ** 2)
    return time, vout, current


@pytest.mark.parametrize("model_depth, transistor_depth", [(0.030, 0.027), (0.027, 0.030)])
def test_undershoot_error_of_synthetic_records(tmp_path, model_depth, transistor_depth):
    write_wrdata(tmp_path / "model_step.txt", *step_record(model_depth))
    write_wrdata(tmp_path / "transistor_step.txt", *step_record(transistor_depth))
    model, transistors, error = model_bench.compare_steps(tmp_path)
    assert model.undershoot_mv == pytest.approx(model_depth * 1e3, abs=0.01)
    assert transistors.undershoot_mv == pytest.approx(transistor_depth * 1e3, abs=0.01)
    assert error == pytest.approx(abs(model_depth - transistor_depth) / transistor_depth * 100, abs=0.05)


def test_undershoot_error_is_relative_to_the_transistors():
    assert model_bench.undershoot_error(33.0, 30.0) == pytest.approx(10.0)
    assert model_bench.undershoot_error(27.0, 30.0) == pytest.approx(10.0)
    assert model_bench.undershoot_error(30.0, 27.0) == pytest.approx(100 / 9)


@pytest.mark.parametrize("model_mv, transistor_mv", [(30.0, 0.0), (30.0, -5.0), (math.nan, 30.0),
                                                     (30.0, math.inf)])
def test_undershoot_error_rejects_unusable_figures(model_mv, transistor_mv):
    with pytest.raises(MeasurementError):
        model_bench.undershoot_error(model_mv, transistor_mv)


def test_missing_record_fails(tmp_path):
    write_wrdata(tmp_path / "model_step.txt", *step_record(0.03))
    with pytest.raises(MeasurementError, match="cannot read"):
        model_bench.compare_steps(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_wrdata(tmp_path / "model_step.txt", *step_record(0.03))
    write_wrdata(tmp_path / "transistor_step.txt", *step_record(0.03))
    lines = (tmp_path / "transistor_step.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "transistor_step.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a line of numbers"):
        model_bench.compare_steps(tmp_path)


# ----------------------------------------------------------------------------
# Readers and stimuli of the characterisation
# ----------------------------------------------------------------------------

def test_pass_sweeps_are_read_and_joined(tmp_path):
    gate = np.arange(0.35, 1.5, 0.02)
    for index in range(3):
        write_wrdata(tmp_path / f"pass_{index}.txt", gate, 1e-3 * (index + 1) + 0 * gate, -gate * 1e-6)
    vsg, vsd, current, drive = model_bench.read_pass(tmp_path, 1.8)
    assert vsg.size == vsd.size == current.size == drive.size == 3 * gate.size
    assert vsd[0] == pytest.approx(1.8 - 1.45) and vsd[-1] == pytest.approx(1.8 - 1.55)
    assert vsg[0] == pytest.approx(1.8 - 0.35)
    assert current[-1] == pytest.approx(3e-3)


def test_garbled_or_missing_pass_sweep_fails(tmp_path):
    shutil.copy(CASES / "model_pass_garbled.txt", tmp_path / "pass_0.txt")
    with pytest.raises(MeasurementError):
        model_bench.read_pass(tmp_path, 1.8)
    (tmp_path / "pass_0.txt").unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        model_bench.read_pass(tmp_path, 1.8)


def test_gate_for_interpolates_the_load_in_log_current():
    vsg = np.linspace(0.4, 1.4, 51)
    current = 1e-4 * np.exp((vsg - 0.7) / 0.05)
    assert model_bench.gate_for(vsg, current, 1e-4) == pytest.approx(0.7, abs=1e-9)
    assert model_bench.gate_for(vsg[::-1], current[::-1], 1e-3) == pytest.approx(0.7 + 0.05 * math.log(10), abs=1e-9)
    with pytest.raises(MeasurementError, match="does not reach"):
        model_bench.gate_for(vsg, current, 1e3)


def test_plateau_takes_the_end_of_its_window():
    time = np.linspace(0, 100e-9, 1001)
    values = np.where(time < 70e-9, 0.0, 2.0)
    assert model_bench.plateau(time, values, 0, 100e-9) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        model_bench.plateau(time, values, 200e-9, 300e-9)


def test_ramps_inject_each_slope_up_then_down():
    points, windows, stop = model_bench.ramp_wave()
    time, level = np.array(points).T
    assert len(windows) == 2 * len(model_bench.RAMP_SLOPES)
    for index, (start, end) in enumerate(windows):
        slope = (np.interp(end, time, level) - np.interp(start, time, level)) / (end - start)
        sign = 1 if index % 2 == 0 else -1
        assert slope == pytest.approx(sign * model_bench.RAMP_SLOPES[index // 2], rel=1e-6)
    assert stop == pytest.approx(time[-1])


def test_steps_alternate_about_the_reference():
    points, windows, _ = model_bench.step_wave(1.2)
    time, level = np.array(points).T
    sizes = [size for _, _, size in windows]
    assert sizes == [0.01, -0.01, 0.03, -0.03, 0.1, -0.1, 0.3, -0.3]
    for start, end, size in windows:
        assert np.interp(0.5 * (start + end), time, level) == pytest.approx(1.2 + size)
        assert np.interp(start - 5e-9, time, level) == pytest.approx(1.2)


def test_path_pulses_go_up_back_down_and_back():
    points, edges, stop = model_bench.path_wave()
    time, level = np.array(points).T
    assert len(edges) == 4 * len(model_bench.PATH_SIZES)
    for index, edge in enumerate(edges):
        size = model_bench.PATH_SIZES[index // 4]
        expected = model_bench.VOUT + (size, 0.0, -size, 0.0)[index % 4]
        assert np.interp(edge + 0.5 * model_bench.PATH_HOLD, time, level) == pytest.approx(expected)
    assert stop == pytest.approx(edges[-1] + model_bench.PATH_HOLD)


def test_thinning_keeps_fine_samples_only_near_edges():
    time = np.arange(0, 1e-6, 0.1e-9)
    kept = time[model_bench.thin(time, [200e-9])]
    near = (kept >= 198e-9) & (kept <= 260e-9)
    assert np.diff(kept[near]).max() < 0.61e-9
    assert np.diff(kept[kept > 300e-9]).min() > 4.99e-9
    assert kept[0] == 0


def test_garbled_or_pathless_path_record_fails(tmp_path):
    points, edges, stop = model_bench.path_wave()
    time = np.arange(0, stop, 1e-9)
    write_wrdata(tmp_path / "paths.txt", time, 1e-6 + 0 * time)
    frequency = np.geomspace(10, 1e9, 161)
    admittance = (2j * np.pi * frequency * 0.4e-12
                  + fits.coupling_admittance(frequency, [1e-12], [0.3e-6]))
    with pytest.raises(MeasurementError, match="never shows"):
        model_bench.characterise_paths(tmp_path, frequency, admittance, 1.8, fits.thermal_voltage(27))
    lines = (tmp_path / "paths.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "paths.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a line of numbers"):
        model_bench.characterise_paths(tmp_path, frequency, admittance, 1.8, fits.thermal_voltage(27))


def test_wire_loads_come_from_the_loop():
    loads = model_bench.wire_loads(ROOT / "circuit" / "ldo_top.spice")
    nodes = {line.split()[1] for line in loads}
    assert nodes == {"gate", "vfb", "vout"}
    assert all(line.split()[2] == "vss" for line in loads)


def test_wire_loads_missing_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt ldo_loop a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(MeasurementError, match="no wire loads"):
        model_bench.wire_loads(tmp_path / "top.spice")


def test_environment_must_be_complete():
    with pytest.raises(MeasurementError, match="incomplete"):
        model_bench.environment_from({"SIGNOFF_DIR": "/tmp"})


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def test_failed_deck_raises(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    model_bench.run_deck(tmp_path, "good", "* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_deck(tmp_path, "bad", "* bad\nv1 a 0 1\nm1 a a 0 0 nosuchmodel\n"
                                               ".control\nop\n.endc\n.end\n")


CORE_CARD = dict({"is": 1.2e-3, "vth": 0.85, "n": 1.7, "lambda": 1.5, "theta": 2.0, "i_out": -8e-6},
                 gm1=5e-4, gm2=5.5e-4, c1=45e-15, c2=85e-15, tau1=0.19e-9, tau2=0.17e-9,
                 cf=0.58e-12, rf=42e3, rsh=5.1e3, vsh=10.0, ib2=32e-6, inv=-0.7, idn_max=480e-6)


def compiled_model(folder):
    """The Verilog-A model compiled by OpenVAF into folder, for ngspice."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is needed for this test"
    osdi = folder / "ldo_model.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "ldo_model.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return osdi


def test_verilog_a_core_follows_the_fitted_laws(tmp_path):
    osdi = compiled_model(tmp_path)

    vsg, vsd = 0.95, 0.3
    deck = "\n".join([
        "* model core against the fitted laws",
        model_bench.card("core_card", "ldo_core_model", CORE_CARD),
        "vin vin 0 1.8",
        f"vg gate 0 {1.8 - vsg}",
        f"vo vout 0 {1.8 - vsd}",
        "vc cf_top 0 1.5 ac 1",
        "Ncore vin 0 gate vout cf_top core_card",
        ".control",
        f"pre_osdi {osdi}",
        "op",
        "let pass = i(vo)",
        "wrdata core_op.txt pass",
        "ac dec 10 1e6 1e9",
        "let gain = -i(vg) / i(vc)",
        "let admittance = -i(vc)",
        "wrdata core_ac.txt gain admittance",
        ".endc", ".end", ""])
    model_bench.run_deck(tmp_path, "core", deck)

    _, (current,) = read_columns(tmp_path / "core_op.txt", 1)
    expected = fits.pass_current(CORE_CARD, vsg, vsd, fits.thermal_voltage(27))
    assert current[0] == pytest.approx(expected, rel=1e-4)

    frequency, (gain, admittance) = read_columns(tmp_path / "core_ac.txt", 2,
                                                            complex_values=True)
    resistance = fits.schedule_resistance(current[0] + CORE_CARD["i_out"], 42e3, 5.1e3, 10.0)
    model_gain, model_admittance = fits.amplifier_response(frequency, CORE_CARD, resistance)
    assert np.abs(gain / model_gain - 1).max() < 1e-3
    assert np.abs(admittance / model_admittance - 1).max() < 1e-3


PATH_CARD = {"tau_rel": 0.3e-6, "c_rel": 0.5e-12, "v_dead_rel": 0.005, "rate_rel": 9e7,
             "v_early_rel": 3.0, "v_on_rel": 0.15, "r_rel": 115e3,
             "tau_dip": 0.25e-6, "c_dip": 0.4e-12, "v_dead_dip": 0.012, "rate_dip": 1.1e8,
             "v_early_dip": 1.5, "v_on_dip": 0.75, "r_dip": 58e3}


def path_laws(card):
    return {sign: {key: card[f"{key}_{suffix}"] for key in fits.PATH_NAMES}
            for sign, suffix in ((1, "rel"), (-1, "dip"))}


def test_verilog_a_paths_follow_the_fitted_laws(tmp_path):
    osdi = compiled_model(tmp_path)

    # the second core has next to no Cf, so its gate current is the paths' alone
    alone = dict(CORE_CARD, **PATH_CARD, cf=1e-18)
    pulses = model_bench.pwl([(0, 1.5), (50e-9, 1.5), (51e-9, 1.55), (650e-9, 1.55),
                              (651e-9, 1.45), (1250e-9, 1.45), (1251e-9, 1.5)])
    vsg, vsd = 0.95, 0.3
    deck = "\n".join([
        "* model paths against the fitted laws",
        model_bench.card("core_card", "ldo_core_model", dict(CORE_CARD, **PATH_CARD)),
        model_bench.card("alone_card", "ldo_core_model", alone),
        "vin vin 0 1.8",
        f"vg gate 0 {1.8 - vsg}",
        f"vo vout 0 {1.8 - vsd}",
        "vc cf_top 0 1.5 ac 1",
        "Ncore vin 0 gate vout cf_top core_card",
        f"vga gate_a 0 {1.8 - vsg}",
        f"vca cf_a 0 {pulses}",
        "Nalone vin 0 gate_a vout cf_a alone_card",
        ".control",
        f"pre_osdi {osdi}",
        "op",
        "let pass = i(vo) / 2",
        "wrdata core_op.txt pass",
        "ac dec 10 1e5 1e9",
        "let drive = i(vg)",
        "let admittance = -i(vc)",
        "wrdata core_ac.txt drive admittance",
        "tran 0.5n 1800n",
        "wrdata core_tran.txt i(vga) v(cf_a)",
        ".endc", ".end", ""])
    model_bench.run_deck(tmp_path, "paths", deck)

    phi = fits.thermal_voltage(27)
    laws = path_laws(PATH_CARD)
    _, (current,) = read_columns(tmp_path / "core_op.txt", 1)
    resistance = fits.schedule_resistance(current[0] + CORE_CARD["i_out"], 42e3, 5.1e3, 10.0)
    frequency, (drive, admittance) = read_columns(tmp_path / "core_ac.txt", 2, complex_values=True)
    gain, branch = fits.amplifier_response(frequency, CORE_CARD, resistance)
    coupling = fits.coupling_admittance(frequency, [PATH_CARD["c_rel"], PATH_CARD["c_dip"]],
                                        [PATH_CARD["tau_rel"], PATH_CARD["tau_dip"]])
    bypass = sum(fits.path_admittance(frequency, 1.8, law, phi) for law in laws.values())
    assert np.abs(admittance / (branch + coupling) - 1).max() < 1e-3
    assert np.abs(drive / (gain * branch + bypass) - 1).max() < 1e-3
    assert np.abs(bypass[0] / (gain[0] * branch[0])) > 0.1

    time, (gate_current, level) = read_columns(tmp_path / "core_tran.txt", 2)
    expected = sum(fits.path_increment(time, level, 1.8, law, phi, sign)
                   for sign, law in laws.items())
    full = np.max(np.abs(expected))
    assert full > 5e-6
    # The two integrators part for a few steps after each edge, so the
    # comparison is by RMS.
    error = gate_current - gate_current[0] - expected
    assert np.sqrt(np.mean(error ** 2)) < 0.01 * full
