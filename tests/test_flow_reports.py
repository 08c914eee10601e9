"""Tests of the flow's report reader"""

import json
import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "flow", "read_reports.py")

SLACK = {("setup", "slow"): 8.2789, ("hold", "slow"): 0.3594, ("setup", "fast"): 9.1919, ("hold", "fast"): 0.1162}


def write_reports(folder, slack=None, lines=None, count=2, listed=2):
    """Slack, metrics and DRC reports; lines replaces the slack report's text."""
    slack = SLACK if slack is None else slack
    if lines is None:
        lines = [f"{check} {corner} {value:.4f}" for (check, corner), value in slack.items()]
    (folder / "slack.rpt").write_text("\n".join(lines) + "\n")
    (folder / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    violations = [f"violation type: Short\n\tsrcs: net{index}\n" for index in range(listed)]
    (folder / "drc.rpt").write_text("".join(violations))


def read(folder, prefix="quad_"):
    result = subprocess.run([sys.executable, SCRIPT, "jonto_quad_cal", prefix, str(folder / "slack.rpt"),
                             str(folder / "route.json"), str(folder / "drc.rpt")], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# Known answer

def test_figures_of_a_clean_run(tmp_path):
    write_reports(tmp_path)
    code, figures = read(tmp_path)
    assert code == 0
    assert figures == {"quad_setup_slack_ns": 8.2789, "quad_hold_slack_ns": 0.1162, "quad_route_violations": 2}


def test_names_without_prefix(tmp_path):
    write_reports(tmp_path, count=0, listed=0)
    code, figures = read(tmp_path, prefix="")
    assert code == 0
    assert figures == {"setup_slack_ns": 8.2789, "hold_slack_ns": 0.1162, "route_violations": 0}


# Worst corner in both orders

@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner_is_taken(tmp_path, worse):
    better = "fast" if worse == "slow" else "slow"
    slack = {("setup", worse): -0.5, ("setup", better): 3.0, ("hold", worse): 0.02, ("hold", better): 0.4}
    write_reports(tmp_path, slack=slack)
    code, figures = read(tmp_path)
    assert code == 0
    assert figures["quad_setup_slack_ns"] == -0.5
    assert figures["quad_hold_slack_ns"] == 0.02


# Missing or garbled input

def test_missing_corner_fails(tmp_path):
    write_reports(tmp_path, slack={key: value for key, value in SLACK.items() if key != ("hold", "fast")})
    code, figures = read(tmp_path)
    assert code != 0
    assert "quad_hold_slack_ns" not in figures


@pytest.mark.parametrize("line", ["setup slow", "setup slow nan", "setup typical 1.0", "slack slow 1.0",
                                  "setup slow 1.0 ns", "setup slow one"])
def test_garbled_line_fails(tmp_path, line):
    lines = [f"{check} {corner} {value:.4f}" for (check, corner), value in SLACK.items()] + [line]
    write_reports(tmp_path, lines=lines)
    code, _ = read(tmp_path)
    assert code != 0


def test_repeated_corner_fails(tmp_path):
    lines = [f"{check} {corner} {value:.4f}" for (check, corner), value in SLACK.items()] + ["setup slow 20.0"]
    write_reports(tmp_path, lines=lines)
    code, _ = read(tmp_path)
    assert code != 0


def test_empty_slack_report_fails(tmp_path):
    write_reports(tmp_path, lines=[])
    code, figures = read(tmp_path)
    assert code != 0
    assert not any(name.endswith("slack_ns") for name in figures)


def test_missing_slack_report_fails(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "slack.rpt").unlink()
    code, _ = read(tmp_path)
    assert code != 0


@pytest.mark.parametrize("count", [None, "0", -1, 1.5, True])
def test_unreadable_violation_count_fails(tmp_path, count):
    write_reports(tmp_path, count=count, listed=0)
    code, figures = read(tmp_path)
    assert code != 0
    assert "quad_route_violations" not in figures


def test_violation_counts_that_differ_fail(tmp_path):
    write_reports(tmp_path, count=0, listed=3)
    code, figures = read(tmp_path)
    assert code != 0
    assert "quad_route_violations" not in figures


def test_missing_metrics_fail(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "route.json").write_text("{}")
    code, _ = read(tmp_path)
    assert code != 0


def test_missing_drc_report_fails(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "drc.rpt").unlink()
    code, _ = read(tmp_path)
    assert code != 0
