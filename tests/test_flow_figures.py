# ============================================================================
# test_flow_figures.py    route and slack figures of the flow
# ============================================================================

import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "figures.py"

spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def run_folder(tmp_path, drc="flow_drc_clean.rpt", route="flow_route_clean.json",
               slow="flow_timing_slow.rpt", fast="flow_timing_fast.rpt"):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    for name, target in ((drc, reports / "5_route_drc.rpt"),
                         (route, logs / "5_2_route.json"),
                         (slow, reports / "6_timing_slow.rpt"),
                         (fast, reports / "6_timing_fast.rpt")):
        if name:
            shutil.copy(CASES / name, target)
    return reports, logs


def run_script(reports, logs):
    return subprocess.run([sys.executable, str(SCRIPT), str(reports), str(logs)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

def test_clean_route_reads_zero():
    assert figures.route_violations(CASES / "flow_drc_clean.rpt",
                                    CASES / "flow_route_clean.json") == 0


def test_violations_are_counted():
    assert figures.route_violations(CASES / "flow_drc_two.rpt",
                                    CASES / "flow_route_two.json") == 2


def test_report_against_metric_must_agree():
    with pytest.raises(figures.ReportError, match="lists 0 violations"):
        figures.route_violations(CASES / "flow_drc_clean.rpt",
                                 CASES / "flow_route_two.json")


@pytest.mark.parametrize("drc, route", [
    ("flow_drc_garbled.rpt", "flow_route_clean.json"),
    ("flow_drc_clean.rpt", "flow_route_cut.json"),
    ("missing.rpt", "flow_route_clean.json"),
    ("flow_drc_clean.rpt", "missing.json"),
])
def test_garbled_or_missing_route_report_fails(drc, route):
    with pytest.raises(figures.ReportError):
        figures.route_violations(CASES / drc, CASES / route)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_known_slacks_of_one_corner():
    assert figures.path_slacks(CASES / "flow_timing_slow.rpt", "slow") == (56.103, 0.308)
    assert figures.path_slacks(CASES / "flow_timing_fast.rpt", "fast") == (58.301, 0.096)
    assert figures.path_slacks(CASES / "flow_timing_fast_violated.rpt", "fast") == (-1.25, 0.412)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_either_order(order):
    met = {"slow": CASES / "flow_timing_slow.rpt",
           "fast": CASES / "flow_timing_fast.rpt"}
    violated = {"slow": CASES / "flow_timing_slow.rpt",
                "fast": CASES / "flow_timing_fast_violated.rpt"}
    assert figures.worst_slacks({c: met[c] for c in order}) == (56.103, 0.096)
    assert figures.worst_slacks({c: violated[c] for c in order}) == (-1.25, 0.308)


def test_report_of_another_corner_fails():
    with pytest.raises(figures.ReportError, match="corner fast, not slow"):
        figures.path_slacks(CASES / "flow_timing_fast.rpt", "slow")


@pytest.mark.parametrize("case", ["flow_timing_cut.rpt", "flow_timing_none.rpt",
                                  "flow_drc_two.rpt", "missing.rpt"])
def test_garbled_or_missing_timing_report_fails(case):
    with pytest.raises(figures.ReportError):
        figures.path_slacks(CASES / case, "slow")


def test_slack_marked_against_its_sign_fails(tmp_path):
    text = (CASES / "flow_timing_slow.rpt").read_text()
    flipped = tmp_path / "flipped.rpt"
    flipped.write_text(text.replace("56.103   slack (MET)", "-56.103   slack (MET)"))
    with pytest.raises(figures.ReportError, match="marked MET"):
        figures.path_slacks(flipped, "slow")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_prints_figures(tmp_path):
    result = run_script(*run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["route_violations = 0",
                                          "setup_slack_ns = 56.103",
                                          "hold_slack_ns = 0.096"]


@pytest.mark.parametrize("missing", ["drc", "route", "slow", "fast"])
def test_command_fails_without_a_report(tmp_path, missing):
    result = run_script(*run_folder(tmp_path, **{missing: None}))
    assert result.returncode != 0
    assert result.stdout == ""
