#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py                 sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------

import json
import math
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError

CONFIG    = ROOT / "flow" / "config.mk"
STAGES    = pathlib.Path("logs") / "sky130hd" / "ldo_selftest" / "base"
NUM_CORES = 2
LOG_TAIL  = 40

# ORFS writes times in the Liberty time unit, which is 1 ns for sky130hd.
FIGURES = (
    ("setup_slack_ns",   "6_report.json",  "finish__timing__setup__ws"),
    ("hold_slack_ns",    "6_report.json",  "finish__timing__hold__ws"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
)

# OpenSTA gives 1e30 as the slack of a design with no timed path.
SLACK_LIMIT_NS = 1e6


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_metric(path, key):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error

    if not isinstance(metrics, dict) or key not in metrics:
        raise MeasurementError(f"{path}: no {key}")

    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {key} is {value!r}, not a number")
    return value


def read_figures(stages):
    stages = pathlib.Path(stages)
    figures = {name: read_metric(stages / report, key) for name, report, key in FIGURES}

    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= SLACK_LIMIT_NS:
            raise MeasurementError(f"{name} is {figures[name]}, so no path was timed")

    violations = figures["route_violations"]
    if violations < 0 or violations != int(violations):
        raise MeasurementError(f"route_violations is {violations}, not a count")
    figures["route_violations"] = int(violations)
    return figures


def format_figures(figures):
    return [
        f"setup_slack_ns = {figures['setup_slack_ns']:.4f}",
        f"hold_slack_ns = {figures['hold_slack_ns']:.4f}",
        f"route_violations = {figures['route_violations']:d}",
    ]


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def work_home():
    # Under signoff each run gets a folder of its own, which keeps a result
    # of an earlier run out of reach.
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return pathlib.Path(folder).resolve() / "orfs"
    return ROOT / "build" / "orfs"


def run_flow(work, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasurementError("FLOW_HOME is not set")

    # Clear the folder first so that a stale report can never be read.
    shutil.rmtree(work, ignore_errors=True)
    if work.exists():
        raise MeasurementError(f"{work} could not be cleared")
    work.mkdir(parents=True)

    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={NUM_CORES}",
        "finish",
    ]
    print(f"flow: {' '.join(command)}")
    print(f"flow log: {log}")
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)

    if result.returncode != 0:
        # Each line is prefixed, so that no line of the tool's output is
        # taken as a figure or as an error line of the run.
        lines = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        for line in lines:
            print(f"flow log: {line}")
        raise MeasurementError(f"make exited with {result.returncode}")


def main():
    work = work_home()
    try:
        run_flow(work, work.parent / "orfs.log")
        figures = read_figures(work / STAGES)
    except MeasurementError as error:
        print(f"flow failed: {error}")
        return 1

    print(f"flow results: {work / STAGES}")
    for line in format_figures(figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
