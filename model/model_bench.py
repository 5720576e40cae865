#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py        model characterisation and load step against transistors
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import fits
from measure import MeasurementError
from measure.load_step import measure_file
from measure.wrdata import read_columns

LOADS = (1e-4, 3e-4, 1e-3, 3e-3, 1e-2)
VOUT_HOLD = (1.45, 1.50, 1.55)
VOUT = 1.50
VSG_RANGE = (0.30, 1.45, 0.02)
AC_SWEEP = "ac dec 20 10 2e9"

# cf_top ramps (V/s) into the core at light load, and vfb steps into the
# error amplifier
RAMP_SLOPES = (1e6, 3e6, 1e7, 3e7)
RAMP_TIME = 40e-9
STEP_SIZES = (0.01, 0.03, 0.1, 0.3)
STEP_TIME = 30e-9

# cf_top pulses into the core at light load for the release and dip paths:
# each size up, back, down and back. The current amplifier's transient after
# each edge is left out of the fit.
PATH_SIZES = (0.005, 0.02, 0.04, 0.1)
PATH_HOLD = 0.8e-6
PATH_SETTLE = 15e-9

# gate step for the schedule lag, and the grid of q_sched tried on the model.
# The ramp moves cf_top by under 25 mV, so that the dip path stays off. The
# grid runs to 1e-9 C in quarter decades: the design's fits lie near 1e-12 C,
# and a core with Rf ten times low fits 7e-11 C at ff 1.95 V 85 C.
SCHEDULE_STEP = 30e-9
SCHEDULE_STOP = 90e-9
SCHEDULE_SLOPE = -2.5e5
SCHEDULE_GRID = np.logspace(-15, -9, 25)

# load pulse, with the load-step bench's edges and levels
PULSE = "pwl(0 0.1m 0.5u 0.1m 0.6u 10m 2.7u 10m 2.8u 0.1m)"
PULSE_STOP = "4.9u"

CONTROL_HEAD = """.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames"""


class BenchError(Exception):
    """A simulation of the bench that failed."""


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

def run_deck(folder, name, text):
    """Writes folder/name.sp, runs it in ngspice and echoes its output."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    sys.stdout.write(output)
    sys.stdout.flush()
    failed = [line for line in output.splitlines()
              if line.lstrip().lower().startswith("error")
              or "aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        raise BenchError(f"{deck.name}: ngspice failed" + (f" ({failed[0].strip()})" if failed else ""))


def header(title, environment):
    return (f"* {title}\n"
            f".include {environment['header']}\n"
            f".include {environment['netlist']}\n")


def bias_fixture(name, vin="vin"):
    return f"xb{name} {vin} 0 ibe_{name} ibc_{name} ibt_{name} ibs_{name} bias_gen\n"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def dc_deck(environment):
    vdd = environment["vdd"]
    low, high, step = VSG_RANGE
    lines = [header("model characterisation, DC of the core and divider", environment),
             "vvin vin 0 {vdd}",
             bias_fixture("p"),
             f"vgp gp 0 {vdd - 1.0:.4f}",
             f"vop op 0 {VOUT_HOLD[0]}",
             "vcp cp 0 1.5",
             "xcorep vin 0 gp op cp ibc_p sense_p ldo_core",
             "vdv dv 0 1.5",
             "xdiv dv 0 dfb dlo dhi fb_divider",
             bias_fixture("e"),
             "vre re 0 {vref}",
             "vfe fe 0 {vref}",
             f"voe oe 0 {vdd - 1.0:.4f}",
             "xea vin 0 re fe oe ibe_e error_amp",
             CONTROL_HEAD]
    for index, vout in enumerate(VOUT_HOLD):
        lines.append(f"alter vop dc={vout}")
        lines.append(f"dc vgp {vdd - high:.4f} {vdd - low:.4f} {step}")
        lines.append(f"wrdata pass_{index}.txt i(vop) i(vgp)")
    lines += ["dc vdv 1.4 1.6 0.1",
              "wrdata divider_dc.txt v(dfb) i(vdv)",
              f"dc voe {vdd - high:.4f} {vdd - low:.4f} {2 * step}",
              "wrdata error_amp_dc.txt i(voe)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def ac_deck(environment, gates, ratio):
    """Three AC runs: into cf_top, into the gate, and into vout."""
    lines = [header("model characterisation, AC of the blocks", environment),
             "vvin vin 0 {vdd}"]
    for index, gate in enumerate(gates):
        lines += [bias_fixture(f"c{index}"),
                  f"vg{index} g{index} 0 {gate:.5f} ac 0",
                  f"vo{index} o{index} 0 {VOUT} ac 0",
                  f"vc{index} c{index} 0 {VOUT} ac 0",
                  f"xcore{index} vin 0 g{index} o{index} c{index} ibc_c{index} sense_c{index} ldo_core"]
    lines += [bias_fixture("e"),
              "vre re 0 {vref}",
              "vfe fe 0 {vref} ac 0",
              f"voe oe 0 {gates[len(gates) // 2]:.5f} ac 0",
              "xea vin 0 re fe oe ibe_e error_amp",
              "vdv dv 0 1.5 ac 0",
              f"vdf df 0 {1.5 * ratio:.6f}",
              "xdiv dv 0 df dlo dhi fb_divider",
              "vcv cv 0 1.5 ac 0",
              "xcout cv 0 cout_mim",
              CONTROL_HEAD]
    cores = range(len(gates))

    def acmag(names, value):
        return [f"alter @{name}[acmag]={value}" for name in names]

    runs = (
        ("ac_cf", [f"vc{k}" for k in cores] + ["vfe"],
         [f"i(vg{k}) i(vc{k})" for k in cores] + ["i(voe) i(vfe)"]),
        ("ac_gate", [f"vg{k}" for k in cores] + ["voe"],
         [f"i(vg{k})" for k in cores] + ["i(voe)"]),
        ("ac_vout", [f"vo{index}" for index in cores] + ["vdv", "vcv"],
         [f"i(vg{k}) i(vo{k})" for k in cores] + ["i(vdf) i(vcv)"]),
    )
    previous = []
    for name, sources, vectors in runs:
        lines += acmag(previous, 0) + acmag(sources, 1)
        lines += [AC_SWEEP, f"wrdata {name}.txt " + " ".join(vectors)]
        previous = sources
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ramp_wave(start=100e-9):
    """cf_top: each slope up for RAMP_TIME, a hold, then down, then a hold."""
    points, time, level, windows = [(0.0, VOUT)], start, VOUT, []
    for slope in RAMP_SLOPES:
        for sign in (1, -1):
            end = level + sign * slope * RAMP_TIME
            points += [(time, level), (time + RAMP_TIME, end)]
            windows.append((time, time + RAMP_TIME))
            time += 2 * RAMP_TIME
            level = end
    points.append((time, level))
    return points, windows, time


def step_wave(vref, start=100e-9):
    """vfb: each step up and down from vref, held STEP_TIME, with 1 ns edges."""
    points, time, windows = [(0.0, vref)], start, []
    for size in STEP_SIZES:
        for sign in (1, -1):
            for level in (vref + sign * size, vref):
                points += [(time, points[-1][1]), (time + 1e-9, level)]
                if level != vref:
                    windows.append((time, time + STEP_TIME, sign * size))
                time += STEP_TIME
    return points, windows, time


def path_wave(start=50e-9):
    """cf_top: each size up, back, down and back, held PATH_HOLD, with 1 ns edges."""
    points, time, edges = [(0.0, VOUT)], start, []
    for size in PATH_SIZES:
        for level in (VOUT + size, VOUT, VOUT - size, VOUT):
            points += [(time, points[-1][1]), (time + 1e-9, level)]
            edges.append(time)
            time += PATH_HOLD
    return points, edges, time


def thin(time, edges, near=60e-9, fine=0.5e-9, coarse=5e-9):
    """Indices of samples at least fine apart within near of an edge, coarse elsewhere."""
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    close = np.any((time[:, None] >= edges - 2e-9) & (time[:, None] <= edges + near), axis=1)
    kept, last = [0], time[0]
    for index in range(1, time.size):
        if time[index] - last >= (fine if close[index] else coarse):
            kept.append(index)
            last = time[index]
    return np.array(kept)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def tran_deck(environment, gate, vref):
    ramps, _, ramp_stop = ramp_wave()
    steps, _, step_stop = step_wave(vref)
    stop = max(ramp_stop, step_stop)
    return "\n".join([
        header("model characterisation, large-signal drive", environment),
        "vvin vin 0 {vdd}",
        bias_fixture("r"),
        f"vgr gr 0 {gate:.5f}",
        f"vor or 0 {VOUT}",
        f"vcr cr 0 {pwl(ramps)}",
        "xcorer vin 0 gr or cr ibc_r sense_r ldo_core",
        bias_fixture("e"),
        "vre re 0 {vref}",
        f"vfe fe 0 {pwl(steps)}",
        f"voe oe 0 {gate:.5f}",
        "xea vin 0 re fe oe ibe_e error_amp",
        CONTROL_HEAD,
        f"tran 0.25n {stop * 1e9:.0f}n",
        "wrdata drive.txt i(vgr) i(vcr) i(voe)",
        ".endc", ".end", ""])


def path_deck(environment, gate):
    points, _, stop = path_wave()
    return "\n".join([
        header("model characterisation, release and dip paths", environment),
        "vvin vin 0 {vdd}",
        bias_fixture("p"),
        f"vgp gp 0 {gate:.5f}",
        f"vop op 0 {VOUT}",
        f"vcp cp 0 {pwl(points)}",
        "xcorep vin 0 gp op cp ibc_p sense_p ldo_core",
        CONTROL_HEAD,
        f"tran 1n {stop * 1e9:.0f}n",
        "wrdata paths.txt i(vgp)",
        ".endc", ".end", ""])


def schedule_fixtures(gate_from, gate_to, core, suffix=""):
    """Two cores whose gates step together, one with a steady current into Cf.

    core(name, gate, vout, cf_top) gives the instance line of a core.
    """
    gate = pwl([(0, gate_from), (SCHEDULE_STEP - 0.1e-9, gate_from),
                (SCHEDULE_STEP + 0.1e-9, gate_to), (SCHEDULE_STOP, gate_to)])
    # The ramp starts gently, so the input's own resonance is barely rung.
    ease = 10e-9
    ramp = pwl([(0, VOUT), (ease, VOUT + SCHEDULE_SLOPE * ease / 2),
                (SCHEDULE_STOP, VOUT + SCHEDULE_SLOPE * (SCHEDULE_STOP - ease / 2))])
    lines = []
    for name, cf_top in (("a", ramp), ("b", f"{VOUT}")):
        name += suffix
        lines += [f"vg{name} g{name} 0 {gate}",
                  f"vo{name} o{name} 0 {VOUT}",
                  f"vc{name} c{name} 0 {cf_top}",
                  core(name, f"g{name}", f"o{name}", f"c{name}")]
    return lines


def schedule_deck(environment, gate_from, gate_to):
    def core(name, gate, vout, cf_top):
        return (bias_fixture(name)
                + f"xcore{name} vin 0 {gate} {vout} {cf_top} ibc_{name} sense_{name} ldo_core")

    return "\n".join([header("model characterisation, lag of the gain schedule", environment),
                      "vvin vin 0 {vdd}",
                      *schedule_fixtures(gate_from, gate_to, core),
                      CONTROL_HEAD,
                      f"tran 0.05n {SCHEDULE_STOP * 1e9:.0f}n",
                      "wrdata schedule.txt i(vga) i(vgb)",
                      ".endc", ".end", ""])


def schedule_model_deck(environment, gate_from, gate_to, core_params):
    """The same fixtures on the model's core, once for each q_sched of the grid."""
    lines = [header("model characterisation, schedule lag of the model", environment),
             "vvin vin 0 {vdd}"]
    vectors = []
    for index, q in enumerate(SCHEDULE_GRID):
        lines.append(card(f"core_{index}", "ldo_core_model", dict(core_params, q_sched=q)))

        def core(name, gate, vout, cf_top, index=index):
            return f"Ncore{name} vin 0 {gate} {vout} {cf_top} core_{index}"

        lines += schedule_fixtures(gate_from, gate_to, core, suffix=str(index))
        vectors.append(f"i(vga{index}) i(vgb{index})")
    lines += [CONTROL_HEAD,
              f"tran 0.05n {SCHEDULE_STOP * 1e9:.0f}n",
              "wrdata schedule_model.txt " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines)


def step_control(name):
    return "\n".join([CONTROL_HEAD,
                      "save v(vout) i(vload)",
                      f"tran 0.5n {PULSE_STOP}",
                      f"wrdata {name}.txt v(vout) i(vload)",
                      ".endc", ".end", ""])


def transistor_deck(environment):
    return "\n".join([
        header("load step 0.1 to 10 mA on the transistors", environment),
        f".include {ROOT}/circuit/ldo_top.spice",
        f".include {ROOT}/benches/common.inc",
        "rten  test_en 0 1k",
        "rchk  check   0 1k",
        "rsnk  sink_en 0 1k",
        "xdut  vin 0 vout vref test_en check sink_en cmp_lo cmp_hi load_hi ldo_top",
        "vload vout nload dc 0",
        f"iload nload 0 {PULSE}",
        step_control("transistor_step")])


def wire_loads(path):
    """Estimated wire capacitors of ldo_loop on nodes that the model has."""
    names = {"gate": "gate", "vfb_amp": "vfb", "vout": "vout"}
    loads, inside = [], False
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ldo_loop"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) == 4 and re.fullmatch(r"cw_\w+", words[0]) \
                and words[2] == "vss" and words[1] in names:
            loads.append(f"{words[0]} {names[words[1]]} vss {words[3]}")
    if not loads:
        raise MeasurementError(f"{path}: no wire loads found in ldo_loop")
    return loads


def card(name, module, params):
    lines = [f".model {name} {module}"]
    lines += [f"+ {key}={value:.6g}" for key, value in params.items()]
    return "\n".join(lines)


def model_deck(environment, cards):
    return "\n".join([
        header("load step 0.1 to 10 mA on the Verilog-A model", environment),
        card("core_card", "ldo_core_model", cards["core"]),
        card("ea_card", "ldo_error_amp_model", cards["error_amp"]),
        card("divider_card", "ldo_divider_model", cards["divider"]),
        card("cout_card", "ldo_cout_model", cards["cout"]),
        ".subckt ldo_model vin vss vout vref",
        "Ncore vin vss gate vout vout core_card",
        "Nea vin vss vref vfb gate ea_card",
        "Ndivider vout vfb vss divider_card",
        "Ncout vout vss cout_card",
        *wire_loads(ROOT / "circuit" / "ldo_top.spice"),
        ".ends ldo_model",
        f".include {ROOT}/benches/common.inc",
        "xdut vin 0 vout vref ldo_model",
        "vload vout nload dc 0",
        f"iload nload 0 {PULSE}",
        step_control("model_step")])


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def at(frequency, values, target):
    """Value of a sweep at the point nearest target, by frequency."""
    return values[int(np.argmin(np.abs(np.log(frequency / target))))]


def capacitance(frequency, current, target=1e6):
    return float(at(frequency, current.imag / (2 * np.pi * frequency), target))


def read_pass(folder, vdd):
    """vsg, vsd, current into vout and current into the gate, of the DC sweeps."""
    vsg, vsd, current, drive = [], [], [], []
    for index, vout in enumerate(VOUT_HOLD):
        gate, (values, gate_current) = read_columns(folder / f"pass_{index}.txt", 2)
        vsg.append(vdd - gate)
        vsd.append(np.full_like(gate, vdd - vout))
        current.append(values)
        drive.append(gate_current)
    return tuple(np.concatenate(a) for a in (vsg, vsd, current, drive))


def gate_output(voltage, current, gates, vdd, margin=0.05):
    """Conductance and knee of an output on the gate, over the step's gate swing."""
    inside = (voltage >= min(gates) - margin) & (voltage <= max(gates) + margin)
    fitted = fits.fit_output_current(voltage[inside], current[inside], vdd)
    return {key: fitted[key] for key in ("g_out", "i_knee", "v_knee")}


def gate_for(vsg, current, load):
    """Gate-source voltage at which the current reaches load, by log interpolation."""
    order = np.argsort(vsg)
    vsg, current = vsg[order], current[order]
    positive = current > 0
    if not np.any(current[positive] < load) or not np.any(current > load):
        raise MeasurementError(f"the pass-device sweep does not reach {load * 1e3:g} mA")
    return float(np.interp(math.log(load), np.log(current[positive]), vsg[positive]))


def plateau(time, values, start, stop, share=0.25):
    """Mean of values over the last share of [start, stop]."""
    inside = (time >= stop - share * (stop - start)) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError("no samples in a drive plateau")
    return float(np.mean(values[inside]))


def characterise_paths(folder, frequency, admittance, span, phi):
    """Card entries of the release and dip paths, their laws by sign, and the
    fits' errors, from the pulse run and the admittance at cf_top."""
    time, (gate_current,) = read_columns(folder / "paths.txt", 1)
    points, edges, _ = path_wave()
    kept = thin(time, edges)
    time, gate_current = time[kept], gate_current[kept]
    level = np.interp(time, *np.array(points).T)
    rest = plateau(time, gate_current, 0, edges[0], share=0.5)
    used = np.ones(time.size, dtype=bool)
    for edge in edges:
        used &= (time < edge) | (time > edge + PATH_SETTLE)

    band = frequency < 2e6
    tau = fits.coupling_time(frequency[band], admittance[band])
    laws = fits.fit_paths(time, level, gate_current - rest, used, edges, span, phi, tau)
    model = sum(fits.path_increment(time, level, span, law, phi, sign) for sign, law in laws.items())
    entries, errors = {}, {}
    for suffix, sign in (("rel", 1), ("dip", -1)):
        own = used & (sign * (gate_current - rest) > 0)
        full = float(np.max(np.abs(gate_current[own] - rest)))
        errors[f"{suffix}_fit_error"] = float(
            np.sqrt(np.mean((model - gate_current + rest)[own] ** 2)) / full)
        entries.update({f"{key}_{suffix}": value for key, value in laws[sign].items()})
    _, (entries["c_rel"], entries["c_dip"]) = fits.fit_coupling(
        frequency[band], admittance[band], [entries["tau_rel"], entries["tau_dip"]])
    return entries, laws, errors


def characterise(folder, environment):
    vdd = environment["vdd"]
    vref = environment["vref"]
    phi = fits.thermal_voltage(environment["temp"])

    # DC: pass device and divider
    run_deck(folder, "model_dc", dc_deck(environment))
    vsg, vsd, current, gate_drive = read_pass(folder, vdd)
    nominal = np.isclose(vsd, vdd - VOUT)
    passes = fits.fit_pass_device(vsg, vsd, current, phi)
    vsg_loads = [gate_for(vsg[nominal], current[nominal], load) for load in LOADS]
    gates = [vdd - v for v in vsg_loads]
    currents = [float(i) for i in fits.pass_current(passes, vsg_loads, vdd - VOUT, phi)]

    level, (tap, supply) = read_columns(folder / "divider_dc.txt", 2)
    _, total_slope = fits.fit_line(level, -supply)
    ratio = float(np.mean(tap / level))
    if not (total_slope > 0 and 0 < ratio < 1):
        raise MeasurementError("the divider's DC run gives no resistance or ratio")
    divider_total = 1 / total_slope

    # Outputs on the gate against its voltage, over the step's swing
    core_output = gate_output(vdd - vsg[nominal], gate_drive[nominal], gates, vdd)
    output, (ea_drive,) = read_columns(folder / "error_amp_dc.txt", 1)
    ea_output = gate_output(output, ea_drive, gates, vdd)

    # AC: current amplifier, gate, error amplifier, divider, output capacitor
    run_deck(folder, "model_ac", ac_deck(environment, gates, ratio))
    cores = len(LOADS)
    frequency, vectors = read_columns(folder / "ac_cf.txt", 2 * cores + 2, complex_values=True)
    admittances = np.array([-vectors[2 * k + 1] for k in range(cores)])

    # Release and dip paths at light load
    run_deck(folder, "model_paths", path_deck(environment, gates[0]))
    paths, path_laws, path_errors = characterise_paths(folder, frequency, admittances[0], vdd, phi)

    # The current amplifier sees only what passes Cf, and drives the gate
    # beside the paths
    coupling = fits.coupling_admittance(frequency, [paths["c_rel"], paths["c_dip"]],
                                        [paths["tau_rel"], paths["tau_dip"]])
    admittances = admittances - coupling
    bypass = sum(fits.path_admittance(frequency, vdd, law, phi) for law in path_laws.values())
    gains = np.array([(vectors[2 * k] - bypass) / admittances[k] for k in range(cores)])
    band = (frequency > 1e6) & (frequency < 1e9)
    amplifier, resistances, amplifier_error = fits.fit_current_amplifier(
        frequency[band], gains[:, band], admittances[:, band])
    schedule = fits.fit_schedule(currents, resistances)
    transconductance = vectors[2 * cores]
    band = frequency < 1e8
    error_amp = fits.fit_error_amplifier(frequency[band], transconductance[band])
    band = (frequency > 1e5) & (frequency < 3e8)
    error_amp.update(fits.fit_input(frequency[band], -vectors[2 * cores + 1][band]))

    frequency, vectors = read_columns(folder / "ac_gate.txt", cores + 1, complex_values=True)
    gate_caps = [capacitance(frequency, -vectors[k]) for k in range(cores)]
    error_amp["c_out"] = max(capacitance(frequency, -vectors[cores]), 0.0)
    error_amp.update(ea_output)

    frequency, vectors = read_columns(folder / "ac_vout.txt", 2 * cores + 2, complex_values=True)
    cgd = float(np.mean([capacitance(frequency, vectors[2 * k]) for k in range(cores)]))
    drain = float(np.mean([capacitance(frequency, -vectors[2 * k + 1]) for k in range(cores)]))
    c_ff = capacitance(frequency, vectors[2 * cores])
    cout = capacitance(frequency, -vectors[2 * cores + 1])
    cgs0, cgs1 = fits.fit_line(vsg_loads, np.array(gate_caps) - cgd)

    # Large signal: current amplifier at light load, error amplifier limits
    run_deck(folder, "model_drive", tran_deck(environment, gates[0], vref))
    time, (gate_current, cf_current, ea_current) = read_columns(folder / "drive.txt", 3)
    ramps, ramp_windows, _ = ramp_wave()
    level = np.interp(time, *np.array(ramps).T)
    amplifier_drive = gate_current - sum(fits.path_current(time, level, vdd, law, phi, sign)
                                         for sign, law in path_laws.items())
    inputs, drives = [], []
    for start, stop in ramp_windows:
        before = plateau(time, amplifier_drive, start - RAMP_TIME, start)
        inputs.append(plateau(time, -cf_current, start, stop))
        drives.append(plateau(time, amplifier_drive, start, stop) - before)
    stage = fits.fit_output_stage(np.array(inputs), np.array(drives), amplifier, resistances[0])

    _, step_windows, _ = step_wave(vref)
    sizes, currents_step = [], []
    for start, stop, size in step_windows:
        before = plateau(time, ea_current, start - STEP_TIME, start)
        sizes.append(size)
        currents_step.append(plateau(time, ea_current, start, stop) - before)
    sizes, currents_step = np.array(sizes), np.array(currents_step)
    error_amp["i_source"] = fits.fit_limit(sizes[sizes > 0], currents_step[sizes > 0], error_amp["gm"])
    error_amp["i_sink"] = fits.fit_limit(sizes[sizes < 0], currents_step[sizes < 0], error_amp["gm"])

    core = dict(passes)
    core.update(cgs0=max(cgs0, 0.0), cgs1=cgs1, cgd=max(cgd, 0.0), cdb=max(drain - cgd, 0.0),
                g_gate=core_output["g_out"], i_knee=core_output["i_knee"],
                v_knee=core_output["v_knee"])
    core.update(amplifier)
    core.update(schedule)
    core.update(stage)
    core.update(paths)

    # Schedule lag: a gate step from 0.1 to 1 mA, on the transistors and on
    # the model over a grid of q_sched
    run_deck(folder, "model_schedule", schedule_deck(environment, gates[0], gates[2]))
    time, (stepped, held) = read_columns(folder / "schedule.txt", 2)
    shape = fits.transition_shape(time - SCHEDULE_STEP, stepped - held)
    run_deck(folder, "model_schedule_fit", schedule_model_deck(environment, gates[0], gates[2], core))
    model_time, vectors = read_columns(folder / "schedule_model.txt", 2 * len(SCHEDULE_GRID))
    errors = []
    for index in range(len(SCHEDULE_GRID)):
        model_shape = fits.transition_shape(model_time - SCHEDULE_STEP,
                                            vectors[2 * index] - vectors[2 * index + 1])
        errors.append(float(np.sqrt(np.mean((np.interp(time, model_time, model_shape) - shape) ** 2))))
    core["q_sched"] = fits.best_on_grid(SCHEDULE_GRID, errors)

    cards = {"core": core, "error_amp": error_amp,
             "divider": {"r_top": (1 - ratio) * divider_total, "r_bot": ratio * divider_total,
                         "c_ff": c_ff},
             "cout": {"c": cout}}
    extra = {"amplifier_fit_error": amplifier_error, **path_errors,
             **{f"gain_{load * 1e3:g}ma": float(abs(gains[k, 0])) for k, load in enumerate(LOADS)},
             **{f"rfb_{load * 1e3:g}ma": float(r) for load, r in zip(LOADS, resistances)},
             **{f"vsg_{load * 1e3:g}ma": v for load, v in zip(LOADS, vsg_loads)}}
    return cards, extra


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def undershoot_error(model_mv, transistor_mv):
    """|model - transistors| / transistors, in percent."""
    if not (math.isfinite(model_mv) and math.isfinite(transistor_mv)) or transistor_mv <= 0:
        raise MeasurementError("an undershoot is not a positive finite number")
    return abs(model_mv - transistor_mv) / transistor_mv * 100


def compare_steps(folder):
    """Load-step records of the model and the transistors, and their undershoot error."""
    model = measure_file(folder / "model_step.txt")
    transistors = measure_file(folder / "transistor_step.txt")
    return model, transistors, undershoot_error(model.undershoot_mv, transistors.undershoot_mv)


def environment_from(variables):
    try:
        return {
            "folder": pathlib.Path(variables["SIGNOFF_DIR"]),
            "header": variables["SIGNOFF_HEADER"],
            "netlist": variables["SIGNOFF_NETLIST"],
            "vdd": float(variables["SIGNOFF_VDD"]),
            "vref": float(variables["SIGNOFF_VREF"]),
            "temp": float(variables["SIGNOFF_TEMP"]),
        }
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"signoff environment incomplete: {error}") from None


def main():
    # Python's own warnings would reach the log as "name = value" lines
    np.seterr(all="ignore")
    try:
        environment = environment_from(os.environ)
        folder = environment["folder"]
        cards, extra = characterise(folder, environment)
        for block, params in cards.items():
            for key, value in params.items():
                print(f"{block}.{key}: {value:.6g}")
        for key, value in extra.items():
            print(f"{key}: {value:.6g}")

        run_deck(folder, "model_step", model_deck(environment, cards))
        run_deck(folder, "transistor_step", transistor_deck(environment))
        model, transistors, error = compare_steps(folder)
    except (BenchError, MeasurementError, OSError) as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        return 1

    print(f"model_overshoot_mv: {model.overshoot_mv:.6g}")
    print(f"transistor_overshoot_mv: {transistors.overshoot_mv:.6g}")
    print(f"model_settle_us: {model.settle_us:.6g}")
    print(f"transistor_settle_us: {transistors.settle_us:.6g}")
    print(f"undershoot_error_pct = {error:.6g}")
    print(f"model_undershoot_mv = {model.undershoot_mv:.6g}")
    print(f"transistor_undershoot_mv = {transistors.undershoot_mv:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
