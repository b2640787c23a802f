"""Tests of the figures that the flow script reads from the stock flow's reports and its own timing."""

import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kahu import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
RUN = CASES / "run"
SLACK = CASES / "slack"
METRICS = CASES / "metrics"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$")


def copy_run(tmp_path, slow=None, fast=None):
    """A copy of the canned run, with other slack reports for either corner."""
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    for corner, source in (("slow", slow), ("fast", fast)):
        if source:
            shutil.copy(SLACK / source, run / "slack" / f"slack_{corner}.rpt")
    return run


def collect(run):
    return flow.collect(run / "logs", run / "reports", run / "slack")


# Known answer

def test_canned_run_gives_its_three_figures():
    figures, slack = collect(RUN)
    assert figures["violations"] == 6
    assert figures["slack_slow_ns"] == pytest.approx(0.3858, abs=1e-4)
    assert figures["slack_fast_ns"] == pytest.approx(0.0981, abs=1e-4)
    assert slack["slow"]["setup"] == pytest.approx(12.9062, abs=1e-4)
    assert slack["fast"]["setup"] == pytest.approx(14.8861, abs=1e-4)


def test_violations_add_route_drc_antenna_and_final_drc(tmp_path):
    run = copy_run(tmp_path)
    (run / "reports" / "6_drc_count.rpt").write_text("0\n")
    assert flow.violations(run / "logs", run / "reports") == 4


def test_clean_run_has_no_violations(tmp_path):
    run = copy_run(tmp_path)
    (run / "logs" / "5_2_route.json").write_text(
        '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}')
    (run / "reports" / "6_drc_count.rpt").write_text("0\n")
    assert flow.violations(run / "logs", run / "reports") == 0


def test_figure_lines_are_read_back_as_the_locked_figures():
    figures, _ = collect(RUN)
    lines = flow.figure_lines(figures)
    printed = dict(FIGURE.match(line).groups() for line in lines)
    assert printed == {"violations": "6", "slack_slow_ns": "0.3858", "slack_fast_ns": "0.0981"}
    limits = tomllib.loads((ROOT / "signoff" / "kahu.limits.toml").read_text())
    locked = {row["figure"] for row in limits["spec"] if row["figure"].startswith("flow.")}
    assert locked == {f"flow.{name}" for name in printed}


def test_summary_gives_area_and_utilisation_without_figures():
    _, slack = collect(RUN)
    lines = flow.summary(RUN / "logs", slack)
    assert lines[0] == "area: die 5763 um2, core 5172 um2, standard cells 1907 um2, utilisation 36.9 %"
    assert "fast corner: setup 14.8861 ns, hold 0.0981 ns" in lines
    assert not any(FIGURE.match(f"flow: {line}") or "=" in line for line in lines)


# Worst of setup and hold

@pytest.mark.parametrize("report, setup, hold, worst", [
    ("setup_worse.rpt", -0.215, 0.087, -0.215),
    ("hold_worse.rpt", 3.1, -0.042, -0.042),
])
def test_worst_is_the_lower_of_setup_and_hold(report, setup, hold, worst):
    slack = flow.read_slack(SLACK / report)
    assert slack == pytest.approx({"setup": setup, "hold": hold})
    assert flow.worst_slack(slack) == pytest.approx(worst)


# Corners kept apart

@pytest.mark.parametrize("slow, fast, slow_ns, fast_ns", [
    ("setup_worse.rpt", "hold_worse.rpt", -0.215, -0.042),
    ("hold_worse.rpt", "setup_worse.rpt", -0.042, -0.215),
])
def test_each_corner_gets_its_own_slack(tmp_path, slow, fast, slow_ns, fast_ns):
    figures, _ = collect(copy_run(tmp_path, slow=slow, fast=fast))
    assert figures["slack_slow_ns"] == pytest.approx(slow_ns)
    assert figures["slack_fast_ns"] == pytest.approx(fast_ns)


# Missing or garbled inputs

@pytest.mark.parametrize("report", [
    "garbled.rpt", "missing_hold.rpt", "untimed.rpt", "nan.rpt", "repeated.rpt", "colon.rpt", "absent.rpt",
])
def test_bad_slack_report_fails(report):
    with pytest.raises(flow.FlowError):
        flow.read_slack(SLACK / report)


def test_missing_corner_report_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "slack" / "slack_fast.rpt").unlink()
    with pytest.raises(flow.FlowError, match="slack_fast.rpt"):
        collect(run)


@pytest.mark.parametrize("name", ["5_2_route.json", "6_drc_count.rpt"])
def test_missing_violation_source_fails(tmp_path, name):
    run = copy_run(tmp_path)
    next(run.rglob(name)).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        collect(run)


@pytest.mark.parametrize("case", ["missing_key.json", "garbled_value.json", "fraction.json", "negative.json",
                                  "truncated.json"])
def test_bad_route_metrics_fail(tmp_path, case):
    run = copy_run(tmp_path)
    shutil.copy(METRICS / case, run / "logs" / "5_2_route.json")
    with pytest.raises(flow.FlowError):
        collect(run)


@pytest.mark.parametrize("case", ["drc_count_words.rpt", "drc_count_empty.rpt"])
def test_bad_final_drc_count_fails(tmp_path, case):
    run = copy_run(tmp_path)
    shutil.copy(METRICS / case, run / "reports" / "6_drc_count.rpt")
    with pytest.raises(flow.FlowError):
        collect(run)


def test_missing_area_metric_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "logs" / "6_report.json").write_text('{"finish__design__die__area": 5763.09}')
    _, slack = collect(run)
    with pytest.raises(flow.FlowError, match="finish__design__core__area"):
        flow.summary(run / "logs", slack)


# Flow variables

def test_flow_variables_are_read_from_print_targets():
    values = flow.read_variables((METRICS / "print_variables.txt").read_text(), flow.FLOW_VARIABLES)
    assert values["CORNERS"] == "slow fast"
    assert values["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")


def test_missing_flow_variable_fails():
    text = (METRICS / "print_variables.txt").read_text().replace("RESULTS_DIR:", "RESULTS:")
    with pytest.raises(flow.FlowError, match="RESULTS_DIR"):
        flow.read_variables(text, flow.FLOW_VARIABLES)


# Exit and output

def test_failed_run_prints_no_figure(monkeypatch, capsys):
    def broken():
        raise flow.FlowError("the flow failed with exit 2")
    monkeypatch.setattr(flow, "run", broken)
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert not any(FIGURE.match(line) for line in captured.err.splitlines())


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.environment()
