# ----------------------------------------------------------------------------
# test_flow_figures.py  flow figures read from known reports
# ----------------------------------------------------------------------------

import importlib.util
import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError

CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

@pytest.fixture
def stages(tmp_path):
    for report in CASES.glob("*.json"):
        shutil.copy(report, tmp_path / report.name)
    return tmp_path


def edit(folder, report, **changes):
    path = folder / report
    metrics = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    path.write_text(json.dumps(metrics))


SETUP = "finish__timing__setup__ws"
HOLD  = "finish__timing__hold__ws"
ROUTE = "detailedroute__route__drc_errors"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_report_gives_its_figures():
    figures = flow_run.read_figures(CASES)
    assert figures["setup_slack_ns"] == pytest.approx(28.0104, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.196292, abs=1e-9)
    assert figures["route_violations"] == 0


def test_printed_lines_are_figures_in_ns():
    lines = flow_run.format_figures(flow_run.read_figures(CASES))
    assert lines == [
        "setup_slack_ns = 28.0104",
        "hold_slack_ns = 0.1963",
        "route_violations = 0",
    ]


def test_negative_slack_keeps_its_sign(stages):
    edit(stages, "6_report.json", **{SETUP: -0.35, HOLD: -0.012})
    figures = flow_run.read_figures(stages)
    assert figures["setup_slack_ns"] == pytest.approx(-0.35)
    assert figures["hold_slack_ns"] == pytest.approx(-0.012)


def test_route_count_is_the_last_iteration(stages):
    edit(stages, "5_2_route.json", **{ROUTE: 3})
    figures = flow_run.read_figures(stages)
    assert figures["route_violations"] == 3
    assert flow_run.format_figures(figures)[2] == "route_violations = 3"


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("report, key", [
    ("6_report.json", SETUP),
    ("6_report.json", HOLD),
    ("5_2_route.json", ROUTE),
])
def test_missing_key_raises(stages, report, key):
    edit(stages, report, **{key: None})
    with pytest.raises(MeasurementError, match="no "):
        flow_run.read_figures(stages)


@pytest.mark.parametrize("report", ["6_report.json", "5_2_route.json"])
def test_missing_report_raises(stages, report):
    (stages / report).unlink()
    with pytest.raises(MeasurementError):
        flow_run.read_figures(stages)


@pytest.mark.parametrize("report", ["6_report.json", "5_2_route.json"])
def test_garbled_report_raises(stages, report):
    path = stages / report
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasurementError):
        flow_run.read_figures(stages)


@pytest.mark.parametrize("value", ["N/A", None, True, float("nan"), [1.0]])
def test_value_that_is_not_a_number_raises(stages, value):
    metrics = json.loads((stages / "6_report.json").read_text())
    metrics[HOLD] = value
    (stages / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(MeasurementError):
        flow_run.read_figures(stages)


def test_slack_of_no_timed_path_raises(stages):
    edit(stages, "6_report.json", **{SETUP: 1e30})
    with pytest.raises(MeasurementError, match="no path was timed"):
        flow_run.read_figures(stages)


@pytest.mark.parametrize("count", [-1, 2.5])
def test_route_count_that_is_not_a_count_raises(stages, count):
    edit(stages, "5_2_route.json", **{ROUTE: count})
    with pytest.raises(MeasurementError, match="not a count"):
        flow_run.read_figures(stages)
