#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py              datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
"""python3 doc/plots.py SPEC_FOLDER OUT_FOLDER

SPEC_FOLDER is the spec folder of a sign-off run (build/signoff/ldo/spec).
Every plot shows the core extracted from its layout and the other blocks
from their netlists, and says so under its title.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.tian import loop_gain, read_break
from measure.wrdata import read_columns

CORNER = "tt_1v80_27"
STEP_CORNERS = (("tt_1v80_27", "tt 1.80 V 27 C"), ("ss_1v70_85", "ss 1.70 V 85 C"),
                ("ff_1v95_m40", "ff 1.95 V -40 C"))
ALL_CORNERS = STEP_CORNERS + (("ss_1v70_m40", "ss 1.70 V -40 C"), ("ff_1v95_85", "ff 1.95 V 85 C"))
SOURCE = "doc/plots.py from signoff run signoff/ldo.toml, extracted core, other blocks schematic"


def finish(figure, title, path):
    figure.suptitle(title, fontsize=10)
    figure.text(0.5, 0.005, SOURCE, ha="center", fontsize=6)
    figure.subplots_adjust(bottom=0.15)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def load_step(spec, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    for corner, label in STEP_CORNERS:
        time, (vout, iload) = read_columns(spec / "load_step" / corner / "load_step.txt", 2)
        top.plot(time * 1e6, vout, label=label, linewidth=0.9)
    bottom.plot(time * 1e6, iload * 1e3, color="tab:red")
    top.set_ylabel("vout (V)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    finish(figure, "Load step 0.1 to 10 mA and back, 100 ns edges", out / "load_step.png")


def stability(spec, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for load, style in (("0.0001", "-"), ("0.01", "--")):
        folder = spec / "stability" / f"{CORNER}_iload_{load}"
        for name, color in (("outer", "tab:blue"), ("cf", "tab:orange")):
            frequency, voltage, current = read_break(folder / f"tian_{name}.txt")
            gain = loop_gain(voltage, current)
            label = f"{name} break, {float(load) * 1e3:g} mA"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=color, label=label)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, color=color)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-60, 80)
    magnitude.legend(fontsize=7)
    magnitude.grid(alpha=0.3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3)
    finish(figure, "Loop gain at each break (Tian double injection), tt 1.80 V 27 C", out / "loop_gain.png")


def selftest(spec, out):
    time, (vout, _, sink_en, passed, done, _, _, _) = read_columns(spec / "system" / CORNER / "system.txt", 8)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    top.plot(time * 1e6, vout, color="tab:blue")
    for level in (4 / 3, 5 / 3):
        top.axhline(level, color="grey", linestyle=":", linewidth=0.8)
    top.set_ylabel("vout (V)")
    top.set_ylim(0, 1.9)
    top.grid(alpha=0.3)
    bottom.plot(time * 1e6, sink_en, label="sink_en")
    bottom.plot(time * 1e6, done, label="done")
    bottom.plot(time * 1e6, passed, "--", label="pass")
    bottom.set_ylabel("logic (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    finish(figure, "Power-up and self-test, tt 1.80 V 27 C, window trips dotted", out / "selftest.png")


def psrr(spec, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, label in ALL_CORNERS:
        frequency, (rejection,) = read_columns(spec / "psrr" / f"{corner}_iload_0.01" / "psrr.txt", 1)
        axis.semilogx(frequency, rejection, label=label, linewidth=0.9)
    axis.set_ylabel("PSRR (dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    finish(figure, "Supply rejection at 10 mA", out / "psrr.png")


def ripple(spec, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    time, (vout, iload) = read_columns(spec / "ripple" / f"{CORNER}_fload_10000000.0" / "ripple.txt", 2)
    shown = time >= time[-1] - 0.5e-6
    top.plot(time[shown] * 1e6, vout[shown], color="tab:blue")
    top.axhline(np.mean(vout[shown]), color="grey", linestyle=":", linewidth=0.8)
    top.set_ylabel("vout (V)")
    top.grid(alpha=0.3)
    bottom.plot(time[shown] * 1e6, iload[shown] * 1e3, color="tab:red")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    finish(figure, "Periodic load 1 to 9 mA at 10 MHz, tt 1.80 V 27 C, mean dotted",
           out / "ripple.png")


def model_step(spec, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    folder = spec / "model" / CORNER
    for name, label, style in (("transistor_step", "transistors", "-"), ("model_step", "model", "--")):
        time, (vout, _) = read_columns(folder / f"{name}.txt", 2)
        axis.plot(time * 1e6, vout, style, label=label, linewidth=0.9)
    axis.set_ylabel("vout (V)")
    axis.set_xlabel("time (us)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    finish(figure, "Load step 0.1 to 10 mA, Verilog-A model against transistors, tt 1.80 V 27 C",
           out / "model_step.png")


def sensitivity(spec, out):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(7.6, 3.6))
    for axis, (corner, label) in zip(axes, (("ss_1v70_m40", "ss 1.70 V -40 C"), ("ff_1v95_m40", "ff 1.95 V -40 C"))):
        for load in ("0.0001", "0.0003", "0.001", "0.003", "0.01"):
            frequency, (sensitivity_db, _) = read_columns(spec / "damping" / f"{corner}_iload_{load}" / "damping.txt", 2)
            axis.semilogx(frequency, sensitivity_db, label=f"{float(load) * 1e3:g} mA", linewidth=0.9)
        axis.axhline(4.127, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("|Zout| / |1/(j w Cout)| (dB)")
    axes[0].set_ylim(-40, 10)
    axes[0].legend(fontsize=7)
    finish(figure, "Closed-loop sensitivity at five loads, limit dotted", out / "sensitivity.png")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    spec, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    load_step(spec, out)
    stability(spec, out)
    psrr(spec, out)
    ripple(spec, out)
    selftest(spec, out)
    model_step(spec, out)
    sensitivity(spec, out)


if __name__ == "__main__":
    main()
