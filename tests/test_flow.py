import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow/run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


# SLACK REPORTS
def test_slacks_of_one_corner():
    assert run_flow.read_slacks(CASES / "slack_slow.rpt") == (3.6532, 0.9174)


def test_negative_slack_keeps_its_sign():
    assert run_flow.read_slacks(CASES / "slack_negative.rpt") == (-1.204, 0.083)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    paths = [CASES / f"slack_{corner}.rpt" for corner in order]
    assert run_flow.worst_slacks(paths) == (3.6532, 0.2446)


def test_negative_corner_wins_in_either_order():
    paths = [CASES / "slack_negative.rpt", CASES / "slack_fast.rpt"]
    assert run_flow.worst_slacks(paths) == (-1.204, 0.083)
    assert run_flow.worst_slacks(paths[::-1]) == (-1.204, 0.083)


@pytest.mark.parametrize("name", ["slack_missing.rpt", "slack_garbled.rpt", "slack_no_hold.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_slacks(CASES / name)


def test_one_bad_corner_fails_the_pair():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks([CASES / "slack_slow.rpt", CASES / "slack_garbled.rpt"])


# ROUTE VIOLATIONS
def test_violations_of_a_short_route():
    assert run_flow.count_violations(CASES / "route_drc.rpt", CASES / "route_metrics.json") == 6


def test_clean_route_has_an_empty_report():
    assert run_flow.count_violations(CASES / "route_drc_clean.rpt",
                                     CASES / "route_metrics_clean.json") == 0


@pytest.mark.parametrize("report, metrics", [
    ("route_drc_missing.rpt", "route_metrics_clean.json"),
    ("route_drc_garbled.rpt", "route_metrics.json"),
    ("route_drc_truncated.rpt", "route_metrics.json"),
    ("route_drc_clean.rpt", "route_metrics.json"),
    ("route_drc.rpt", "route_metrics_clean.json"),
    ("route_drc_clean.rpt", "route_metrics_missing.json"),
    ("route_drc_clean.rpt", "slack_slow.rpt"),
])
def test_bad_route_report_fails(report, metrics):
    with pytest.raises(run_flow.FlowError):
        run_flow.count_violations(CASES / report, CASES / metrics)


# SCRIPT
def test_missing_flow_fails_in_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert run_flow.main(["--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: FLOW_HOME") and captured.err.count("\n") == 1


def test_failed_step_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="false failed"):
        run_flow.run(["false"], tmp_path / "step.log", tmp_path)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="did not start"):
        run_flow.run([str(tmp_path / "nokit")], tmp_path / "step.log", tmp_path)
